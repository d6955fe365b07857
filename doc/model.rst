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

    t(n) = (CI - C2) / CI * y(n-2) + sum of Ck / CI * xk(n) + hold_error * y(n-2) + drive +- drive_parity + coupled(n) + noise(n)

where the sum runs over the feed-in branches and the parity term takes + on bank A
and - on bank B. Resonator 1 takes the input and DAC1, and resonator 2 takes y1,
the input sampled one cycle earlier and DAC2. The input branch adds its third
harmonic, x + k3 x^3, before the sum. The OTA then settles to

    y(n) = clip(residual * y(n-1) + (1 - residual) * leak * t(n), ota_swing)

with leak = 1 / (1 + 1 / (beta * gain)) of the resonator's own OTA, so the part of
the output that has not settled stays at the previous state. The comparator decides
y2 > threshold, where the threshold is cmp_offset minus half of cmp_hysteresis after
a +1 and plus half after a -1. The DAC feeds the decision to resonator 1 and holds
it one more cycle for resonator 2, at +dac_pos or -dac_neg. Each resonator draws
its noise from its own Gaussian stream, seeded from the run seed.

Resonator 1 is drawn, and its plates couple to the DAC and input nets that move
around them. A bank and its C2 tap float from the end of the bank's hold until its
next transfer, while the DAC bottom plates go from the level of the decision they
sampled to VCM, the DAC lines go on to the next decision, and the input bottom
plates go from their sample to VCM. While the bank holds, the DAC plates and lines
go to the decision that follows the transfer and the input plates to the next
sample. So for resonator 1 on bank X

    coupled(n) = v0_X d(n+1) + v1_X d(n) + v2_X d(n-1) + u0_X u(n+1) + u1_X u(n-1)

where d is the DAC level of a decision and d(n) the one that the DAC feeds to this
transfer. The model takes d(n+1) from resonator 2's settling output and the
threshold the comparator will hold. Resonator 2 is not drawn, so its coupled term
is 0.

Parameters from the block runs
------------------------------

The ``model`` bench (``umarel/model_bench.py``) runs the decks in
``benches/model/`` at the corner and mismatch sample of the sign-off run, with the
drawn leaves as extracted, and derives the parameters below. It then runs the
model at -6 dBFS with noise and at -60 dBFS without it, and prints ``snr_db`` from
the first record and the notch's fitted depth and ``notch_khz`` from the second,
with every parameter and the block figures they came from. ``r1_zero_khz`` and
``r2_zero_khz`` are the frequencies of each resonator's poles computed from the
parameters. Each run folder keeps ``tone.params``, the parameter file of the first
run. The block decks run in two lanes, each deck in its own folder on one ngspice
thread: resonator 2's deck (53 s of CPU at tt) in one, the other seven in turn in the
other (about 61 s together). On ``signoff sim signoff/umarel.toml model --corner tt
--samples 0`` the two-lane bench printed the same figures as the serial one, line for
line, in 81 s of wall time and 121 s of user CPU on a machine running other benches.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Deck
     - Derivation
   * - ``r1_ci_a`` to ``r1_dac`` (pF)
     - ``array.inc``
     - the drawn array (extracted) with every port and plate held by a source: each group's top-to-bottom capacitance at 1 MHz, mean of both sides, each bank on its own
   * - ``r2_ci_a`` to ``r2_dac`` (pF)
     - ``capacitors.inc``
     - resonator 2's unit arrays driven alone at 1 MHz, each instance with its own mismatch draw
   * - ``r1_gain``, ``r1_beta``, ``r2_gain``, ``r2_beta``
     - ``ota.inc``, ``array.inc``
     - each OTA's open-loop gain at 10 Hz on its own bias branch with the resonator load. beta = CI / (CI + C2 + Cin + Cdac + Csum), where Csum is what the drawn summing node adds in phi2 (2.04 pF a side at tt); resonator 2 has no Csum
   * - ``r1_v0_a`` to ``r1_u1_b``
     - ``array.inc``
     - differential coupling of the DAC bottom plates, DAC lines and input bottom plates into each floating top plate and each holding summing node, over CI (``arraycaps.coupling_terms``)
   * - ``ota_swing``
     - ``ota.inc``, ``resonator.inc``
     - 0.85 V if the gain there stays at 40 dB or more, else 0.55 V, less twice the resonator's output CM error
   * - ``rN_residual``, ``rN_hold_error``, ``rN_drive``, ``rN_drive_parity``
     - ``resonator.inc``, ``resonator2.inc``
     - y(n) = alpha y(n-1) + beta y(n-2) + d + dp s(n) fitted to 14 states after an impulse, s being +1 on bank A and -1 on bank B. alpha is the residual, and the part of beta that the capacitors and the leak do not explain is the hold error. d and dp over vref are the drive and its parity. Resonator 2 rings behind resonator 1 at rest with the comparator clocked, and resonator 1's known feed is taken out first
   * - ``r1_noise``, ``r2_noise``
     - ``noise.inc``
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

