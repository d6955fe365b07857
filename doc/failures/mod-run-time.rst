Whole-IP run too slow for its budget
====================================

The first ``mod`` run at tt (``signoff sim signoff/umarel.toml mod --corner tt``)
stopped at signoff's 30-minute limit before the end of its 270 cycles. Plain runs
of the same deck cut to 27 cycles, with ``rusage all``, gave 19 s a cycle with the
OTA built of 159 unit transistors and a 1 ns step ceiling.

Causes, each measured on the short run:

* The OTA repeated a unit device for every finger, 159 MOSFET instances where 47
  do. Each finger group is now one instance with nf fingers and the summed width;
  ota_ac and ota_step gave the same figures to 0.1 %.
* ``.tran 1n`` also set the largest step to 1 ns, so the quiet parts of each
  cycle took 1 to 2 ns steps. A step ceiling of 10 ns gave the same fitted
  notch shift in the ``res`` bench (-27.5 and -27.6 Hz) in 57 s instead of 146 s.
* The sequencer's XSPICE bridges make ngspice cut trtol from 7 to 1, which tripled
  the time points of the edge bursts. ``.options xtrtol=3`` halves that cost. With
  7, a 54-cycle run at tt showed one comparator decision against a -58 mV input,
  so 3 was kept; a 40-cycle run at 3 had no wrong decision. These short runs had
  the sequencer's file missing, so the core ran without reset, and 3 has not been
  checked at ff_hot, where trtol 7 made the clock divider toggle on both edges.

* The decks that write waveforms from a ``.control`` block ran their transient
  twice: ``ngspice -b`` runs the deck's own analysis again after the block. A
  ``quit`` at the end of the block stops that. The first whole sign-off run
  showed it, with the three ``mod`` runs still busy after 54 minutes of CPU
  although their waveforms had been written at about 50.

After those steps the run took about 10 s a cycle at tt, about 45 minutes, and the
logic (clock generator, DAC, local phase gating) was about two thirds of the 944
MOSFETs. A 32-cycle copy of ``mod`` with ngspice's ``rusage`` showed where the time
went: 258 accepted time points a cycle, 7.5 Newton iterations a time point, and
three quarters of the time in device evaluation. KLU took the same copy from 220 s
to 170 s. ``xtrtol`` of 5 and 7 cut the iterations by 28 % and 43 %, but 7 once let a
comparator decision go wrong, so 3 is kept. Gear integration took more iterations,
and a larger itl4 changed nothing.

So the logic was rebuilt from fewer devices. One phase-gating block serves both
resonators, the clock generator uses own two-device gates and three own latches in
place of kit cells, and the DAC holds its decision in an own latch. The whole IP
went from 954 to 610 MOSFETs, and every transient bench uses KLU. The full
``mod`` run at tt (``/usr/bin/time signoff sim signoff/umarel.toml mod --corner
tt``, on an otherwise busy 8-core machine) then took 629 s of user CPU, 10.5
minutes, against the 10-minute budget. The budget is still missed by a little and
stays listed as mod_cpu. The bench's limit is 40 minutes.

The whole CI (``bash .ci/run`` in a clean clone, with ``signoff run
signoff/umarel.toml -j 2``) took 23.2 minutes of wall time and 44.7 minutes of
user CPU on an 8-core machine, the spec group 1348 s of it. With two jobs that
is also about what a two-core machine needs.
