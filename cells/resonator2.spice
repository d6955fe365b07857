* Resonator 2: y(n) = -y(n-2) + c y1(n-1) + a2 u(n-1) + b2 v(n-2)
* Needs cells/sc_parts.spice and cells/capacitors.spice, which the including deck or core reads once.

* One side: out is this side's output, other the opposite output, sum the summing node
.subckt umarel_r2_half out other sum sig first dac vcm vcmi p1 p1b p1e p2 p2b p2e p1t pa pab pb pbb pas pbs
+ sa sab sea da dab dea sb sbb seb db dbb deb rst rstb pd vdd vss

* integrating banks A and B
XBA out cia_b cia_t sum pa pab pas vdd vss umarel_bank
XCA cia_t cia_b umarel_r2_ci
XBB out cib_b cib_t sum pb pbb pbs vdd vss umarel_bank
XCB cib_t cib_b umarel_r2_ci

* double-delay taps, cross-coupled so that each returns -2 y(n-2)
* Their 4.5 pF needs wide switches: 600 ohm in all at ss_cold keeps R_on C2 under
* a fifth of the OTA's closed-loop time constant.
XTA other c2a_b c2a_t sum vcm vcmi sa sab sea da dab dea vdd vss umarel_branch wn=20 wp=20 wns=12
XKA c2a_t c2a_b umarel_r2_c2
XTB other c2b_b c2b_t sum vcm vcmi sb sbb seb db dbb deb vdd vss umarel_branch wn=20 wp=20 wns=12
XKB c2b_t c2b_b umarel_r2_c2

* Resonator 1 into 2, sampled while resonator 1 holds y1(n-1). The top plate is
* released by p1t, after resonator 1's bank has left its summing node.
XR1 first r1_b r1_t sum vcm vcmi p1 p1b p1t p2 p2b p2e vdd vss umarel_branch
XC1 r1_t r1_b umarel_r2_r1

* input with one cycle of delay: a pair that alternates with the banks
* The sampling switch is bootstrapped because the input carries the in-band signal,
* whose third harmonic folds onto f0. The other switches are those of umarel_branch.
XIA vdd vss pd sig ina_b sa sab bootstrap
XIA2 ina_t vcmi sea vss umarel_ns w=4
XIA3 ina_b vcm da dab vdd vss umarel_tg wn=8 wp=8
XIA4 ina_t sum dea vss umarel_ns w=4
CIAb ina_b vss 4f
CIAt ina_t vss 3f
XJA ina_t ina_b umarel_r2_in
XIB vdd vss pd sig inb_b sb sbb bootstrap
XIB2 inb_t vcmi seb vss umarel_ns w=4
XIB3 inb_b vcm db dbb vdd vss umarel_tg wn=8 wp=8
XIB4 inb_t sum deb vss umarel_ns w=4
CIBb inb_b vss 4f
CIBt inb_t vss 3f
XJB inb_t inb_b umarel_r2_in

* DAC feed-in from DOUT held one more cycle
XDA dac da_b da_t sum vcm vcmi p1 p1b p1e p2 p2b p2e vdd vss umarel_branch
XCD da_t da_b umarel_r2_dac

* reset to the common modes
XRO out vcm rst rstb vdd vss umarel_tg
XRS sum vcmi rst vss umarel_ns

* MIM bottom plates at about 1.3 fF a unit, top plates 0.2 fF, and routing
Cpa cia_b vss 39f
Cpb cib_b vss 39f
Cqa c2a_b vss 78f
Cqb c2b_b vss 78f
Cp1 r1_b vss 13f
Cpi ina_b vss 13f
Cpj inb_b vss 13f
Cpd da_b vss 13f
Cts sum vss 30f
Cwo out vss 60f
.ends umarel_r2_half

.subckt resonator2 vdd vss inp inn in1p in1n dac1p dac1n dac2p dac2n outp outn ib vcm vcmi
+ p1 p1b p2 p2b p1e p2e p1t pa pab pb pbb pas pbs
+ sa sab sea da dab dea sb sbb seb db dbb deb c1 c1b c2 c2b rst rstb pd
XOTA vdd vss sumn sump outp outn ib vcm c1 c1b c2 c2b pd ota
XHP outp outn sump inp in1p dac2p vcm vcmi p1 p1b p1e p2 p2b p2e p1t pa pab pb pbb pas pbs
+ sa sab sea da dab dea sb sbb seb db dbb deb rst rstb pd vdd vss umarel_r2_half
XHN outn outp sumn inn in1n dac2n vcm vcmi p1 p1b p1e p2 p2b p2e p1t pa pab pb pbb pas pbs
+ sa sab sea da dab dea sb sbb seb db dbb deb rst rstb pd vdd vss umarel_r2_half
.ends resonator2
