Resonator 2's DAC sample took the newer decision
================================================

The whole-IP run showed resonator 2 leaving its difference equation in a few
cycles, each time as if its DAC term had the wrong sign. A copy of the ``mod``
bench with the DAC lines, the held decision and the bank selects saved
(``signoff sim`` at tt and ff_hot, before the repair) counted the cycles whose
dac2 level at the release of the DAC sample was not the decision two strobes
back: 4 of 256 at tt and 41 at ff_hot. Every bank select alternated and every
decision followed the sign of resonator 2.

Cause: the held decision came from a kit flip-flop clocked on p1b, so dac2 was
meant to change at the end of phi1, right where resonator 2's DAC capacitors
finish their sample. Under the whole-IP step control the flip-flop also acted on
the falling edge of p1b, at the start of phi1, where q already holds the newest
decision. The saved waveforms show the held decision changing about 1 ns before
p1 rises in those cycles. The DAC sample then carried v(n-1) in place of v(n-2).

Fix: the decision is now held by a latch that is open while p2e is high. q only
changes after the strobe, which follows the fall of p2, so it is steady for the
whole time the latch is open and either edge of p2e gives the same value. dac2
now changes 6 to 14 ns into phi2, far from any sample. The DAC testbench prints
dac2_sample_errors (row dac_hold) and the ``mod`` bench prints dac1_errors,
dac2_errors, bank_slips and decision_errors (rows loop_dac1 to loop_decisions).
All were zero at tt, ss_cold and ff_hot after the repair, and the peak state fell
from 1.50 to 0.78 of the scaled swing at tt.
