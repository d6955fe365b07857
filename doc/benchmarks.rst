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
   * - hd3 at tt
     - ``signoff sim signoff/umarel.toml hd3 --corner tt``
     - 312 s
   * - res at tt, one run
     - ``signoff sim signoff/umarel.toml res --corner tt --samples 0``
     - 102 s
   * - make mc SEED=7, blocks with 10 samples and mod with one
     - ``make mc SEED=7``
     - MC_CPU

All of them simulate resonator 1's OTA and switch array as extracted, with their
fingers merged (``make extract``). mod's budget is 10 minutes of CPU at tt, so it
stays listed as mod_cpu in ``signoff/pending``.

The whole sign-off, as CI runs it with two jobs (``signoff run
signoff/umarel.toml -j 2`` inside ``bash .ci/run`` in a clean clone), is recorded
with the CI run below.

CI_RUN
