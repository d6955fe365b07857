* 1-bit reference DAC for both resonators, dac2 one cycle behind dac1
.subckt dac vdd vss q qb p1 p1b pd vrefp vrefn dac1p dac1n dac2p dac2n

xpdinv pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1

* decision of the previous cycle, taken at the end of phi1
xhold p1b q pdb vss vss vdd vdd qd qdn sky130_fd_sc_hd__dfrbp_1

* Each select pair is a NOR latch fed back from the nmos gate of the other side through
* a delay cell, so one set of switches is fully off before the other starts to turn on.
* Both pairs are off in pd.
xgs1 qb t1f pd vss vss vdd vdd gs1 sky130_fd_sc_hd__nor3_1
xgt1 q s1f pd vss vss vdd vdd gt1 sky130_fd_sc_hd__nor3_1
xgs2 qdn t2f pd vss vss vdd vdd gs2 sky130_fd_sc_hd__nor3_1
xgt2 qd s2f pd vss vss vdd vdd gt2 sky130_fd_sc_hd__nor3_1

* gate drivers, sn and tn to the pmos gates, s and t to the nmos gates
xs1n gs1 vss vss vdd vdd s1n sky130_fd_sc_hd__inv_2
xs1 s1n vss vss vdd vdd s1 sky130_fd_sc_hd__inv_2
xt1n gt1 vss vss vdd vdd t1n sky130_fd_sc_hd__inv_2
xt1 t1n vss vss vdd vdd t1 sky130_fd_sc_hd__inv_2
xs2n gs2 vss vss vdd vdd s2n sky130_fd_sc_hd__inv_2
xs2 s2n vss vss vdd vdd s2 sky130_fd_sc_hd__inv_2
xt2n gt2 vss vss vdd vdd t2n sky130_fd_sc_hd__inv_2
xt2 t2n vss vss vdd vdd t2 sky130_fd_sc_hd__inv_2

* break-before-make feedback
xs1f s1 vss vss vdd vdd s1f sky130_fd_sc_hd__clkdlybuf4s50_1
xt1f t1 vss vss vdd vdd t1f sky130_fd_sc_hd__clkdlybuf4s50_1
xs2f s2 vss vss vdd vdd s2f sky130_fd_sc_hd__clkdlybuf4s50_1
xt2f t2 vss vss vdd vdd t2f sky130_fd_sc_hd__clkdlybuf4s50_1

* Reference switches are lvt transmission gates because standard devices leave a dead
* band at VCM +- 0.3 V at ss_cold. The nmos carries vrefn and the pmos vrefp. The pmos is
* three times wider, so both levels see about 600 ohm at tt and at most 800 ohm at ss_cold.

* dac1, vrefp on dac1p when q is high
XM1 vrefp s1 dac1p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 vrefp s1n dac1p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3 vrefn s1 dac1n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 vrefn s1n dac1n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5 vrefn t1 dac1p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 vrefn t1n dac1p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM7 vrefp t1 dac1n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 vrefp t1n dac1n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* dac2, vrefp on dac2p when the held decision is high
XM9 vrefp s2 dac2p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 vrefp s2n dac2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM11 vrefn s2 dac2n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 vrefn s2n dac2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM13 vrefn t2 dac2p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14 vrefn t2n dac2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM15 vrefp t2 dac2n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM16 vrefp t2n dac2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wire loads, the outputs run to both sides of a resonator
Cwd1p dac1p vss 10f
Cwd1n dac1n vss 10f
Cwd2p dac2p vss 10f
Cwd2n dac2n vss 10f
Cws1 s1 vss 3f
Cws1n s1n vss 3f
Cwt1 t1 vss 3f
Cwt1n t1n vss 3f
Cws2 s2 vss 3f
Cws2n s2n vss 3f
Cwt2 t2 vss 3f
Cwt2n t2n vss 3f
Cwqd qd vss 2f
Cwqdn qdn vss 2f
.ends dac
