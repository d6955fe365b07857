Bench run times
===============

The whole-IP benches dominate the sign-off, so their CPU time is recorded here
after every change that moves it. These are benchmarks, not timed tests: nothing
in CI depends on them. Every figure is user CPU from ``/usr/bin/time`` on an
8-core machine that was running other simulations at the same time, so they can
be some percent high.

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - CPU time
   * - mod at tt, 270 cycles
     - ``signoff sim signoff/umarel.toml mod --corner tt``
     - 802 s
   * - wake at tt
     - ``signoff sim signoff/umarel.toml wake --corner tt``
     - 140 s
   * - hd3 at tt, 32 transfers
     - ``signoff sim signoff/umarel.toml hd3 --corner tt``
     - 165 s (312 s with the earlier 64 transfers)
   * - model at tt, one sample (eight block decks with the array, noise and resonator 2 decks, two 65536-point model runs)
     - ``signoff sim signoff/umarel.toml model --corner tt --samples 0``
     - 108 s (59 s with the five decks before); with the block decks in two lanes, 121 s of user CPU in 81 s of wall time, on a machine running other benches
   * - agree at tt (the whole IP for 270 cycles, the model's block decks, one model run, 325 short driven model runs)
     - ``signoff sim signoff/umarel.toml agree --corner tt``
     - 1012 s (880 s before)
   * - long record at tt (the whole IP for 2062 cycles, then as agree)
     - ``make long``
     - about 2 hours of ngspice CPU for each of the first two records (2 h 3 min of wall time for the second, on a machine running other benches); for the eight records at tone phases 0 to 315 degrees, run side by side on the 8-core machine with the clean-clone CI sharing it for their last hour, the last readings before each ngspice ended were 2 h 24 min to 2 h 25 min of CPU, in about 3 h 5 min to 3 h 20 min of wall time, four of them paused for 10 minutes and the other four for 25 minutes while CI ran; all read from the process list and not timed with ``/usr/bin/time``; a second set of eight at 22.5 to 337.5 degrees, side by side with a clean-clone CI run for their last 2 hours, read 3 h 30 min of CPU each after 4 h 27 min of wall time and ended within the next 40 minutes (process list)
   * - make long-summary on eight records (256 noiseless model records for the expectation)
     - ``make long-summary``
     - 31 s of user CPU
   * - wake_flow (stock OpenROAD flow and OpenSTA at two corners)
     - ``signoff sim signoff/umarel.toml wake_flow``
     - 67 s
   * - wake_tb and wake_reset
     - ``signoff sim signoff/umarel.toml wake_tb`` (and ``wake_reset``)
     - under 0.1 s each
   * - comparator_tb at tt, offset staircase of 49 steps
     - ``signoff sim signoff/umarel.toml comparator_tb --corner tt``
     - 92 s
   * - ota_ac at tt
     - ``signoff sim signoff/umarel.toml ota_ac --corner tt``
     - 10 s
   * - ota_loop at tt (drawn OTA alone)
     - ``signoff sim signoff/resonator1.toml ota_loop --corner tt``
     - 5 s
   * - res at tt, one run
     - ``signoff sim signoff/umarel.toml res --corner tt --samples 0``
     - 102 s
   * - ota_step at ss_cold (resonator 1 with its clock generator, one long phi2)
     - ``signoff sim signoff/umarel.toml ota_step --corner ss_cold --samples 0``
     - 71 s (65 s at tt)
   * - ota_ac at tt on the drawn array
     - ``signoff sim signoff/umarel.toml ota_ac --corner tt --samples 0``
     - 28 s
   * - res2 at tt, one run
     - ``signoff sim signoff/umarel.toml res2 --corner tt --samples 0``
     - 156 to 190 s over the three corners
   * - stress at ff_hot (analog core, 12 cycles, trtol 0.1)
     - ``signoff sim signoff/umarel.toml stress --corner ff_hot --samples 0``
     - 85 s alone, 105 to 131 s at the three corners beside other runs
   * - make mc SEED=7, blocks with ten samples
     - first step of ``make mc SEED=7``
     - 1955 s (16 minutes of wall time with two jobs)
   * - make mc SEED=7, mod nominal and two samples
     - second step of ``make mc SEED=7``
     - 2554 s (28 minutes of wall time with two jobs)

All of them simulate resonator 1's OTA and switch array as extracted, with their
fingers merged (``make extract``). mod's budget is 10 minutes of CPU at tt, so it
stays listed as mod_cpu in ``signoff/pending``.

CI now signs off with as many jobs as the machine has cores. ``bash .ci/run`` in
a clean clone of commit 6157b90, started with an empty HOME, took 1577 s (26.3
minutes) of wall time and 9553 s of user CPU on 8 cores: 1551 s up to the end of
the IP's sign-off (spec group 1310 s, faults 184 s) and the tests after it. That
meets the specification's 30-minute aim. Its 9553 s of CPU would need at least
80 minutes on a two-core machine; that was not measured.

Earlier, CI signed off with two jobs (``signoff run signoff/umarel.toml -j 2``). With the
model, agree and sequencer benches, the sign-off of commit c76525d's design took
3504 s of wall time and 6631 s of user CPU (``/usr/bin/time signoff run
signoff/umarel.toml -j 2``): 3221 s for the spec group, whose 30 model runs took
about 17 minutes of it, and 282 s for the three planted faults. A 100-sample model
run with three jobs shared the 8-core machine with it for its first half.

``bash .ci/run`` in a clean clone of commit 0ddcaf1 (the same design, with the
datasheet), started with an empty HOME, took 4145 s of wall time and 7862 s of
user CPU on the same machine with nothing else running. The IP's sign-off took
4074 s of it (spec group 3795 s, faults 279 s), 68 minutes against the 60-minute
budget, so the budget is listed as not met in ``signoff/pending``. Its CPU time was
a fifth higher than that of the local run above for the same runs; the cause was
not found.

Before the model was built, ``bash .ci/run`` in a clean clone of commit 73af631,
started with an empty HOME, took 2642 s of wall time and 4884 s of user CPU on
8 cores. signoff/umarel.toml's
spec group took 2402 s of it and its planted fault 171 s, so the IP's sign-off
with two jobs took about 43 minutes, inside the 60-minute budget. CI never runs more
than two simulations at once, so a two-core machine of the same speed should take
about as long. That was not measured on a two-core machine.
