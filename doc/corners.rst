Crossings and mismatch
======================

The sign-off corners are tt, ss_cold and ff_hot. Before they count as closed, each
block's shortest bench also runs at the crossings that the specification's ranges
allow, and the OTAs, comparator and resonator run with mismatch samples. Both sets
are make targets outside CI, and their results are recorded here.

Crossings
---------

``make corners`` runs each bench through ``benches/crossings.toml``, which adds four
corners to the sign-off configuration (every one with vref = 0.6 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_passive_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_passive_high
     - ff
     - 1.98 V
     - 85 C
     - high

The run of startup, ota_step, comparator_tb, clockgen_tb and dac_tb at the four
corners (``make -j 3`` on those 20 logs, schematic netlists) met all 80 rows that
those benches carry. The figures closest to their limits were:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst crossing
   * - clock_sum_lead
     - at least 1 ns
     - 1.41 ns (ss_passive_low)
   * - clock_early1
     - 2 to 5 ns
     - 2.68 ns (ss_passive_low), 4.90 ns (ss_hot)
   * - clock_edges
     - at most 2 ns
     - 1.78 ns (ss_passive_low)
   * - clock_tap_lag
     - at least 0.05 ns
     - 0.18 ns (ff_passive_high)
   * - ota_settling
     - at most 240 ns
     - 174 ns (ss_hot)
   * - bias_startup
     - at most 15 us
     - 1.14 us (ss_hot)

The clock generator's early phases come from RC delays of the kit's poly resistors
and MIM capacitors, so the passives-against-transistors corners are where its
leads move most. ss_passive_low is the tightest case of the summing select's lead.
