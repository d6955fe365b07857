* Two-phase non-overlapping clock with early phases, bank selects, summing selects and comparator strobe

* gates
.subckt clockgen_inv a y vdd vss wn=0.65 wp=1
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_inv

.subckt clockgen_drv a y vdd vss wn=2 wp=4
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=2 ad={wn*0.145} as={wn*0.29} pd={wn+0.58} ps={2*wn+1.16}
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} nf=2 ad={wp*0.145} as={wp*0.29} pd={wp+0.58} ps={2*wp+1.16}
.ends clockgen_drv

.subckt clockgen_nor2 a b y vdd vss wn=0.65 wp=2
XNA y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA m a vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB y b m vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_nor2

.subckt clockgen_nor3 a b c y vdd vss wn=0.65 wp=2
XNA y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC y c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA m a vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB n b m vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC y c n vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_nor3

.subckt clockgen_tg a b on onb vdd vss w=0.42
XN a on b vss sky130_fd_pr__nfet_01v8 L=0.15 W={w} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
XP a onb b vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={w} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends clockgen_tg

.subckt clockgen vdd vss clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab pb pbb pas pbs p1t strobe

* clock input
XCI clk clkn vdd vss clockgen_inv wn=1 wp=2
XCB clkn ck vdd vss clockgen_inv

* phase 1 gate, held off by phase 2 and by pd
XG1 ck f2 pd x1 vdd vss clockgen_nor3
XG1I x1 x1n vdd vss clockgen_inv wn=1 wp=2

* The early delay is a poly-resistor and MIM section because gate delays spread about
* 2.8 times between ss_cold and ff_hot and cannot hold a 2 to 5 ns window. The receiver
* is an lvt inverter, since standard devices switch late on a slow ramp at ss_cold. It
* is small so that it adds little to the 100 fF. About 36 k with it puts p1e 2.8 to
* 4.3 ns ahead of p1 from ff_hot to ss_cold.
XR1 x1n e1 vss sky130_fd_pr__res_high_po w=0.35 l=36
XC1 e1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XM1 x1d e1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 x1d e1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p1 follows the delayed edge. p1e is x1 and delayed x1 and waits for p1b to fall,
* so it leaves early and never rises ahead of p1.
XU1 x1d u1 vdd vss clockgen_inv
XV1 u1 x1n p1b v1 vdd vss clockgen_nor3
XV1I v1 v1n vdd vss clockgen_inv

* phase 2 gate, held off by phase 1 and until a summing select is up
XG2 clkn p1 nready x2 vdd vss clockgen_nor3
XG2I x2 x2n vdd vss clockgen_inv wn=1 wp=2

* early delay of phase 2, as for phase 1
XR2 x2n e2 vss sky130_fd_pr__res_high_po w=0.35 l=36
XC2 e2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XM3 x2d e2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 x2d e2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p2 and p2e
XU2 x2d u2 vdd vss clockgen_inv
XV2 u2 x2n p2b v2 vdd vss clockgen_nor3
XV2I v2 v2n vdd vss clockgen_inv

* Phase 1 waits about 1.2 ns more for p2 through an RC, which keeps the 3 ns gap at
* ff_hot. It spreads with the poly and MIM, not with the gates.
XRF p2 f2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XCF f2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Next bank. The latch is open while p1e is high and takes the inverse of the bank,
* and pd clears it to B.
XT1 bka nm p1e p1eb vdd vss clockgen_tg
XN1 nm pd nxa vdd vss clockgen_nor2 wp=1
XN1I nxa nxb vdd vss clockgen_inv wn=1 wp=2
XT2 nxb nm p1eb p1e vdd vss clockgen_tg

