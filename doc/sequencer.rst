Wake-up sequencer
=================

The sequencer (``rtl/wake.sv``) brings the analog core out of power-down. While
``pd_in`` is high it holds the core in power-down and reset with ``valid`` low,
and it does so at once, without a clock edge. Only the release goes through a
two-flop synchroniser. Counting from the first rising ``clk`` edge that sees
``pd_in`` low as edge 0, ``pd`` falls on edge 2, ``rst`` stays high four more
cycles with the CMFB capacitors preset and falls on edge 6, and ``valid`` rises
after seven settle cycles on edge 13, which is 7.14 us at fs = 1.82 MHz.
``pd_in`` is the sequencer's only reset and its flops start at any level, so
``pd_in`` must be high while the supply comes up, or be pulsed high once before
use; otherwise ``valid`` can rise over a core that was never reset.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - modulator clock, fs = 1.82 MHz (549.45 ns)
   * - ``pd_in``
     - input
     - power-down request, asynchronous, active high
   * - ``pd``
     - output
     - power-down of the analog core
   * - ``rst``
     - output
     - reset of the integrators and CMFB preset
   * - ``valid``
     - output
     - the bitstream is valid

The parameters ``RESET_CYCLES`` (4) and ``SETTLE_CYCLES`` (7) set the two
counts. In the IP top the sequencer runs in ngspice's d_cosim and drives the
core through kit inverter pairs (the ``wake`` bench).

Testbench
---------

``rtl/wake_tb.sv`` drives the sequencer and the real-number model
(``model/umarel_model.sv``) from the same clock, with the model's ``pd`` and
``rst`` taken from the sequencer. The bench keeps its own count of the edges that
have seen ``pd_in`` low and derives the expected ``pd``, ``rst`` and ``valid``
from it. Once every cycle, whether the clock runs or not, it compares the three
outputs with that expectation. It also flags any output that moves without a
clock edge or a rising ``pd_in``, and checks right after every rise of ``pd_in``
that ``pd`` and ``rst`` are high and ``valid`` low.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
   * - release
     - ``pd_in`` falls after power-down, then 256 cycles of conversion
   * - high glitch while converting
     - a 100 ns pulse on ``pd_in`` between two edges, after ``valid``
   * - low glitch while down
     - ``pd_in`` low for 100 ns between two edges, seen by no edge
   * - pd_in raised during the count
     - ``pd_in`` rises after 1, 2, ... 13 edges, once each
   * - pd_in raised after VALID
     - ``pd_in`` high for six cycles, then a normal release
   * - clock stopped in power-down
     - ``pd_in`` falls while the clock is stopped, then the clock restarts
   * - clock stopped during the count
     - the clock stops for 12 cycles after 1, 4 and 9 edges
   * - clock stopped after VALID
     - ``pd_in`` rises while the clock is stopped, then a normal release

While ``valid`` is high, ``dout`` must never be X or Z, and in every stretch of
64 cycles or more with ``valid`` high it must toggle at least eight times. A
failure prints the case, the time and what was expected. At the end the bench
prints ``failures = N``. A watchdog of 4000 cycles ends a run that hangs, and it
counts as a failure, as does a run with fewer than 1000 checks.

``rtl/wake_reset_tb.sv`` starts the sequencer with every flop and ``pd_in``
unknown and clocks three edges. Then it holds ``pd_in`` high for four edges and
releases it for 40 more. Every edge from the reset on whose ``pd``, ``rst`` or
``valid`` is X or Z counts, and the test prints ``unknowns = N``. Note that
Icarus returns 1 for ``$isunknown`` of a concatenation, so the test reads the
outputs through a vector.

The planted fault ``tests/cases/faults/settle_one_short.patch`` sets
``SETTLE_CYCLES`` to 6, so ``valid`` rises on edge 12.

Flow
----

``flow/run.sh`` takes the sequencer through the stock OpenROAD flow on
sky130hd (``flow/config.mk``, ``flow/wake.sdc``) in the folder given as its
argument (``build/flow`` by default), which it empties first. The flow repairs
two corners, ss_100C_1v60 as ``slow`` and ff_n40C_1v95 as ``fast``, with a hold
margin of 0.1 ns. The die is 60 um square. The SDC sets a 5% derate on cells and
nets, early (0.95) and late (1.05), so every step of the flow and the final
timing see it. ``pd_in`` is asynchronous, so it has a setup and recovery budget
of 80% of the period and no hold or removal check. The outputs have 20% of the
period as output delay and 10 fF of load.

When the flow is done, the script counts the routing DRC violations in
``5_route_drc.rpt`` and checks that the count agrees with the router's log, then
takes the antenna net violations of the last ``check_antennas`` in
``5_2_route.log``. OpenSTA then reads ``6_final.v`` and ``6_final.spef`` with the
SDC, once for each corner, and the worst setup and hold slack over both
corners are printed. It exits non-zero when the flow fails or a report is
missing or unread. The extraction has one RC corner, so slow and fast differ in
the cells only.

Running
-------

Each command starts in the project's root, builds into ``$SIGNOFF_DIR`` and
exits non-zero when the run did not complete. A figure that misses its limit
does not change the exit status.

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
   * - wake_tb
     - ``rtl/bench.sh wake_tb``
   * - wake_reset
     - ``rtl/bench.sh wake_reset``
   * - wake_flow
     - ``flow/run.sh $SIGNOFF_DIR``

Results
-------

The figures below are from runs with ``SIGNOFF_DIR`` under ``build/seq``, CPU
time from ``/usr/bin/time`` (user plus system).

.. list-table::
   :header-rows: 1

   * - Run
     - Figures
     - CPU time
   * - ``rtl/bench.sh wake_tb``
     - failures = 0 (3535 checks over 936 cycles, ``dout`` toggled 283 times in
       624 cycles with ``valid`` high)
     - under 0.1 s
   * - ``rtl/bench.sh wake_tb`` with ``settle_one_short.patch`` on a copy
     - failures = 10
     - under 0.1 s
   * - ``rtl/bench.sh wake_reset``
     - unknowns = 0
     - under 0.1 s
   * - ``flow/run.sh build/seq/flow``
     - violations = 0, setup_slack_ns = 437.1570, hold_slack_ns = 0.1145
     - 67.6 s (67 s of wall time)

The worst hold path runs from ``sync_second`` to ``pd`` at the fast corner. The
flow placed 35 cells, including four delay buffers from hold repair. Beyond the
script, the flow's own KLayout DRC (``make drc`` in the same folder) found no
violation in ``6_final.gds``. Neither Magic's DRC nor an LVS has been run on the
sequencer's layout.
