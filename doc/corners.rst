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

``make -j 3 corners`` ran startup, ota_step, comparator_tb, clockgen_tb, dac_tb,
res and hd3 at the four corners, with resonator 1's OTA and switch array simulated
as extracted. All 84 rows that those benches carry were met. The comparator's runs
used its deck before the offset staircase was widened for mismatch samples, which
leaves its decision and error rows unchanged. The figures closest to their limits
were:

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
     - 176 ns (ff_passive_high)
   * - bias_startup
     - at most 15 us
     - 1.14 us (ss_hot)
   * - hd3_dbc
     - at most -80 dBc
     - -134.1 dBc (ss_hot)

res prints no res_notch row when it runs without mismatch samples, so its figures
are listed here. The notch shift stays inside the 400 Hz row at every crossing:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Notch shift
     - Pole radius
   * - ss_hot
     - -144 Hz
     - 0.9995
   * - ff_hot_low
     - -162 Hz
     - 0.9983
   * - ss_passive_low
     - -113 Hz
     - 1.0000
   * - ff_passive_high
     - -179 Hz
     - 1.0000

The clock generator's early phases come from RC delays of the kit's poly resistors
and MIM capacitors, so the passives-against-transistors corners are where its
leads move most. ss_passive_low is the tightest case of the summing select's lead.
