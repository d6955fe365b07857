Design review
=============

The plan was reviewed before any circuit was designed. Each finding below was
worked by hand or with a behavioural loop, and the plan was fixed before the
first cut. The last column says where each finding is covered now and what
that run showed. A row is closed only when the named run has been made.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - D1
     - high
     - With the input into resonator 1 alone, the tone sits in resonator 1's
       state, and an even/odd bank difference of 1e-3 mirrors it into the band
       (about 61 dB SNR).
     - A one-cycle input tap into resonator 2, equal to its DAC tap, cancels the
       signal at resonator 2's input, so resonator 1 carries only shaped noise.
     - ``tests/test_coefficients.py`` forces the difference in the ideal loop:
       0.03 to 0.19 dB lost in resonator 1, against 21 dB with the input into
       resonator 1 alone. The model's own test (``tests/test_model.py``) forces
       a bank difference of 1e-3 in resonator 1 and loses nothing (76.3 dB
       against 75.6 dB ideal). The model's snr row runs ten mismatch samples at
       every corner, with each bank's capacitors drawn at the sample.
   * - D2
     - high
     - OTA1's transfer-phase load is 2.2 to 2.8 pF and 60 degrees of margin
       needs 9 time constants to 0.05 %, so a 0.28 mS OTA settles in 290 to
       340 ns against 240 ns.
     - gm at least 0.45 mS into the real load at ss_cold, up to 180 uA an OTA.
     - ``ota_step`` at ss_cold (row ota_settling): 192 ns, gm 0.55 mS, at
       118 uA.
   * - D3
     - high
     - At ss_cold VDD/2 is 0.81 V with thresholds near 0.7 V, so an NMOS input
       pair has no tail headroom and standard transmission gates have a dead
       band at VCM.
     - VCMI = 0.45 V on summing nodes and top plates, PMOS-input folded cascode,
       NMOS switches on VCMI nodes, lvt transmission gates at signal level.
     - ``ota_ac`` at ss_cold: 69.3 dB, tail headroom 0.46 V. ``ota_step``
       prints R_on 604 ohm for the C2 path, R_on C2 at 0.14 of the OTA time
       constant.
   * - D4
     - medium
     - Because fs = 4 f0, the input's third harmonic aliases into the band. A
       slow input switch at ss_cold gives about -67 dBc there.
     - Input sampling branch with HD3 below -80 dBc at -6 dBFS at ss_cold.
     - ``hd3`` at every corner (own row hd3_dbc, at most -80 dBc), after the
       bootstrapped switch of D15. The model takes the branch's third harmonic
       from its own short run of the same branch.
   * - D5
     - medium
     - The noise budget left out the C2 tap bank and OTA1's noise gain, so the
       total is 58 uV (71.2 dB at ff_hot) and the 72 dB stretch does not close.
     - Budget corrected; the stretch needs larger capacitors and OTA current,
       decided once the first cut is measured.
     - Model rows snr and snr_stretch, with the OTA and switch noise from
       ``.noise`` (an estimate). Sign-off run of commit c76525d's design:
       68.7 dB worst (ff_hot), and the stretch missed at every corner (71.8 dB
       best, ss_cold). The noise estimate costs about 6 dB at tt
       (``doc/model.rst``), so the stretch would need the larger capacitors and
       OTA current of the corrected budget.
   * - D6
     - medium
     - Non-overlap from gate delays spreads 2.5 to 2.8 times over corners, so a
       10 ns gap at ff_hot becomes about 28 ns at ss_cold.
     - Gap at least 3 ns at ff_hot and at most 15 ns at ss_cold; phi2 at least
       245 ns at ss_cold.
     - ``clockgen_tb`` at every corner (own rows clock_gap12 to clock_edges):
       gaps 5.4 to 10.6 ns and 4.0 to 7.0 ns, phi2 264 ns at ss_cold. ``mod``
       prints the same widths inside the whole IP.
   * - D7
     - medium
     - 2 + 4 + 12 cycles is 9.9 us, and a CMFB refreshed from a railed output
       at 2/3 a cycle leaves about 30 mV at VALID.
     - rst presets the CMFB capacitors and holds the outputs at VCM; VALID 13
       cycles after pd_in falls.
     - ``wake`` at every corner (rows wake_time, wake_cmfb, wake_bias,
       wake_stretch). A first run found the co-simulated sequencer counting
       each clock edge twice (``doc/failures/wake-bridge-unknown.rst``).
   * - D8
     - medium
     - The core's DC point is singular, so a window from t = 0 holds a
       start-up that shifts the fitted tone by -0.4 to -1.7 dB.
     - ``mod`` brings the core up through the sequencer, rst and the CMFB
       preset, and fits the 256 cycles after VALID.
     - ``mod`` (rows bitstream_typ, bitstream): the tone fitted over the 256
       cycles after VALID is within 0.14 dB of the input at every corner.
       ``agree`` starts the model on the same cycle after reset with the same
       input phase and fits the same window: 0.038 dB from the transistors at tt
       (``signoff sim signoff/umarel.toml agree --corner tt``).
   * - D9
     - medium
     - A strobe at the rise of phi1 meets the charge sharing of C2 onto
       resonator 2's output, so the comparator offset acts ten times larger.
     - Strobe at the fall of phi2.
     - Swing rows at every corner; ``clockgen_tb`` prints strobe_delay_ns
       (0.2 to 0.7 ns after phi2 falls). The mismatch run at tt is not made yet.
   * - D10
     - medium
     - Phase margin measured in phi2 alone; in hold the feedback factor is about
       0.95 with C2 as load, leaving 47 to 53 degrees.
     - ``ota_ac`` measures both configurations and prints the worse as pm_deg.
     - ``ota_ac`` at every corner (row ota_phase_margin).
   * - D11
     - medium
     - The settling residual follows y(n-1) and so moves the notch by about
       r fs / 4 pi.
     - Notch budget carries the residual; the model carries it.
     - ``tests/test_loop.py`` moves the fitted notch by a forced residual
       (r = 5e-3 gave -0.78 kHz against -0.72 expected); the ``res`` bench fits
       the y(n-1) coefficient of the transistor resonator (see D13).
       ``tests/test_model.py`` forces a y(n-1) coefficient of +-0.01 in the
       model: -1461 and +1571 Hz against -+1448 Hz. The model bench takes the
       coefficient from its own impulse run of resonator 1 at each corner and
       sample.
   * - D12
     - medium
     - A 256-cycle whole-core run is about 600 devices and 140,000 steps, 10 to
       35 minutes a corner on one thread.
     - Budget of 10 minutes a corner for ``mod``; run times recorded.
     - See D17: 629 s of CPU at tt, just over the budget
       (``doc/failures/mod-run-time.rst``).
   * - D13
     - high
     - A fixed coupling of x CI from an OTA output to its own summing node
       (wiring, off switches) carries y(n-1) into the next transfer and moves
       the notch by x fs / 4 pi, 1.45 kHz for 23 fF. The notch row sees only
       bank values and the residual, so it would miss it.
     - The net fixed coupling is budgeted at 5 fF or less. The ``res`` bench
       fits the y(n-1) and y(n-2) coefficients of the transistor resonator
       from an impulse response, and the project's own row res_notch holds
       the resulting notch shift; the model takes both coefficients.
     - ``res`` at every corner (own row res_notch). The case held in the
       first circuit (+1.7 to +3.6 kHz), from the bank swap rather than from
       wiring (D14). Met since the release order was repaired: -128 to
       -203 Hz
       (``doc/failures/resonator-notch-shift.rst``).
   * - D14
     - high
     - At the fall of phi1 the output-side gates kicked the OTA outputs while
       the outgoing bank was still closed, and its summing switch froze that
       charge for the next bank, a y(n-1) term of -0.012 to -0.025 (notch +1.7
       to +3.6 kHz). The bank's output gate also opened before its summing
       switch.
     - Each bank's summing switch has its own select (pas, pbs) that falls
       after p1e and 2.3 to 3.0 ns ahead of p1; the output gate opens at the
       bank select's fall. Resonator 2's top plate on resonator 1 is released
       by p1t, after the summing selects.
     - ``res`` on the drawn and extracted resonator 1: -166 Hz tt (alpha 0.0011, beta -1.0003), -83 Hz ss_cold (0.0006, -0.9993), -148 Hz ff_hot (0.0010, -0.9979)
       (``signoff sim signoff/umarel.toml res --corner X --samples 0``), and
       -173 to -164 Hz over the three mismatch samples of row res_notch in
       the sign-off run. ``clockgen_tb`` holds the order (rows
       clock_sum_lead, clock_sum_lag, clock_tap_lag). Closed.
   * - D15
     - high
     - At ss_cold the input gate has about 0.1 V of overdrive at VCM, so its
       R_on follows the signal and the third harmonic, which folds into the
       band, reaches -47 dBc. The ``hd3`` bench cannot resolve -80 dBc.
     - Bootstrapped input sampling switch in both resonators; ``hd3`` with
       tight tolerances, the charge into a virtual ground and its floor shown
       by a linear-resistor copy; an own row at every corner.
     - Both resonators sample the input through the ``bootstrap`` cell (10
       MOSFETs and a 200 fF boot capacitor, off with its capacitor charged in
       power-down). ``hd3`` now integrates the charge into a 0 V virtual
       ground at reltol 1e-5 with a 0.5 ns step ceiling: -139.2 dBc tt,
       -136.4 ss_cold, -139.0 ff_hot (``signoff sim signoff/umarel.toml hd3
       --corner X``), floor -160.6 dBc with a 187 ohm resistor, and the old
       lvt gate -74.5 dBc at ss_cold in the same bench. Own row hd3_dbc at
       every corner. The boosted gate reaches about 2.7 V, which has not been
       checked against the kit's oxide ratings
       (``doc/failures/input-branch-hd3.rst``).
   * - D16
     - medium
     - Resonator 2's DAC sample sometimes carried v(n-1): the held decision
       came from a kit flip-flop on p1b that, under the whole-IP step control,
       also acted at the start of phi1. A copy of ``mod`` counted 4 such cycles
       at tt and 41 at ff_hot, and the states peaked at 1.5 and 2.1 times the
       scaled swing.
     - The decision is held by a latch open while p2e is high, so dac2
       changes early in phi2 and both edges give the same value. ``mod``
       prints dac1_errors, dac2_errors, bank_slips, decision_errors and the
       fitted taps of both resonators beside their design values.
     - ``mod`` at every corner in the CI run: every count zero (rows loop_dac1
       to loop_decisions), peaks 0.80 tt, 0.77 ss_cold, 0.78 ff_hot (rows
       swing_typ, swing); ``dac_tb`` row dac_hold
       (``doc/failures/dac2-wrong-edge.rst``). Closed.
   * - D17
     - medium
     - ``mod`` took about 45 minutes of CPU a corner, two thirds of its 944
       MOSFETs in logic, so a two-core CI would not finish.
     - One phase-gating block for both resonators, logic built from own
       two-device gates and latches, KLU in transient benches.
     - 610 MOSFETs; ``mod`` at tt took 629 s of CPU on the schematic and
       802 s with resonator 1's leaves extracted and their fingers merged
       (listed as mod_cpu, over the 10-minute budget). CI signs off with
       ``-j 2`` in about 43 minutes of a 44-minute CI run (``doc/failures/mod-run-time.rst``,
       ``doc/failures/extraction-run-time.rst``, ``doc/benchmarks.rst``).
