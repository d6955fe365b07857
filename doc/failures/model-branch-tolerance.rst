The model's short input-branch run read a third harmonic that was not there
===========================================================================

A 100-sample run of the model bench at tt (``make spread``) gave one sample at
66.36 dB, 0.4 dB from the 66 dB row, and its input branch read -67.9 dBc of third
harmonic. The hd3 bench gives -136 to -139 dBc for the same branch at the three
corners.

Cause
-----

To save CPU time, the model's branch deck (``benches/model/branch.inc``) had run
with reltol 1e-4 but the default charge and current tolerances and a 4 ns step
ceiling. The delivered charge is the integral of the summing source's current, and
its integration error then varies from sample to sample and lands in the harmonic's
bin. The same deck with the hd3 bench's tolerances (abstol 1e-14, chgtol 1e-16,
1 ns steps) read -114 dBc for that sample, at 26 s of CPU against 11 s. With the
model's k3 set to zero the sample gave 69.0 dB, so the false harmonic alone had
cost it 3 dB.

Fix
---

The branch deck keeps the tight tolerances and a 2 ns ceiling, and only its record
is short (8 transfers). Its floor is near -110 dBc, which no SNR of the model can
see.
