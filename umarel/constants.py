"""Frequencies, full scale and capacitor sizes shared by the UMAREL scripts."""

FS = 1.82e6
F0 = FS / 4
BAND = (450e3, 460e3)

POINTS = 65536
TONE_BIN = 16421
TONE_FREQUENCY = TONE_BIN * FS / POINTS

# full scale and scaled state swing, volts differential
VREF = 0.6
SWING = 0.5
SWING_NORMALISED = SWING / VREF
SCALING_MARGIN = 1.1

# capacitor arrays, in units of one cap_mim_m3_1 of 6 um x 6 um
UNIT_W = 6.0
UNIT_L = 6.0
CI_UNITS = 30
C2_UNITS = 2 * CI_UNITS

# test tone: -6 dBFS, in units of vref
TEST_AMPLITUDE = 0.5