After one impulse only one bank rings, so the y(n-2) factors of the two banks are
not told apart by the fit. The bank difference comes from the capacitors alone. Two
impulses on consecutive cycles, fitted with a parity of beta as well, gave alpha
anywhere from -0.0045 to +0.0135 between two starts of the fit, because a ring at
fs/4 repeats every four states and five terms overfit it. The fit starts a cycle
after the impulse has entered, because the drawn array keeps a trace of each input
sample into the transfer after next.

Noise
~~~~~

ngspice has no periodic noise analysis, so ``noise.inc`` runs resonator 1 as a
linear circuit in each phase with its switches held: the OTA on the drawn array
with bank A in feedback, closed through the array as the loop rigs do. The noise
on each capacitor is integrated from 1 kHz to 100 GHz (the total to 10 GHz is
0.9998 of it), with kT at the corner's temperature from the header.

- Transfer (phi2): the voltage across bank A when it opens, split into the OTA's
  part and the switches' part.
- Hold and sample (phi1): the voltage across C2_A, which the tap returns two cycles
  later with gain C2/CI = 2, so it counts (C2/CI)^2 in power; and the kT/C of the
  input and DAC capacitors, times (C/CI)^2.
- Flicker: the OTA's 1/f parts, per device, at 455 kHz on the bank and on C2,
  turned into the per-state variance of a white sequence with the same density,
  S(f0) fs / 2.

