UMAREL datasheet
================

UMAREL is a 4th-order bandpass sigma-delta modulator for the 455 kHz IF of a
digital AM receiver, on SKY130. It samples at fs = 1.82 MHz and puts its noise notch
at fs/4, so a 10 kHz channel around 455 kHz is converted to a 1-bit stream at an
oversampling ratio of 91. Two double-delay switched-capacitor resonators, each
around one folded-cascode OTA, shape the quantization noise. Their notch is set by
the clock timing, and a capacitor ratio error changes only its depth. A StrongARM
comparator closes the loop through a 1-bit DAC to the system's references, and a
small sequencer brings the core out of power-down in 7.6 us.

Every figure below says how it was obtained: **model** is the real-number model
with its parameters from block simulations at the same corner and mismatch sample,
**extracted** is a transistor simulation with resonator 1's drawn OTA and switch
array as extracted from their layout, and **schematic** is a transistor simulation
of blocks that are not drawn, with estimated wire loads. Only those two leaves are
drawn, so every whole-IP figure (mod, wake, pd, startup, res, res2, stress, agree)
comes from a run that also simulates the bootstrapped switches, resonator 2, the
comparator, the bias, the clock generator and the DAC from their schematics;
signoff tags such a run schematic, and "extracted" below means that resonator 1's
two leaves were extracted in it. Unless a row says
otherwise, the figures come from the sign-off run of ``bash .ci/run`` in a clean
clone of commit 01c7c40 (``signoff run signoff/umarel.toml -j 8``, about 88 minutes on
the 8-core machine; its spec group ended OPEN and its faults failed only on a fault
entry's time-out, which is left out since), whose table signoff writes to
``build/signoff/umarel/spec/table.md``.

Pins
----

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
       two-flop synchroniser. Must be high at power-up, since it is the
       sequencer's only reset.
   * - valid
     - output
     - high 13 clock edges after the first edge that sees pd_in low
   * - dout
     - output
     - 1 when resonator 2's output is positive; valid from early phi1

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Sampling clock
     - 1.82 MHz, 50 % duty
   * - Signal band
     - 450 to 460 kHz
   * - Full scale
     - vref = 0.6 V, 0 dBFS = 0.6 V peak differential
   * - Input source
     - 1 kohm on each input
   * - Sign-off corners
     - tt (1.8 V, 27 C), ss_cold (ss, resistors and capacitors high, 1.62 V,
       -40 C), ff_hot (ff, resistors and capacitors low, 1.98 V, 85 C)

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Figure (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Kind
   * - SNR in 10 kHz at fs/4, -6 dBFS tone at 456.04 kHz, ten mismatch samples (model)
     - at least 66 dB
     - 68.4 to 69.6
     - 70.0 to 71.1
     - 67.5 to 68.7
     - model
   * - SNR stretch, same runs (model)
     - at least 72 dB (stretch)
     - not met
     - not met
     - not met
     - model
   * - Notch centre from a noiseless -60 dBFS bitstream, ten samples (model)
     - 454 to 456 kHz
     - 454.80 to 454.94
     - 454.87 to 455.08
     - 454.75 to 454.88
     - model
   * - Model minus transistors, fitted tone over the same 256 cycles (agree)
     - within 0.5 dB
     - -0.0023 dB
     - -
     - -
     - model, extracted
   * - Model's resonators driven by the transistor run, rms state difference, resonators 1 and 2 (agree)
     - at most 0.003 and 0.00066 of vref
     - 0.00136, 0.00059
     - -
     - -
     - model, extracted
   * - Fitted tone minus input, 256 cycles after VALID, -6 dBFS (mod)
     - within 1 dB
     - +0.004 dB
     - +0.001 dB
     - -0.000 dB
     - extracted
   * - Peak resonator state over its scaled swing of 0.5 V (mod)
     - at most 1
     - 0.78
     - 0.78
     - 0.82
     - extracted
   * - DAC, bank and decision errors in the 256 cycles (mod)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Supply current while converting, reference excluded (mod)
     - at most 0.5 mA
     - 0.370 mA
     - -
     - -
     - extracted
   * - Supply current in power-down, clock stopped (pd)
     - at most 5 uA
     - -
     - -
     - 2.15 uA
     - extracted
   * - PD low to VALID, sequencer co-simulated (wake)
     - at most 15 us (stretch 8 us)
     - 7.56 us
     - 7.56 us
     - 7.56 us
     - extracted
   * - OTA output common mode in the cycle after VALID, from its final value (wake)
     - at most 20 mV
     - 1.38 mV
     - 1.13 mV
     - 2.37 mV
     - extracted
   * - Bias current at VALID, from its final value (wake)
     - at most 2 %
     - 0.003 %
     - 0.004 %
     - 0.001 %
     - extracted
   * - Bias start-up after a slow supply ramp (startup)
     - at most 15 us
     - 1.01 us
     - 1.14 us
     - 1.00 us
     - extracted
   * - Bias output current after the ramp (startup)
     - at least 1 uA
     - 9.97 uA
     - 6.89 uA
     - 13.9 uA
     - extracted
   * - OTA DC gain with its resonator load (ota_ac)
     - at least 60 dB
     - -
     - 69.95 dB
     - -
     - extracted
   * - OTA phase margin, worse of phi1 and phi2 loads (ota_ac)
     - at least 60 deg
     - 88.6 deg
     - 90.8 deg
     - 87.9 deg
     - extracted
   * - CMFB loop phase margin (ota_ac, on the OTA's schematic halves)
     - at least 45 deg
     - 85.8 deg
     - 87.0 deg
     - 85.6 deg
     - schematic
   * - OTA settling to 0.05 % in the transfer phase (ota_step)
     - at most 240 ns
     - -
     - 258.8 ns, not met
     - -
     - extracted
   * - Resonator 1 notch shift from its impulse response, three mismatch samples (res)
     - within 400 Hz
     - -163 to -146 Hz
     - -
     - -
     - extracted
   * - Resonator 2 notch shift behind resonator 1, comparator clocked, three mismatch samples (res2)
     - within 400 Hz
     - -52 to -35 Hz
     - +90 Hz (nominal)
     - -79 Hz (nominal)
     - extracted
   * - Bootstrapped switch, corner supply + 50 mV less the largest device voltage (stress)
     - at least 0 mV
     - -464 mV, not met
     - -482 mV, not met
     - -380 mV, not met
     - extracted
   * - Bootstrapped switch, 0.3 V less the largest junction forward bias (stress)
     - at least 0 mV
     - -470 mV, not met
     - -409 mV, not met
     - -486 mV, not met
     - extracted
   * - Input branch third harmonic at -6 dBFS (hd3)
     - at most -80 dBc
     - -137.8 dBc
     - -135.3 dBc
     - -138.9 dBc
     - schematic
   * - Comparator decision at 1 mV (comparator_tb)
     - at most 20 ns
     - 1.36 ns
     - 2.64 ns
     - 1.01 ns
     - schematic
   * - Non-overlap phi1 to phi2, shortest and longest (clockgen_tb)
     - 3 to 15 ns
     - 6.2 to 6.5 ns
     - 9.6 to 10.0 ns
     - 4.8 to 5.0 ns
     - schematic
   * - phi2 width (clockgen_tb)
     - at least 245 ns
     - 268 ns
     - 265 ns
     - 270 ns
     - schematic
   * - Sequencer: failed checks of its bench, unknown outputs after reset (wake_tb, wake_reset)
     - 0
     - 0 and 0
     - -
     - -
     - model (logic simulation)
   * - Sequencer through the stock flow: violations, setup and hold slack at slow and fast with 5 % derate (wake_flow)
     - 0, at least 0, at least 0
     - 0, 437 ns, 0.11 ns
     - -
     - -
     - extracted (routed, SPEF)

A dash marks a corner at which the specification does not ask for the figure.
The model still takes resonator 1's fitted coefficients for resonator 2, although
resonator 2 now has its own impulse run (res2). The res2 figures at ss_cold and
ff_hot are nominal runs (``signoff sim signoff/umarel.toml res2 --corner X
--samples 0``). The
untrimmed comparator's offset is not a row. In ten mismatch samples at tt
(``make mc SEED=7``, ``doc/corners.rst``) it reached -5.75 mV, above the
project's own 4 mV bound, and the model takes each sample's offset from its own
bisection.

The noise in the model is an estimate from ``.noise``, because ngspice has no
periodic noise analysis (``doc/model.rst``). It sets most of the distance to the
ideal loop's 75.6 dB, and the 72 dB stretch is not met at any corner.

Curves
------

.. figure:: spectrum.png

   Spectrum of the model at -6 dBFS and at -60 dBFS with the parameters of the
   nominal tt run (Hann window, 65536 points). The shaded band is the 10 kHz
   channel.

.. figure:: snr_level.png

   SNR in the channel against input level at the three corners, model with each
   corner's nominal parameters (``make sweep``).

.. figure:: wake.png

   Wake-up from power-down at tt, extracted, with the sequencer co-simulated
   (``signoff sim signoff/umarel.toml wake --corner tt``). The output common modes
   are averaged over one clock cycle.

.. figure:: core.png

   Resonator 1's drawn OTA (left) and switch and capacitor array (right)
   (``make render``).

Area
----

Only resonator 1's two leaves are drawn. Their areas come from the DRC and LVS run
of ``signoff/resonator1.toml`` (``make core``): the OTA takes 14,870 um2 and the
switch and capacitor array 126,286 um2. The other blocks have no layout yet, so
the IP's area is not reported.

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
kicks the outputs then meets an open summing node, and no y(n-1) charge is handed
to the next bank. The strobe rises when phi2 falls, so the comparator decides
while resonator 2 is still in feedback, and it falls (resetting the comparator)
only after the outgoing summing select, because the reset kicks resonator 2's
outputs. One phase-gating block makes the bank-gated and CMFB phases for
both resonators. The DAC holds the decision for resonator 2 in a latch that is
open while phi2e is high, so its lines change early in phi2.

Power-down and wake-up
----------------------

While pd_in is high every bias gate sits at a rail and the clock may stop. Once a
clock edge sees pd_in low, the sequencer (``doc/sequencer.rst``) releases pd two
edges later, holds rst four more cycles while the CMFB capacitors are preset and
the outputs are held at VCM, and raises valid after seven settle cycles, 13 edges
after the first. The bitstream is valid from then on.
pd_in must be high while the supply comes up, or be pulsed high once before
use, because it is the sequencer's only reset. With pd_in low from power-up,
valid can rise although the integrators were never reset.
