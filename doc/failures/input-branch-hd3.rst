Input branch distortion at ss_cold
==================================

The input sampling branch must keep its third harmonic below -80 dBc at -6 dBFS,
because fs = 4 f0 folds the third harmonic of a tone near f0 back into the band.
The ``hd3`` bench (``signoff sim signoff/umarel.toml hd3 --corner ss_cold``) samples
a 462 kHz tone through 1 kohm with one resonator 1 input branch a side and the real
clock generator, and takes a 256-point FFT of the charge held at the release of
the top plate. It gave -47.3 dBc with the branch's lvt transmission gate of 8/8 um.
A plain run of the same deck with a 32/32 um gate gave -58.4 dBc.

Cause: the branch tracks the input with a time constant of (1 kohm + R_on) C, about
3 ns at ss_cold, and R_on of the transmission gate changes with the input level, so
the tracking error tau(V) dV/dt carries a third harmonic. Four times the width gave
11 dB, as expected from R_on alone.

Fix: not made yet. Widening the gate further costs charge injection and area for
little return, so the next step is a bootstrapped input switch with a constant
gate-source voltage. The finding stays open in ``signoff/pending`` (input_hd3).
