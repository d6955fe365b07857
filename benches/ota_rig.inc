* Resonator 1 loads and loop-breaking rigs for the OTA benches

* switches as the resonator builds them, held on
.subckt tg a b vdd wn=20 wp=20
XN a vdd b 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP a 0 b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tg
.subckt ns a b vdd w=12
XN a vdd b 0 sky130_fd_pr__nfet_01v8 L=0.15 W={w} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends ns

* capacitor of len/6 units, bottom plate through a gate to a, top plate through an NMOS to b
.subckt swcap a b vdd len=6 wn=20 wp=20 wv=12
XS1 a cb vdd tg wn={wn} wp={wp}
XS2 ct b vdd ns w={wv}
XC ct cb sky130_fd_pr__cap_mim_m3_1 w=6 l={len}
Cb cb 0 {1.3e-15*len/6}
.ends swcap

* Loads of one side in the transfer phase: CI from out to the opposite summing node,
* C2 tap, input and DAC feed-ins from VCM into the summing node.
.subckt load2 out sum vcm vcmi vdd wn=20 wp=20 wv=12
XCI out sum vdd swcap len=180 wn={wn} wp={wp} wv={wv}
XC2 vcm sum vdd swcap len=360 wn={wn} wp={wp} wv={wv}
XCF vcm sum vdd swcap len=91 wn={wn} wp={wp} wv={wv}
XCD vcm sum vdd swcap len=91 wn={wn} wp={wp} wv={wv}
Cout out 0 0.2p
Csum sum 0 0.2p
.ends load2

* Loads of one side in the hold phase: CI, the C2 tap of this resonator and the
* feed-in of resonator 2 sampling out onto VCMI
.subckt load1 out sum vcm vcmi vdd wn=20 wp=20 wv=12
XCI out sum vdd swcap len=180 wn={wn} wp={wp} wv={wv}
XC2 out vcmi vdd swcap len=360 wn={wn} wp={wp} wv={wv}
XCN out vcmi vdd swcap len=62 wn={wn} wp={wp} wv={wv}
Cout out 0 0.2p
Csum sum 0 0.2p
.ends load1

* The whole OTA with its differential loop broken at both outputs (x: OTA side,
* y: load side); vm and im set the injected voltage and current. Its CMFB stays
* closed inside the cell, held in phi2 (dloop2) or phi1 (dloop1). The summing nodes
* and the CMFB node xo.ctrl get their DC through 1 GH inductors from sources that
* copy what the switched capacitors hold, so the loops are open to DC only.
.subckt dloop2 vdd vcm vcmi ib vm=0 im=0
XO vdd 0 inp inn xp xn ib vcm 0 vdd vdd 0 0 ota
XLP yp inn vcm vcmi vdd load2
XLN yn inp vcm vcmi vdd load2
vxp mp xp dc 0 ac {vm}
vxn mn xn dc 0 ac {vm} 180
vyp mp yp 0
vyn mn yn 0
ixp 0 mp dc 0 ac {im}
ixn 0 mn dc 0 ac {im} 180
ectl ectl 0 vol='v(xo.cmref)+(v(yp)+v(yn))/2-v(vcm)'
lctl ectl xo.ctrl 1e9
esn esn 0 vol='v(vcmi)+v(yp)-v(vcm)'
esp esp 0 vol='v(vcmi)+v(yn)-v(vcm)'
lsn esn inn 1e9
lsp esp inp 1e9
.ends dloop2

.subckt dloop1 vdd vcm vcmi ib vm=0 im=0
XO vdd 0 inp inn xp xn ib vcm vdd 0 0 vdd 0 ota
XLP yp inn vcm vcmi vdd load1
XLN yn inp vcm vcmi vdd load1
vxp mp xp dc 0 ac {vm}
vxn mn xn dc 0 ac {vm} 180
vyp mp yp 0
vyn mn yn 0
ixp 0 mp dc 0 ac {im}
ixn 0 mn dc 0 ac {im} 180
ectl ectl 0 vol='v(xo.cmref)+(v(yp)+v(yn))/2-v(vcm)'
lctl ectl xo.ctrl 1e9
esn esn 0 vol='v(vcmi)+v(yp)-v(vcm)'
esp esp 0 vol='v(vcmi)+v(yn)-v(vcm)'
lsn esn inn 1e9
lsp esp inp 1e9
.ends dloop1

* Open-loop gain with the transfer load. DC feedback through a 1e9 s low-pass holds
* the differential output at vdc, so the rig also reads the gain at the edge of the swing
.subckt gainrig vdd vcm vcmi ib op on vdc=0
XO vdd 0 ip in op on ib vcm 0 vdd vdd 0 0 ota
XLP op sn vcm vcmi vdd load2
XLN on sp vcm vcmi vdd load2
ectl ectl 0 vol='v(xo.cmref)+(v(op)+v(on))/2-v(vcm)'
lctl ectl xo.ctrl 1e9
efb fb 0 op on 1
rfb fb fbf 1e9
cfb fbf 0 1
vac ac 0 dc {vdc} ac 1
eip ip 0 vol='v(vcmi)-v(fbf)/2+v(ac)/2'
ein in 0 vol='v(vcmi)+v(fbf)/2-v(ac)/2'
rsn sn vcmi 1k
rsp sp vcmi 1k
.ends gainrig
