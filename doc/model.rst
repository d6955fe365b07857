Real-number model
=================

The real-number model (``model/umarel_model.sv``) converts once on every rising
``clk`` edge, with every value in units of vref, so 0 dBFS is an amplitude of 1. It
makes its own coherent test tone (bin 16421 of 65536 by default, rounded to a grid
of 2^-20) and reads its block parameters from a file of ``name value`` lines
(``+params=FILE``), in which a missing name keeps its ideal value. With the ideal
values it repeats ``umarel.loop`` bit for bit. ``umarel.model`` compiles it with
Icarus and runs it, and a 65536-point run takes about a second.

Equations
---------

Each resonator works on the bank selected for the cycle (A and B alternate from the
release of reset). The bank's charge balance gives the target

    t(n) = (CI - C2) / CI * y(n-2) + sum of Ck / CI * xk(n) + hold_error * y(n-2) + drive + noise(n)

where the sum runs over the feed-in branches. Resonator 1 takes the input and DAC1,
and resonator 2 takes y1, the input sampled one cycle earlier and DAC2. The input
branch adds its third harmonic, x + k3 x^3, before the sum. The OTA then settles
to

    y(n) = clip(residual * y(n-1) + (1 - residual) * leak * t(n), ota_swing)

with leak = 1 / (1 + 1 / (ota_beta * ota_gain)), so the part of the output that
has not settled stays at the previous state. The comparator decides y2 > threshold,
where the threshold is cmp_offset minus half of cmp_hysteresis after a +1 and plus
half after a -1. The DAC feeds the decision to resonator 1 and holds it one more
cycle for resonator 2, at +dac_pos or -dac_neg. Each resonator draws its noise
from its own Gaussian stream, seeded from the run seed.

Parameters from the block runs
------------------------------

The ``model`` bench (``umarel/model_bench.py``) runs the decks in
``benches/model/`` at the corner and mismatch sample of the sign-off run, with the
drawn leaves as extracted, and derives the parameters below. It then runs the
model at -6 dBFS and -60 dBFS with the same seed and prints ``snr_db`` from the
first record and ``notch_khz`` from the second, with every parameter and the block
figures they came from. Each run folder keeps ``tone.params``, the parameter file
the model used.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Deck
     - Derivation
   * - ``r1_ci_a`` to ``r2_dac`` (pF)
     - ``capacitors.inc``
     - every bank and feed-in capacitor driven alone at 1 MHz, C = abs(I) / (2 pi f), each instance with its own mismatch draw
   * - ``ota_gain``, ``ota_beta``
     - ``ota.inc``
     - open-loop gain at 10 Hz with the resonator load, and beta = CI / (CI + C2 + Cin + Cdac) of resonator 1
   * - ``ota_swing``
     - ``ota.inc``, ``resonator.inc``
     - 0.85 V if the gain there stays at 40 dB or more, else 0.55 V, less twice the resonator's output CM error
   * - ``r1_residual``, ``r1_hold_error``, ``r1_drive``
     - ``resonator.inc``
     - y(n) = alpha y(n-1) + beta y(n-2) + d fitted to 14 states after an impulse. alpha is the residual, and the part of beta that the capacitors and the leak do not explain is the hold error. d over vref is the drive.
   * - ``r2_residual``, ``r2_hold_error``, ``r2_drive``
     - none
     - copied from resonator 1, because resonator 2 has no impulse run of its own
   * - ``r1_noise``, ``r2_noise``
     - ``ota.inc``, ``capacitors.inc``
     - rms noise per state and cycle (see below)
   * - ``hd3_k3``
     - ``branch.inc``
     - third harmonic of the charge the input branch delivers over 5 transfers of a -6 dBFS tone at 2/5 fs, with its sign from the harmonic's phase
   * - ``cmp_offset``, ``cmp_hysteresis``
     - ``comparator.inc``
     - threshold after a +1 and after a -1 decision, each by 9 bisection steps over +-15 mV
   * - ``dac_pos``, ``dac_neg``
     - none
     - kept at 1, since the DAC switches to the bench references