Every part is summed over the devices of ``.noise``'s per-device summary, with the
thermal and 1/f sources kept apart. The same deck samples one signal switch on its
capacitor and prints the result over kT/C (``switch_kt_ratio``). It gives 0.83 at tt
and 0.79 at ss_cold where any switch gives exactly 1. With the kit's models this
ngspice drops part of a MOSFET's channel noise: an ideal resistor on the same
capacitor gives 0.9993, the gate 0.837 on an ideal capacitor and 0.845 on 100 pF,
and with the models' rnoib set to 0 the gate gives 0.91 to 0.97. The OTA's channel
noise runs through the same code, so the bench divides every thermal part by the
ratio in power before it adds them. Resonator 2 has the same OTA and the same bank
and feed sizes in all (2.27 pF of feeds against resonator 1's), so its terms are
resonator 1's scaled by its own capacitors (``noise.resonator2_budget``), not run.

At tt the corrected terms per state, differential, are 222 uV from the OTA in
phi2, 35 uV from the switches in phi2, 188 uV from the phi1 sample on C2, 56 uV
from the input and DAC kT/C and 69 uV of flicker, 305 uV in all (``signoff sim
signoff/umarel.toml model --corner tt --samples 0``). Before, the model took 271 uV
from the OTA's spot density and a switch estimate and left the C2 sample out.

Note that the comparator's bisection resolves 30 mV / 2^9 = 59 uV, so an offset
or hysteresis of that order is the resolution and not a property of the
comparator. The branch deck keeps the hd3 bench's tight tolerances on a short
record. With looser ones its integrated charge read false harmonics near -68 dBc
in some mismatch samples (``doc/failures/model-branch-tolerance.rst``).

Notch
~~~~~

Noise fills the notch without moving it, and one noisy -60 dBFS record scatters
the fitted centre by about 0.24 kHz, so the notch record runs with the model's
noise off. The fit now prints its depth before anything can refuse the record, and
row ``notch_depth`` holds it at 20 dB or more. At tt the noiseless record gives
454.862 kHz against resonator 1's zero at 454.870 kHz and resonator 2's at
454.950 kHz computed from the parameters.

Agreement with the transistors
------------------------------

The ``agree`` bench runs the whole IP at tt on the mod bench's stimulus and the
model on the same stimulus from the same cycle. Its ``tone_delta_db`` compares the
fitted tones, which every plausible loop gives alike. So the bench also drives the
model's two resonators with the transistor run's own input and decisions, starting
from the run's sampled states and restarting from them every four cycles
(``agree.state_check``), and prints the rms distance of each resonator's states in
units of vref. A resonator whose poles sit on the unit circle keeps any difference
ringing, so a run over all 256 cycles would measure its start more than its
equations. Rows ``state_r1`` and ``state_r2`` hold the two figures.

The bench also runs the check with one parameter changed at a time in both
resonators, and prints those figures beside the real ones (``r1_state_rms_residual``
and so on). At tt (``signoff sim signoff/umarel.toml agree --corner tt
--samples 0``), in units of vref:

===============================  ===========  ===========
model                            resonator 1  resonator 2
===============================  ===========  ===========
as derived                       0.00136      0.00059
residual + 0.01                  0.00556      0.00670
residual with its sign reversed  0.00143      0.00074
pole radius 0.99                 0.00575      0.00883
bank difference 1e-3 on CI       0.00138      0.00075
bound                            0.003        0.00066
===============================  ===========  ===========

Resonator 2's bound catches every change, the planted model slip
``model_residual_sign`` among them (the residual's sign reversed in ``ota.sv``).
Resonator 1's catches the residual and the radius but not the bank difference,
because the derived model is already 2.0e-3 off the loop in resonator 1's y(n-2)
factor and 1.6e-3 off in the difference between its banks' factors: a single
impulse rings one bank only, so the fit cannot tell them apart. That shortfall is
listed in ``signoff/pending`` (``state_r1_bank``). The same run's tone rows give
-0.0023 dB for ``tone_delta_db``.

The bench also fits both resonators' difference equations to the run's sampled
states (``umarel.statefit``), with every term fitted as a mean and as a part that
changes sign with the bank, and prints them with their standard errors. At tt
resonator 1's v(n-2) term is +4.0e-5 with a bank part of +5.9e-5 (each +-0.3e-5),
and the fitted equations closed through an ideal quantizer give 74.84 dB with the
bank parts and 74.84 dB without them. In the first drawing of the array the same
fit gave +4.1e-4 and +1.4e-4 and 70.8 dB (``doc/failures/array-decision-memory.rst``).

Results outside CI
------------------

These runs are not part of CI. Every run below uses fixed seeds, and its outputs
are under ``build/``. CPU times are user time from ``/usr/bin/time`` on the shared
8-core machine, which was running other benches at the same time.

Nominal corners
~~~~~~~~~~~~~~~

One run of the bench at each corner without mismatch::

    signoff sim signoff/umarel.toml model --corner C --samples 0

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNR at -6 dBFS (dB)
     - 68.30
     - 69.73
     - 67.16
   * - Notch centre, noiseless record (kHz)
     - 454.86
     - 455.00
     - 454.77
   * - Notch depth (dB)
     - 74.9
     - 74.9
     - 74.4
   * - Resonator 1 and 2 zeros from the parameters (kHz)
     - 454.87, 454.95
     - 454.93, 455.13
     - 454.78, 454.91
   * - OTA DC gain (dB)
     - 69.7
     - 70.0
     - 67.8
   * - Resonator 1's beta with the drawn summing node
     - 0.206
     - 0.211
     - 0.201
   * - Resonator 1 and 2 notch shift from the impulse fits (Hz)
     - -130, -50
     - -66, +134
     - -223, -92
   * - Noise per state of resonator 1 (uV)
     - 305
     - 245
     - 365
   * - Sampled switch over kT/C
     - 0.829
     - 0.789
     - 0.839
   * - Input branch third harmonic, short run (dBc)
     - -114
     - -119
     - -113
   * - Comparator hysteresis (mV)
     - 0.06
     - 0.06
     - 2.9

Since these runs sample no mismatch, signoff records their figures only in each
run's ``command.log``.

SNR split
~~~~~~~~~

``umarel.sweep split`` runs the model on each corner's parameter file with one
part of the error taken off at a time, and gives each part as the SNR that it
alone would leave (same tone, seed 0). ``make split`` runs it on the nominal runs
above, which it makes first in ``build/plots/model-C``; the table comes from the
same command on the runs of the table above.

==================================  ======  =======  ======
part (SNR it alone leaves, dB)      tt      ss_cold  ff_hot
==================================  ======  =======  ======
quantization                        74.67   74.99    75.11
distortion (hd3_k3)                 none    none     none
loop terms (couplings, bank drive)  none    88.82    88.45
thermal, resonator 2                90.59   98.33    none
thermal, r1 OTA in phi2             72.02   74.19    70.65
thermal, r1 switches in phi2        88.02   88.52    87.09
thermal, r1 C2 sample in phi1       73.44   75.59    72.00
thermal, r1 input and DAC kT/C      83.94   85.57    82.89
thermal, r1 OTA flicker             82.64   83.63    82.10
total                               68.30   69.73    67.16
==================================  ======  =======  ======

"none" means that taking the part off gained nothing measurable; each part is the
difference of two noisy records, so parts below about 90 dB are not resolved.
Resonator 1's thermal noise sets the SNR, mostly its OTA in the transfer and the
phi1 sample on C2, and quantization comes next. The distortion and the loop's own
terms are below the records' scatter once the array's decision memory is
repaired.

SNR against input level
~~~~~~~~~~~~~~~~~~~~~~~

``umarel.sweep level`` runs the model with each corner's parameter file from -80
to 0 dBFS in 5 dB steps, plus the bench's test tone (-6.02 dBFS), all with seed 0
(``make sweep`` on its own nominal runs; the figures below come from the same
command on the runs of the nominal table). A straight line fitted to the SNR from
-80 to -30 dBFS (points above 3 dB only) crosses 0 dB at the dynamic range below
full scale. The modulator overloads between -5 and 0 dBFS, and the 5 dB grid does
not resolve where.

=====================================  ===========  ===========  ===========
figure                                 tt           ss_cold      ff_hot
=====================================  ===========  ===========  ===========
SNR at -6.02 dBFS (dB)                 68.3         69.7         67.2
peak SNR on the grid (dB at dBFS)      70.0 at -5   71.0 at -5   68.8 at -5
SNR at -60 dBFS (dB)                   15.2         17.1         13.7
dynamic range (dB)                     74.9         77.3         73.6
low-level slope (dB/dB)                0.98         0.95         0.98
=====================================  ===========  ===========  ===========

Long transistor record
~~~~~~~~~~~~~~~~~~~~~~

``make long`` runs the whole IP at tt for 2048 cycles after VALID, a coherent
-6 dBFS tone at bin 513 of 2048 (455.89 kHz), no thermal noise in the transient,
then the agree bench's analysis on that record: the model from the same cycle with
the same input phase, noise off, and the loop fit. A coherent tone fills exactly
three bins of the Hann spectrum and its image about fs/4 (fs/2 - f, bin 511) lies
two bins away, so both records' SNR counts only those three bins as the tone, and
the image is read as one bin of the plain spectrum. ``--record`` analyses an
earlier run's waveforms again without simulating them.

The record of the first drawing of the array (``make long`` on the design before
the repair of ``doc/failures/array-decision-memory.rst``, analysed again with
``--record``) gave 71.04 dB on the transistors with the image at -72.6 dBc, and its
fitted loop 70.65 dB (74.05 dB without the bank parts): the image alone held the
transistors about 4 dB under the ideal loop. The model of that run's own design
was not run on it.

The record of the repaired design (``make long``, analysed again with the final
code through ``--record``) gives:

=====================================  =============  ==========================
figure                                 transistors    model, same record
=====================================  =============  ==========================
SNR, 2048 cycles (dB)                  74.47          76.36
image of the tone at fs/2 - f (dBc)    -85.1          -100.4
fitted tone, model minus transistors                  -0.0004 dB
fitted loop closed over 65536 points   75.19 dB       75.58 dB (noiseless model)
resonator 1 v(n-2), bank part          +3.9e-5, +6.3e-5
state rms, resonators 1 and 2 (vref)   0.00136, 0.00058
=====================================  =============  ==========================

On that one record the model is 1.89 dB above the transistors. A single 2048-cycle
record is a poor judge of the model: the same model parameters over nine 2048-cycle
records that start 2048 cycles apart give 72.3 to 79.8 dB (76.5 dB as a mean of
powers), and over 65536 cycles the transistors' fitted equations give 75.19 dB
against the model's 75.58 dB, 0.4 dB apart.

Eight records at tone phases 0 to 315 degrees in steps of 45 (``make long
PHASE=P`` for each, then ``make long-summary``, ``umarel/longrecords.py``) take the
in-band error of more records. Each starts 8 cycles after the release of reset, as
the first one does. The summary sums tone, noise and image powers over the records,
and runs the model, noiseless and with the first run's parameters, over 256 records
at evenly spaced phases for its expectation and for the scatter of a figure made of
eight records:

=============================================  =============  ===========================
figure (make long-summary, eight records)      transistors    model
=============================================  =============  ===========================
single records (dB)                            73.21 to 78.99 70.54 to 79.29 (same records)
SNR, the eight records together (dB)           75.40          73.70 (same records)
model over 256 phases (dB)                                    74.20 (68.49 to 81.75 a record)
scatter of an eight-record figure (sigma)                     0.85 dB
model eight-record sets below 75.40 dB                        90.1 %
=============================================  =============  ===========================

On the same eight records the model is 1.70 dB under the transistors, and 1.20 dB
under them against its own expectation over 256 phases: past the 1 dB aimed at,
the other way from the single record above, and listed in ``signoff/pending``
(``long_record_agreement``). An eight-record figure scatters by 0.85 dB on the model,
so the difference of two of them scatters by about 1.2 dB, and the transistors'
figure lies at the 90th percentile of the model's eight-record figures. Holding the
difference to 1 dB at two sigma needs about 48 records on each side, or about 24
transistor records against the model's expectation, at about 2.4 hours of ngspice
CPU a record. The 65536-cycle comparison of the fitted loop above does not have this
scatter.

A second set of eight records at 22.5 to 337.5 degrees in steps of 45 (``make long
PHASE=P`` for each on commit a700b63, then ``python3 -m umarel.longrecords
build/long-*.5/``) gives:

=============================================  =============  ===========================
figure (second set, eight records)             transistors    model
=============================================  =============  ===========================
single records (dB)                            72.31 to 77.72 72.35 to 78.55 (same records)
SNR, the eight records together (dB)           74.68          74.99 (same records)
model over 256 phases (dB)                                    74.20
scatter of an eight-record figure (sigma)                     0.85 dB
model eight-record sets below 74.68 dB                        67.8 %
=============================================  =============  ===========================

On these eight records the model is 0.31 dB above the transistors, and its own
expectation 0.48 dB under them: inside the 1 dB aimed at. The sixteen records
together, taken at equal tone power from the two sets' figures, give 75.02 dB on
the transistors against 74.30 dB for the model on the same records, 0.72 dB apart.
Records 157.5 (transistors) and 202.5 and 22.5 (model) carry the flat -48 dBc plain
floor of one early decision.

Two transistor records (270 and 315 degrees) and one model record (135 degrees)
have a flat floor at -48 dBc in the plain spectrum, which is what one decision in
the record's first cycles that is 2 off the steady loop leaks into every bin
(``tests/test_longrecords.py``); for the 270-degree record the floor falls to
-72.6 dBc with the decision at cycle 1 reversed. The Hann window of the SNR takes
such a decision out, but the plain-spectrum image of those records is their floor,
so the combined image (-54.2 dBc on both) is not resolved; on the other records the
transistors' image lies at -85 to -95 dBc and the model's at -94 to -104 dBc, 11 to
23 dB under their floors. The transistors' image, about 10 dB above the model's on
the same records, comes from the banks' difference in resonator 1's y(n-2) factor
and its leftover v(n-2) bank part, which the model does not carry (``state_r1_bank``).

Mismatch spread at tt
~~~~~~~~~~~~~~~~~~~~~

One hundred mismatch samples of the bench at tt, four at a time (``make spread``)::

    signoff sim signoff/umarel.toml model --corner tt --samples 100 --seed 1 -j 4 --out build/plots/spread-tt

Every sample draws the model's noise from its own seed (10001 to 10100). Sample
10034 gave no figure: the OTA deck's first operating point failed through gmin
stepping, source stepping and the transient operating point, although the AC
analysis's own operating point converged in the same deck. The other 99:

====================  =======  ======  ======  ======  =====  ==================
figure                samples  min     mean    max     sigma  outside the limit
====================  =======  ======  ======  ======  =====  ==================
SNR at -6 dBFS (dB)   99       68.01   69.04   69.83   0.36   0 below 66
notch centre (kHz)    99       454.75  454.88  454.99  0.046  0 outside 454 to 456
====================  =======  ======  ======  ======  =====  ==================

With the noiseless notch record the notch's spread is the resonators' mismatch, a
sigma of 0.046 kHz. The earlier 100-sample spread, fitted on noisy records, gave a
sigma of 0.18 kHz, most of it the fit's own scatter. The SNR's sigma is mostly the
noise seed's.

Planted faults
~~~~~~~~~~~~~~

``boost_plate_grounded`` grounds the bottom plate of the input switch's boost
capacitor in its on phase, so the switch's gate stops following the input. On the
model at ss_cold without mismatch the branch deck gives -17.8 dBc of third harmonic
and the model 13.5 dB of SNR. Its fault entry on the snr row
reruns the row's 30 model runs on one job; with the decks in two lanes a run takes
about a minute of wall time (60 s a sample at tt on a patched copy,
``signoff run signoff/umarel.toml --only =spec --items=snr -j 1``, where the patched
model gave 23 to 25 dB at tt; that run was cut off by a restart of the machine before
its last samples). In the clean-clone CI run of commit cdafb61 (a commit not kept, whose benches, cells and model are those of commit 54c8261) the entry took about
39 minutes; 28 of its 30 runs gave 13.3 to 20.2 dB at ss_cold, 23.3 to 25.0 dB at tt
and 43.5 to 45.8 dB at ff_hot, all under the 66 dB row, but two gave no value, and
signoff does not count a row with a missing value as caught: at ss_cold sample 3
the unboosted switches left resonator 2's impulse at 49.4 mV, under the fit's
50 mV guard, and at ff_hot sample 10 the OTA deck's first operating point failed.
Both are repaired (``doc/failures/fault-entry-missing-values.rst``): the impulse
guard is 10 mV and the OTA deck starts its operating point with gmin stepping. On
the patched copy those two runs now give 15.44 dB and 45.28 dB
(``signoff sim signoff/umarel.toml model --corner ss_cold --samples 3`` and
``--corner ff_hot --samples 10``).
``model_residual_sign`` reverses the sign of the OTA's settling residual in the
model and is judged on ``state_r2`` (0.00074 against 0.00066 above).

``bias_finger_missing`` drops one of the two fingers of the bias mirror that feeds
resonator 1's OTA. On the model (a copy of the project with the patch applied,
``signoff sim signoff/umarel.toml model --corner C --samples 0`` in the copy) it
gives 69.30 dB and 454.88 kHz at tt, and at ss_cold a pole radius of 0.983 from the
impulse fit, a notch 41.6 dB deep, 69.34 dB and 455.02 kHz: inside both rows,
because resonator 1's thermal noise rather than its notch sets the SNR. Its entry
stays on ota_settling, which fails without the patch too, and is listed in
``signoff/pending``.

Figures
-------

``doc/plots.py`` draws the datasheet's curves from the nominal tt run, the level
sweep above and the wake bench at tt (``make plots`` runs the same on its own
nominal runs)::

    signoff sim signoff/umarel.toml wake --corner tt --out build/plots/wake-tt
    python3 doc/plots.py --params build/plots/model-tt/spec/model/tt/tone.params \
        --levels build/plots/sweep/snr_level.csv \
        --wake build/plots/wake-tt/spec/wake/tt/wake.txt --out doc

The wake run gave VALID 7.56 us after ``pd_in`` falls, 1.38 mV of common-mode
error and 0.003 % of bias error at VALID.

.. figure:: spectrum.png

   Hann spectrum of the model at -6 dBFS and -60 dBFS, tt parameters, 65536 points.
   The shaded band is the 10 kHz around fs/4.

.. figure:: snr_level.png

   SNR in the band against input level at the three corners.

.. figure:: wake.png

   Wake-up from power-down at tt, transistors with the sequencer co-simulated. The
   common modes are averaged over one clock cycle to hide the switching spikes.
