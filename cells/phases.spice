* Bank-gated switch phases and CMFB phases shared by both resonators

* gates
.subckt phases_inv a y vdd vss wn=0.65 wp=1
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phases_inv

.subckt phases_nand2 a b y vdd vss wn=1 wp=1
XNA y a m vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB m b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA y a vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB y b vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phases_nand2

.subckt phases_nor2 a b y vdd vss wn=0.65 wp=2
XNA y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA m a vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB y b m vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phases_nor2

.subckt phases vdd vss p1 p1eb p2 p2eb pa pab pb pbb rst
+ sa sab sea da dab dea sb sbb seb db dbb deb c1 c1b c2 c2b rstb

* Sample and dump gates of the C2 taps and of resonator 2's alternating input pair.
* Each drives about 100 um of lvt gate at L = 0.35 um in the two resonators, some 330 fF.
XSAB p1 pa sab vdd vss phases_nand2 wn=4 wp=4
XSA sab sa vdd vss phases_inv wn=3 wp=6
XSBB p1 pb sbb vdd vss phases_nand2 wn=4 wp=4
XSB sbb sb vdd vss phases_inv wn=3 wp=6
XDAB p2 pa dab vdd vss phases_nand2 wn=4 wp=4
XDA dab da vdd vss phases_inv wn=3 wp=6
XDBB p2 pb dbb vdd vss phases_nand2 wn=4 wp=4
XDB dbb db vdd vss phases_inv wn=3 wp=6

* early top-plate releases, NMOS only, 56 um of gate at L = 0.15 um
XSEA p1eb pab sea vdd vss phases_nor2 wn=1 wp=4
XSEB p1eb pbb seb vdd vss phases_nor2 wn=1 wp=4
XDEA p2eb pab dea vdd vss phases_nor2 wn=1 wp=4
XDEB p2eb pbb deb vdd vss phases_nor2 wn=1 wp=4

* CMFB phases, both on in reset so that the CMFB presets
XC1B p1 rst c1b vdd vss phases_nor2
XC1 c1b c1 vdd vss phases_inv
XC2B p2 rst c2b vdd vss phases_nor2
XC2 c2b c2 vdd vss phases_inv
XRB rst rstb vdd vss phases_inv wn=1 wp=2

* wire loads across both resonators
Cwsa sa vss 40f
Cwsab sab vss 40f
Cwsb sb vss 40f
Cwsbb sbb vss 40f
Cwda da vss 40f
Cwdab dab vss 40f
Cwdb db vss 40f
Cwdbb dbb vss 40f
Cwsea sea vss 30f
Cwseb seb vss 30f
Cwdea dea vss 30f
Cwdeb deb vss 30f
Cwc1 c1 vss 20f
Cwc1b c1b vss 20f
Cwc2 c2 vss 20f
Cwc2b c2b vss 20f
Cwrstb rstb vss 30f
.ends phases