The noise is an estimate from ``.noise``, because ngspice has no periodic noise
analysis. The OTA's input-referred density en at 455 kHz holds the summing node at
-en within the transfer phase's closed-loop bandwidth, so the bank keeps
en (1/beta - 1) of it, integrated over pi/2 times the loop crossover. Every branch
switch adds the sampled noise of its capacitor in both phases on both sides, with
an effective kT taken from the integrated ``.noise`` of a closed transmission gate
into resonator 1's input capacitor. The two parts are added as variances. At tt
the OTA gives 234 uV of the 270 uV per state, and the estimate sets most of the
gap to the ideal loop (see the results below).

Note that the comparator's bisection resolves 30 mV / 2^9 = 59 uV, so an offset
or hysteresis of that order is the resolution and not a property of the
comparator. The branch deck keeps the hd3 bench's tight tolerances on a short
record. With looser ones its integrated charge read false harmonics near -68 dBc
in some mismatch samples (``doc/failures/model-branch-tolerance.rst``).

Results outside CI
------------------

These runs are not part of CI. Every run below uses fixed seeds, and its outputs
are under ``build/plots/``. CPU times are user time from ``/usr/bin/time`` on the
shared 8-core machine, which was running the sign-off at the same time.

Nominal corners
~~~~~~~~~~~~~~~

One run of the bench at each corner without mismatch (the first step of
``make sweep``)::

    signoff sim signoff/umarel.toml model --corner tt --samples 0 --out build/plots/model-tt
    signoff sim signoff/umarel.toml model --corner ss_cold --samples 0 --out build/plots/model-ss_cold
    signoff sim signoff/umarel.toml model --corner ff_hot --samples 0 --out build/plots/model-ff_hot

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNR at -6 dBFS (dB)
     - 69.32
     - 70.81
     - 68.51
   * - Notch centre (kHz)
     - 455.10
     - 455.18
     - 454.76
   * - OTA DC gain (dB)
     - 69.7
     - 70.0
     - 67.8
   * - Resonator 1 notch shift from the impulse fit (Hz)
     - -141
     - -52
     - -202
   * - Noise per state of resonator 1, estimate (uV)
     - 271
     - 222
     - 313
   * - Input branch third harmonic, short run (dBc)
     - -112
     - -117
     - -117
   * - Comparator hysteresis (mV)
     - 0.06
     - 0.06
     - 2.9
   * - CPU time (s)
     - 54
     - 58
     - 49

Since these runs sample no mismatch, signoff records their figures only in each
run's ``command.log``, and its ``spec/values.csv`` stays empty.

With ``r1_noise`` and ``r2_noise`` set to 0 in the tt parameter file, the model
gives 75.38 dB at seed 0, against 69.32 dB with them and 75.57 dB for the ideal
parameters::

    python3 -m umarel.model --params build/plots/ablation/tt-quiet.params --seed 0 \
        --out build/plots/ablation/quiet.bits --folder build/plots/ablation/model
    python3 -m umarel.spectrum build/plots/ablation/quiet.bits --tone-bin 16421

The noise estimate therefore costs about 6 dB at tt, and every other block figure
together costs 0.2 dB.

SNR against input level
~~~~~~~~~~~~~~~~~~~~~~~

``umarel.sweep level`` runs the model with each corner's parameter file from -80
to 0 dBFS in 5 dB steps, plus the bench's test tone (amplitude 0.5, -6.02 dBFS),
all with seed 0 (the second step of ``make sweep``)::

    python3 -m umarel.sweep level \
        --params build/plots/model-tt/spec/model/tt/tone.params \
        --params build/plots/model-ss_cold/spec/model/ss_cold/tone.params \
        --params build/plots/model-ff_hot/spec/model/ff_hot/tone.params \
        --out build/plots/sweep

It writes ``build/plots/sweep/snr_level.csv``. At -6.02 dBFS it gives exactly the
bench's ``snr_db``.

