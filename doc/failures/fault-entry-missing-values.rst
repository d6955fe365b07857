Fault entry on the snr row left two runs without a value
========================================================

The planted slip ``boost_plate_grounded`` (the input switch's boost capacitor
grounded at its bottom plate) took the model's snr to 13.3 to 45.8 dB in 28 of
the row's 30 runs in the clean-clone CI run of commit cdafb61 (a commit not kept, whose benches, cells and model are those of commit 54c8261), but two runs gave
no value, so signoff did not count the row as gone from pass to fail.

Cause
-----

At ss_cold sample 3 the model bench stopped at resonator 2's impulse fit: with
the input switches unboosted, resonator 2's ring reached 49.4 mV, under the fit's
fixed guard of 50 mV (54.5 mV at ss_cold without mismatch on the same patched
copy). The ring itself was sound: the fit left a residual of 1.4% of its rms.
The guard stood for an impulse path that is open, which leaves only the few
millivolts of resonator 1's ring and the OTA's offset (2.4 mV rms fed into
resonator 2 in that run).

At ff_hot sample 10 the OTA deck's first operating point failed: the plain
Newton start ran every node to nan, and gmin stepping, source stepping and the
transient operating point, which start from there, failed too. The AC analysis
of the same deck, whose operating point starts with gmin stepping, converged.

Fix
---

The impulse fit's guard is 10 mV (``IMPULSE_FLOOR_V`` in ``umarel/transient.py``),
above what an open impulse path leaves; ``tests/test_transient.py`` fits a 40 mV
ring and refuses a 5 mV one. The OTA deck (``benches/model/ota.inc``) starts its
operating point with gmin stepping (``.option noopiter``). On the patched copy,
``signoff sim signoff/umarel.toml model --corner ss_cold --samples 3`` gave
15.44 dB at sample 3 and ``--corner ff_hot --samples 10`` gave 45.28 dB at
sample 10; the other samples gave 14.92 and 20.20 dB at ss_cold and 43.45 to
45.77 dB at ff_hot.

The OTA deck alone was run with ``ngspice -b`` on the cells and corner headers of
those runs (the mismatch seed set to 1 to 10 at each of tt, ss_cold and ff_hot),
with and without the patch, before and after the change: 60 decks each. Before
it, one deck failed (ff_hot sample 10, patched) and two converged to false
operating points, with 0.466 V (ss_cold sample 10, patched) and 0.662 V
(ss_cold sample 9, unpatched) between the outputs that the rig's DC feedback
holds together; ``ota_offset_v`` is printed only, and no model parameter takes it.
After it, all 60 converged with at most 3.6 mV between the outputs, and the gains
and crossovers that the model takes moved by at most 0.06 dB and 1.1 kHz.