* The three latches carry MIM units on gate-driven nodes of their loops. With a few fF
* alone, a transient step of some 0.4 ns at trtol 3 let ngspice's trapezoidal solution
* flip the next-bank and bank latches together, and the bank stuck at B. The nodes
* behind the transmission gates stay small, so that no latch is upset by charge sharing.
XH1 nxa vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XH2 nxb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Early parity. Its latch opens when p1e falls and closes when x1 rises, well before
* the next-bank latch opens at p1e's rise, so the two are never open together.
XE0 p1e x1 en vdd vss clockgen_nor2 wp=1
XE0I en enb vdd vss clockgen_inv
XT3 nxb epb en enb vdd vss clockgen_tg w=1
XE1 epb epa vdd vss clockgen_inv wn=1 wp=2
XE2 epa epk vdd vss clockgen_inv
XT4 epk epb enb en vdd vss clockgen_tg
XH3 epa vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* bank, open while p1 is low
XT5 nxb bkn p1b p1 vdd vss clockgen_tg
XB1 bkn bka vdd vss clockgen_inv wn=1 wp=2
XB2 bka bkb vdd vss clockgen_inv
XT6 bkb bkn p1 p1b vdd vss clockgen_tg
XH4 bka vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Bank selects, break before make. Each waits for the other output to fall below
* the NMOS threshold of its gate.
XGA bkb pb ga vdd vss clockgen_nor2 wn=2 wp=0.65
XGB bka pa pd gb vdd vss clockgen_nor3 wn=2 wp=0.65
XGAI ga gan vdd vss clockgen_inv
XGBI gb gbn vdd vss clockgen_inv

* Summing selects. The outgoing bank's falls with the early parity, inside its last
* phi1, and the incoming bank's rises with its bank select. Series PMOS of 4 um give
* edges near 1 ns into the four 8 um summing switches at ss_cold.
XSA gan epb pas vdd vss clockgen_nor2 wn=1 wp=4
XSB gbn epa pbs vdd vss clockgen_nor2 wn=1 wp=4
XRDY pas pbs nready vdd vss clockgen_nor2

* Top-plate release of resonator 2's tap on resonator 1. It falls after the summing
* selects, so that its kick reaches resonator 1's output only once the bank is open.
* At p1e the kick would be frozen into resonator 1's summing node as a y(n-1) term,
* about 150 Hz of notch shift at ss_cold.
XTAP p1b nready p1t vdd vss clockgen_nor2 wn=1 wp=2

* output drivers, 10-90 % edges of at most 1.8 ns into 250 fF at ss_cold and 1.1 ns at tt
XD1 u1 p1 vdd vss clockgen_drv
XD1B x1d p1b vdd vss clockgen_drv
XD1E v1n p1e vdd vss clockgen_drv
XD1EB v1 p1eb vdd vss clockgen_drv
XD2 u2 p2 vdd vss clockgen_drv
XD2B x2d p2b vdd vss clockgen_drv
XD2E v2n p2e vdd vss clockgen_drv
XD2EB v2 p2eb vdd vss clockgen_drv
XDA gan pa vdd vss clockgen_drv
XDAB ga pab vdd vss clockgen_drv
XDB gbn pb vdd vss clockgen_drv
XDBB gb pbb vdd vss clockgen_drv

* The strobe rises with x1 at the end of p2, while resonator 2 is still in feedback,
* and is held by p1t until the outgoing bank's summing select has fallen. The
* comparator's reset kicks resonator 2's outputs, and while that bank is closed the kick
* is frozen on its summing node as a y(n-1) term (-630 Hz at tt when the strobe was x1).
XSN x1 p1t strobeb vdd vss clockgen_nor2 wp=1
XDS strobeb strobe vdd vss clockgen_inv wn=1 wp=2

* wire loads
Cwclkn clkn vss 4f
Cwck ck vss 3f
Cwx1 x1 vss 3f
Cwx2 x2 vss 3f
Cwx1n x1n vss 4f
Cwx2n x2n vss 3f
Cwx1d x1d vss 3f
Cwx2d x2d vss 3f
Cwu1 u1 vss 2f
Cwu2 u2 vss 2f
Cwv1 v1 vss 3f
Cwv2 v2 vss 3f
Cwv1n v1n vss 2f
Cwv2n v2n vss 2f
Cwnx nxb vss 3f
Cwen en vss 2f
Cwenb enb vss 2f
Cwbka bka vss 3f
Cwbkb bkb vss 3f
Cwga ga vss 3f
Cwgb gb vss 3f
Cwnr nready vss 2f
Cwsb strobeb vss 2f
.ends clockgen