.. list-table::
   :header-rows: 1

   * - Level (dBFS)
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - -80
     - -4.4
     - -3.0
     - -5.7
   * - -70
     - 6.1
     - 7.5
     - 5.0
   * - -60
     - 16.2
     - 17.7
     - 15.1
   * - -50
     - 25.2
     - 26.1
     - 24.1
   * - -40
     - 35.3
     - 36.2
     - 33.9
   * - -30
     - 45.5
     - 46.5
     - 44.4
   * - -20
     - 55.6
     - 56.9
     - 54.7
   * - -10
     - 65.3
     - 66.9
     - 64.8
   * - -6.02
     - 69.3
     - 70.8
     - 68.5
   * - -5
     - 70.8
     - 71.7
     - 69.2
   * - 0
     - 45.2
     - 45.1
     - 45.3
   * - Peak SNR (dB at dBFS)
     - 70.8 at -5
     - 71.7 at -5
     - 69.2 at -5
   * - Dynamic range (dB)
     - 76.1
     - 77.7
     - 75.2

The CSV holds every 5 dB step. A straight line is fitted to the SNR from -80 to
-30 dBFS (points above 3 dB only), and the dynamic range is how far below full
scale it crosses 0 dB. Its slope is 0.96 to 0.97 dB/dB. The modulator overloads
between -5 and 0 dBFS, and the 5 dB grid does not resolve where, so the true peak
can lie above the table's.

Mismatch spread at tt
~~~~~~~~~~~~~~~~~~~~~

One hundred mismatch samples of the bench at tt, three at a time, then the
statistics of the two figures from signoff's values file (``make spread`` runs the
same with four at a time)::

    signoff sim signoff/umarel.toml model --corner tt --samples 100 --seed 1 -j 3 --out build/plots/spread-tt
    python3 -m umarel.sweep spread --values build/plots/spread-tt/spec/values.csv

Every sample draws the model's noise from its own seed (10001 to 10100). No
sample failed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Samples
     - Min
     - Mean
     - Max
     - Sigma
     - Outside the limit
   * - SNR at -6 dBFS (dB)
     - 100
     - 68.90
     - 69.93
     - 70.76
     - 0.38
     - 0 below 66
   * - Notch centre (kHz)
     - 100
     - 454.51
     - 454.86
     - 455.24
     - 0.18
     - 0 outside 454 to 456

Sigma is the sample standard deviation. Every sample meets both rows, and every
one misses the 72 dB stretch.

Planted circuit fault
~~~~~~~~~~~~~~~~~~~~~

The planted fault ``bias_finger_missing`` drops one of the two fingers of the bias
mirror that feeds resonator 1's OTA. The sign-off catches it with ota_settling
(379 ns at ss_cold against 240 ns). The model bench on a copy of the project with
the patch applied, at tt without mismatch
(``signoff sim signoff/umarel.toml model --corner tt --samples 0`` in the copy),
moves as follows against the nominal tt run above:

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - With the fault
   * - OTA DC gain (dB)
     - 69.7
     - 62.8
   * - Resonator 1 pole radius from the impulse fit
     - 1.0001
     - 0.9958
   * - Resonator 1 notch shift from the impulse fit (Hz)
     - -141
     - -205
   * - Notch centre (kHz)
     - 455.10
     - 454.83
   * - SNR at -6 dBFS (dB)
     - 69.32
     - 69.81

The notch moves down by 0.28 kHz, still inside the notch row at tt. The SNR is
0.5 dB higher with the fault, about the size of the spread between mismatch
samples (sigma 0.38 dB), so the model's rows alone would not see this slip at tt.

Figures
-------

``doc/plots.py`` draws the datasheet's curves from these runs and from the wake
bench at tt (``make plots``)::

    signoff sim signoff/umarel.toml wake --corner tt --out build/plots/wake-tt
    python3 doc/plots.py --params build/plots/model-tt/spec/model/tt/tone.params \
        --levels build/plots/sweep/snr_level.csv \
        --wake build/plots/wake-tt/spec/wake/tt/wake.txt --out doc

The wake run gave VALID 7.56 us after ``pd_in`` falls, 1.26 mV of common-mode
error and 0.003 % of bias error at VALID.

.. figure:: spectrum.png

   Hann spectrum of the model at -6 dBFS and -60 dBFS, tt parameters, 65536 points.
   The shaded band is the 10 kHz around fs/4.

.. figure:: snr_level.png

   SNR in the band against input level at the three corners.

.. figure:: wake.png

   Wake-up from power-down at tt, transistors with the sequencer co-simulated. The
   common modes are averaged over one clock cycle to hide the switching spikes.
