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

Mismatch
--------

``make mc SEED=7`` runs ``benches/mc.toml`` at tt with the kit's mismatch sections
on every transistor and MIM unit, resonator 1's leaves simulated as extracted. Its
first step runs ota_ac, the comparator bench and res with ten samples (seeds
70001 to 70010), its second runs mod with two samples, since signoff runs no
fewer than two. The rows of ``benches/mc.toml`` are stretch rows: they print and
gate nothing.

.. list-table::
   :header-rows: 1

   * - Sample
     - OTA offset
     - Comparator offset
     - res notch shift
     - res pole radius
   * - 70001
     - -1.06 mV
     - -5.75 mV
     - -160 Hz
     - 1.00002
   * - 70002
     - -0.43 mV
     - 3.25 mV
     - -162 Hz
     - 1.00028
   * - 70003
     - 1.74 mV
     - 1.25 mV
     - -168 Hz
     - 1.00023
   * - 70004
     - -2.81 mV
     - 0.75 mV
     - -166 Hz
     - 1.00017
   * - 70005
     - -0.07 mV
     - -3.25 mV
     - -159 Hz
     - 1.00009
   * - 70006
     - 0.40 mV
     - -2.25 mV
     - -162 Hz
     - 1.00028
   * - 70007
     - 1.04 mV
     - -0.75 mV
     - -172 Hz
     - 0.99983
   * - 70008
     - -1.35 mV
     - -1.75 mV
     - -167 Hz
     - 1.00038
   * - 70009
     - -0.17 mV
     - 0.25 mV
     - -92 Hz
     - 0.99926
   * - 70010
     - -0.91 mV
     - 1.75 mV
     - -177 Hz
     - 1.00013

Every notch shift stays inside the 400 Hz row, while the pole radius moves from
sample to sample, which is what a double-delay resonator should do with ratio
errors. The comparator's offset is untrimmed, and sample 70001 missed the own
bound of 4 mV at -5.75 mV. The comparator bench reads the offset from a staircase
of 0.5 mV steps from -12 mV to +12 mV, so each figure is good to 0.25 mV. A first
run with the older staircase, which reached only 4 mV, measured nothing for that
sample. Several pole radii lie slightly above one. Inside the loop this places the
NTF zeros 0.0004 outside the unit circle at most, which limits the notch depth
to about 68 dB, as the same distance inside would.

The whole IP ran at tt with two mismatch samples, after a nominal run (the
strobe case of the review, D9):

.. list-table::
   :header-rows: 1

   * - Run
     - Tone error
     - Peak over scaled swing
     - Decisions against resonator 2 beyond 1 mV
     - Resonator 1 y(n-1) tap
   * - nominal
     - -0.033 dB
     - 0.83
     - 0
     - -0.0006
   * - 70001
     - -0.035 dB
     - 0.80
     - 4
     - 0.0001
   * - 70002
     - -0.031 dB
     - 0.79
     - 0
     - -0.0008

The four decisions of sample 70001 fit an untrimmed comparator offset above the
1 mV that the count allows, and its tone error is the nominal run's to 0.002 dB.
This sample's comparator offset was not measured separately (the block runs draw
their own mismatch). With the strobe at the fall
of phi2, the peaks stay inside the scaled swing in both samples.

A capacitor ratio error
-----------------------

One C2 unit was removed from bank B of side p in a copy of the array's schematic
(a 1.7 % error of that bank), and res ran on that copy and on the unchanged
schematic at tt (``signoff sim signoff/umarel.toml res --corner tt --samples 0
--schematic``):

.. list-table::
   :header-rows: 1

   * - Array
     - Notch shift
     - Pole radius
   * - as designed
     - -193 Hz
     - 0.99926
   * - one C2_B unit removed
     - -222 Hz
     - 0.99087

The centre moved by 29 Hz and stayed inside the row, while the pole radius moved
by 0.008, so the ratio error shows in the depth of the notch and not in its place.
