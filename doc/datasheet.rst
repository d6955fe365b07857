UMAREL datasheet
================

UMAREL converts a 455 kHz IF to a 1-bit stream at fs = 1.82 MHz. Two double-delay
resonators shape the quantization noise away from fs/4, a StrongARM comparator
closes the loop through a 1-bit DAC to the bench references, and a small sequencer
brings the core out of power-down. The figures below are from the transistor
schematics with estimated wire loads (tagged schematic); no layout is drawn yet.

Pins of the IP (``umarel``)
---------------------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - differential IF input about VCM; 0 dBFS is 0.6 V peak differential
   * - vrefp, vrefn
     - reference
     - VCM + vref/2 and VCM - vref/2, vref = 0.6 V, from the system
   * - vcm
     - reference
     - VDD/2, OTA output common mode
   * - vcmi
     - reference
     - 0.45 V, summing nodes and sampling plates
   * - clk
     - input
     - 1.82 MHz, 50 % duty; phi2 while high
   * - pd_in
     - input
     - power-down request, high = down; asserts at once, releases through a
       two-flop synchroniser
   * - valid
     - output
     - high 13 clock edges after the first edge that sees pd_in low
   * - dout
     - output
     - 1 when resonator 2's output is positive; valid from early phi1

Loop
----

NTF = (1 + z^-2)^2 / D(z), with D(z) = 1 + 1.1854 z^-2 + 0.4569 z^-4 as realised
by the rounded capacitor units (from 1 + 1.1746 z^-2 + 0.4684 z^-4 derived from the
table under Figure 3 of "A 4th-order bandpass sigma-delta modulator"). The taps
after l-infinity scaling with 10 % margin are 0.5 for the input and DOUT(n-1) into
resonator 1, and 1/3 for resonator 1, the delayed input and DOUT(n-2) into
resonator 2. CI is 30 units and C2 is 60 units of a 6 um x 6 um cap_mim_m3_1
(2.27 pF and 4.54 pF at tt). The ideal loop gives 75.6 dB at -6 dBFS with these
units (``python3 -m umarel.coefficients --check``).

Clock phases
------------

The clock generator makes phi2 while clk is high and phi1 in the rest of the
cycle, with 4 to 10 ns of non-overlap, early phases phi1e and phi2e that fall 2.9
to 4.4 ns ahead, the bank selects A and B, and the strobe after phi2 falls. Each
bank also has a summing select. In the bank's last phi1 it falls after phi1e and
2.3 to 3.0 ns before phi1, so the summing switch is open before any gate on the
output side is released, and the bank's output gate opens after it. Anything that
kicks the outputs then meets an open summing node, and no y(n-1) charge is
handed to the next bank. One phase-gating block makes the bank-gated and CMFB
phases for both resonators. The DAC holds the decision for resonator 2 in a
latch that is open while phi2e is high, so its lines change early in phi2.

Blocks
------

Each figure names its bench. The OTA, bias and comparator rows come from
``signoff sim signoff/umarel.toml BENCH --corner CORNER``, the clock, DAC,
power-down and notch rows from the CI run of the rebuilt logic
(``signoff run signoff/umarel.toml -j 2``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - OTA DC gain (dB)
     - 69.3
     - 69.3
     - 67.8
     - ota_ac
   * - OTA phase margin, worse phase (deg)
     - 90.2
     - 93.3
     - 89.4
     - ota_ac
   * - CMFB loop phase margin (deg)
     - 85.1
     - 85.2
     - 84.9
     - ota_ac
   * - OTA settling to 0.05 % (ns)
     - 140
     - 192
     - 109
     - ota_step
   * - OTA current with its bias diode (uA)
     - 173
     - 118
     - 243
     - ota_step
   * - Bias output current (uA)
     - 9.97
     - 6.89
     - 13.9
     - startup
   * - Non-overlap phi1 to phi2, shortest (ns)
     - 6.2
     - 9.6
     - 4.8
     - clockgen_tb
   * - phi2 width (ns)
     - 268
     - 265
     - 270
     - clockgen_tb
   * - Early phase lead (ns)
     - 3.6
     - 4.4
     - 2.9
     - clockgen_tb
   * - Summing select ahead of phi1's fall (ns)
     - 2.8
     - 3.0
     - 2.3
     - clockgen_tb
   * - Comparator decision at 1 mV (ns)
     - 1.4
     - 2.6
     - 1.0
     - comparator_tb
   * - DAC settling to 0.01 % (ns)
     - 20
     - 25
     - 15
     - dac_tb
   * - Power-down current, clock stopped (uA)
     -
     -
     - 1.58
     - pd
   * - Resonator 1 notch shift from its impulse response (Hz)
     - -131
     - -203
     - -128
     - res

The bias current follows temperature, so the OTA current does too; the 180 uA an
OTA of the budget holds at tt only. The OTA's gain at the full +-0.55 V swing drops
by 2 to 3.5 dB at the three corners, and by 8 to 11 dB at 1.62 V and 85 C.
