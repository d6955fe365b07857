Resonator fit biased by the OTA offset
======================================

With three mismatch samples on the res_notch row, the ``res`` bench reported a
notch shift of -1898 Hz for one sample at tt, far outside the 400 Hz row, while
the other two gave -112 and -120 Hz. The same three samples on the committed
design before the restructure of resonator 1 gave -1835 to -45 Hz, so the
circuit change was not the cause.

Cause
-----

A mismatch sample gives the OTA an input offset of about 1 to 2 mV (``make mc``
below). Every transfer then adds a constant charge to the resonator, so its free
response is y(n) = alpha y(n-1) + beta y(n-2) + d. The post script fitted only
alpha and beta, and the constant leaked into alpha: 0.0130 in place of 0.0014.

Fix
---

The fit now carries the constant and prints it as ``drive_mv``. Refitting the
three stored waveforms of that run gave -208, -207 and -192 Hz with a residual
under 5e-5 of the state (it was 1.3e-2), so mismatch leaves the centre where the
nominal circuit puts it. ``tests/test_transient.py`` fits a synthetic ring with a
13.5 mV drive and recovers the nominal notch.
