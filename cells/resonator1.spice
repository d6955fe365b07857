* Resonator 1: double-delay resonator y(n) = -y(n-2) + a1 u(n) + b1 v(n-1)
* Needs cells/sc_parts.spice and cells/capacitors.spice, which the including deck or core reads once.

* One side: out is this side's output, other the opposite output, sum the summing node
.subckt umarel_r1_half out other sum sig dac vcm vcmi p1 p1b p1e p2 p2b p2e pa pab pb pbb pas pbs
+ sa sab sea da dab dea sb sbb seb db dbb deb rst rstb vdd vss

* integrating banks A and B
XBA out cia_b cia_t sum pa pab pas vdd vss umarel_bank
XCA cia_t cia_b umarel_r1_ci
XBB out cib_b cib_t sum pb pbb pbs vdd vss umarel_bank
XCB cib_t cib_b umarel_r1_ci

* double-delay taps, cross-coupled so that each returns -2 y(n-2)
* Their 4.5 pF needs wide switches: 600 ohm in all at ss_cold keeps R_on C2 under
* a fifth of the OTA's closed-loop time constant.
XTA other c2a_b c2a_t sum vcm vcmi sa sab sea da dab dea vdd vss umarel_branch wn=20 wp=20 wns=12
XKA c2a_t c2a_b umarel_r1_c2
XTB other c2b_b c2b_t sum vcm vcmi sb sbb seb db dbb deb vdd vss umarel_branch wn=20 wp=20 wns=12
XKB c2b_t c2b_b umarel_r1_c2

* input and DAC feed-ins, undelayed
XIN sig in_b in_t sum vcm vcmi p1 p1b p1e p2 p2b p2e vdd vss umarel_branch
XCI in_t in_b umarel_r1_in
XDA dac da_b da_t sum vcm vcmi p1 p1b p1e p2 p2b p2e vdd vss umarel_branch
XCD da_t da_b umarel_r1_dac

* reset to the common modes
XRO out vcm rst rstb vdd vss umarel_tg
XRS sum vcmi rst vss umarel_ns

* MIM bottom plates at about 1.3 fF a unit, top plates 0.2 fF, and routing
Cpa cia_b vss 39f
Cpb cib_b vss 39f
Cqa c2a_b vss 78f
Cqb c2b_b vss 78f
Cpi in_b vss 20f
Cpd da_b vss 20f
Cts sum vss 30f
Cwo out vss 60f
.ends umarel_r1_half

.subckt resonator1 vdd vss inp inn dac1p dac1n dac2p dac2n outp outn ib vcm vcmi
+ p1 p1b p2 p2b p1e p2e pa pab pb pbb pas pbs
+ sa sab sea da dab dea sb sbb seb db dbb deb c1 c1b c2 c2b rst rstb pd
XOTA vdd vss sumn sump outp outn ib vcm c1 c1b c2 c2b pd ota
XHP outp outn sump inp dac1p vcm vcmi p1 p1b p1e p2 p2b p2e pa pab pb pbb pas pbs
+ sa sab sea da dab dea sb sbb seb db dbb deb rst rstb vdd vss umarel_r1_half
XHN outn outp sumn inn dac1n vcm vcmi p1 p1b p1e p2 p2b p2e pa pab pb pbb pas pbs
+ sa sab sea da dab dea sb sbb seb db dbb deb rst rstb vdd vss umarel_r1_half
.ends resonator1
