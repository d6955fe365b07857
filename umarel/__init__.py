"""Coefficients, behavioural loop and bitstream measurements of the UMAREL modulator."""
