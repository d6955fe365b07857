Bias stayed off after a slow ramp at ss_cold
============================================

The first start-up was a latch (run, st) whose st output kicked the core through
one strong NMOS (1/0.5) pulling pb down. ``signoff sim signoff/umarel.toml startup
--corner ss_cold`` gave ibias_ua = 2.1e-6 and settle_us = 39, while tt and ff_hot
started. The bias came up only after the pd pulse in the same run
(ibias_wake_ua = 6.5).

On the 100 us ramp the well junctions of the three XM5 copies pulled run up with
vdd from the start, so the latch powered up in its running state and never
kicked. Two MIM units, run to vss and st to vdd, now set the kick state on the
ramp.

The same bench then started, but late (start_vdd_v = 1.51). The strong kick made
XM5 overpower XM6 at about 0.7 V, before the core could hold itself, and the core
sat at a few nA until vdd reached 1.5 V. The kick is now a stack of four 0.42/10
NMOS, an eighth of XM6, so the kick alone cannot flip the latch. The core now
holds itself from about 0.8 V, and start_vdd_v is 1.20 at ss_cold, where the OTA
bias diode sets the limit. The bench also starts at tt and ff_hot, with a 1 ms
ramp at all three corners, and at ss_cold 85 C, ff_hot 1.62 V and ff_hot -40 C
(``--at``).
