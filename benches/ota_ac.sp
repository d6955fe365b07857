UMAREL OTA open-loop gain, transconductance and loop margins with resonator 1 loads

.param vcmi=0.45

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {vcmi}
vpd pd 0 0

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

* OTA with its loop broken at both outputs (x: amplifier side, y: load side).
* vm and im set the injected voltage and current, ph the phase of the n side
* (180 differential, 0 common mode). The summing nodes and the CMFB node get
* their DC through 1 GH inductors from sources that copy what the switched
* capacitors hold, so the loops are open to DC only.
.subckt rig2 vdd vcm vcmi ib vm=0 im=0 ph=180
XA vdd 0 inp inn xp xn ib ctrl cmref 0 vdd ota_amp
XF vdd 0 yp yn vcm ctrl cmref 0 vdd vdd 0 0 vdd ota_cmfb
XLP yp inn vcm vcmi vdd load2
XLN yn inp vcm vcmi vdd load2
vxp mp xp dc 0 ac {vm}
vxn mn xn dc 0 ac {vm} {ph}
vyp mp yp 0
vyn mn yn 0
ixp 0 mp dc 0 ac {im}
ixn 0 mn dc 0 ac {im} {ph}
ectl ectl 0 vol='v(cmref)+(v(yp)+v(yn))/2-v(vcm)'
lctl ectl ctrl 1e9
esn esn 0 vol='v(vcmi)+v(yp)-v(vcm)'
esp esp 0 vol='v(vcmi)+v(yn)-v(vcm)'
lsn esn inn 1e9
lsp esp inp 1e9
.ends rig2

.subckt rig1 vdd vcm vcmi ib vm=0 im=0 ph=180
XA vdd 0 inp inn xp xn ib ctrl cmref 0 vdd ota_amp
XF vdd 0 yp yn vcm ctrl cmref vdd 0 0 vdd 0 vdd ota_cmfb
XLP yp inn vcm vcmi vdd load1
XLN yn inp vcm vcmi vdd load1
vxp mp xp dc 0 ac {vm}
vxn mn xn dc 0 ac {vm} {ph}
vyp mp yp 0
vyn mn yn 0
ixp 0 mp dc 0 ac {im}
ixn 0 mn dc 0 ac {im} {ph}
ectl ectl 0 vol='v(cmref)+(v(yp)+v(yn))/2-v(vcm)'
lctl ectl ctrl 1e9
esn esn 0 vol='v(vcmi)+v(yp)-v(vcm)'
esp esp 0 vol='v(vcmi)+v(yn)-v(vcm)'
lsn esn inn 1e9
lsp esp inp 1e9
.ends rig1

* bias, one block for every two OTAs
XB1 vdd 0 pd ib1 ib2 bias
XB2 vdd 0 pd ib3 ib4 bias
XB3 vdd 0 pd ib5 ib6 bias
XB4 vdd 0 pd ib7 ib8 bias
XB5 vdd 0 pd ib9 ib10 bias

* differential loop, transfer (phi2) and hold (phi1) loads, voltage and current injection
XD2V vdd vcm vcmi ib1 rig2 vm=1 im=0 ph=180
XD2I vdd vcm vcmi ib2 rig2 vm=0 im=1 ph=180
XD1V vdd vcm vcmi ib3 rig1 vm=1 im=0 ph=180
XD1I vdd vcm vcmi ib4 rig1 vm=0 im=1 ph=180

* common-mode loop through the CMFB
XC2V vdd vcm vcmi ib5 rig2 vm=1 im=0 ph=0
XC2I vdd vcm vcmi ib6 rig2 vm=0 im=1 ph=0
XC1V vdd vcm vcmi ib7 rig1 vm=1 im=0 ph=0
XC1I vdd vcm vcmi ib8 rig1 vm=0 im=1 ph=0

* open-loop gain with the transfer load: DC feedback through a 1e9 s low-pass
XGA vdd 0 gip gin gop gon ib9 gctl gref 0 vdd ota_amp
XGF vdd 0 gop gon vcm gctl gref 0 vdd vdd 0 0 vdd ota_cmfb
XGLP gop gsn vcm vcmi vdd load2
XGLN gon gsp vcm vcmi vdd load2
egctl egctl 0 vol='v(gref)+(v(gop)+v(gon))/2-v(vcm)'
lgctl egctl gctl 1e9
egfb gfb 0 gop gon 1
rgfb gfb gfbf 1e9
cgfb gfbf 0 1
vgac gac 0 dc 0 ac 1
egip gip 0 vol='v(vcmi)-v(gfbf)/2+v(gac)/2'
egin gin 0 vol='v(vcmi)+v(gfbf)/2-v(gac)/2'
rgsn gsn vcmi 1k
rgsp gsp vcmi 1k

* the same at the edge of the swing: DC input, so output, at +0.55 V differential
XWA vdd 0 wip win wop won ib11 wctl wref 0 vdd ota_amp
XWF vdd 0 wop won vcm wctl wref 0 vdd vdd 0 0 vdd ota_cmfb
XWLP wop wsn vcm vcmi vdd load2
XWLN won wsp vcm vcmi vdd load2
ewctl ewctl 0 vol='v(wref)+(v(wop)+v(won))/2-v(vcm)'
lwctl ewctl wctl 1e9
ewfb wfb 0 wop won 1
rwfb wfb wfbf 1e9
cwfb wfbf 0 1
vwac wac 0 dc 0.55 ac 1
ewip wip 0 vol='v(vcmi)-v(wfbf)/2+v(wac)/2'
ewin win 0 vol='v(vcmi)+v(wfbf)/2-v(wac)/2'
rwsn wsn vcmi 1k
rwsp wsp vcmi 1k

XB6 vdd 0 pd ib11 ib12 bias
vib12 vdd ib12 0

* transconductance into outputs held at VCM, the whole cell with its CMFB in preset
XM vdd 0 mip min mop mon ib10 vcm vdd 0 vdd 0 pd ota
vmop mop vcm 0
vmon mon vcm 0
vmac mac 0 dc 0 ac 1
emip mip 0 vol='v(vcmi)+v(mac)/2'
emin min 0 vol='v(vcmi)-v(mac)/2'

.control
save v(xd2v.xp) v(xd2v.xn) v(xd2v.yp) v(xd2v.yn) v(xd1v.xp) v(xd1v.xn) v(xd1v.yp) v(xd1v.yn) v(xc2v.xp) v(xc2v.xn) v(xc2v.yp) v(xc2v.yn) v(xc1v.xp) v(xc1v.xn) v(xc1v.yp) v(xc1v.yn)
save v.xd2i.vxp#branch v.xd2i.vxn#branch v.xd2i.vyp#branch v.xd2i.vyn#branch v.xd1i.vxp#branch v.xd1i.vxn#branch v.xd1i.vyp#branch v.xd1i.vyn#branch v.xc2i.vxp#branch v.xc2i.vxn#branch v.xc2i.vyp#branch v.xc2i.vyn#branch v.xc1i.vxp#branch v.xc1i.vxn#branch v.xc1i.vyp#branch v.xc1i.vyn#branch
save v(gop) v(gon) v(wop) v(won) vmop#branch vmon#branch v(vdd) v(xga.tail)
op
let headroom = v(vdd) - v(xga.tail)
echo "tail_headroom_v = $&headroom"

* input offset, from the DC servo of the open-loop gain rig
let offset = (v(gop) - v(gon)) * 1000
echo "offset_mv = $&offset"
ac dec 40 10 1g

* loop gains from the two injections, T = (Tv Ti - 1) / (Tv + Ti + 2)
let d2tv = -(v(xd2v.xp)-v(xd2v.xn))/(v(xd2v.yp)-v(xd2v.yn))
let d2ti = (i(v.xd2i.vxp)-i(v.xd2i.vxn))/(i(v.xd2i.vyp)-i(v.xd2i.vyn))
let t2 = (d2tv*d2ti-1)/(d2tv+d2ti+2)
let d1tv = -(v(xd1v.xp)-v(xd1v.xn))/(v(xd1v.yp)-v(xd1v.yn))
let d1ti = (i(v.xd1i.vxp)-i(v.xd1i.vxn))/(i(v.xd1i.vyp)-i(v.xd1i.vyn))
let t1 = (d1tv*d1ti-1)/(d1tv+d1ti+2)
let c2tv = -(v(xc2v.xp)+v(xc2v.xn))/(v(xc2v.yp)+v(xc2v.yn))
let c2ti = (i(v.xc2i.vxp)+i(v.xc2i.vxn))/(i(v.xc2i.vyp)+i(v.xc2i.vyn))
let tc2 = (c2tv*c2ti-1)/(c2tv+c2ti+2)
let c1tv = -(v(xc1v.xp)+v(xc1v.xn))/(v(xc1v.yp)+v(xc1v.yn))
let c1ti = (i(v.xc1i.vxp)+i(v.xc1i.vxn))/(i(v.xc1i.vyp)+i(v.xc1i.vyn))
let tc1 = (c1tv*c1ti-1)/(c1tv+c1ti+2)
let gain = v(gop)-v(gon)
let gmv = (i(vmop)-i(vmon))

* crossovers and margins
let ph2 = cph(t2)
let ph1 = cph(t1)
let phc2 = cph(tc2)
let phc1 = cph(tc1)
let gmag = mag(gmv)
meas ac f2 when vdb(t2)=0 fall=1
meas ac p2 find ph2 at=$&f2
meas ac f1 when vdb(t1)=0 fall=1
meas ac p1 find ph1 at=$&f1
meas ac fc2 when vdb(tc2)=0 fall=1
meas ac pc2 find phc2 at=$&fc2
meas ac fc1 when vdb(tc1)=0 fall=1
meas ac pc1 find phc1 at=$&fc1
meas ac g0 find vdb(gain) at=10
meas ac gm0 find gmag at=1e3
let greal = real(gain)
meas ac gre find greal at=10
let wgain = v(wop)-v(won)
meas ac gw find vdb(wgain) at=10

* figures
let pm2 = 180 + p2*180/pi
let pm1 = 180 + p1*180/pi
let pmc2 = 180 + pc2*180/pi
let pmc1 = 180 + pc1*180/pi
let pm = min(pm1, pm2)
let pmc = min(pmc1, pmc2)
let gmms = gm0*1e3
let f2m = f2/1e6
let f1m = f1/1e6
let fc2m = fc2/1e6
let fc1m = fc1/1e6
echo "gain_db = $&g0"
echo "pm_deg = $&pm"
echo "pm_phi1_deg = $&pm1"
echo "pm_phi2_deg = $&pm2"
echo "cm_pm_deg = $&pmc"
echo "cm_pm_phi1_deg = $&pmc1"
echo "cm_pm_phi2_deg = $&pmc2"
echo "gm_ms = $&gmms"
let polarity = gre/abs(gre)
echo "polarity = $&polarity"
let gdrop = g0 - gw
echo "gain_at_swing_db = $&gw"
echo "swing_gain_drop_db = $&gdrop"
echo "fu_phi1_mhz = $&f1m"
echo "fu_phi2_mhz = $&f2m"
echo "fu_cm_phi1_mhz = $&fc1m"
echo "fu_cm_phi2_mhz = $&fc2m"

* input-referred noise at f0, open loop with the transfer load
save inoise_spectrum onoise_spectrum
noise v(gop,gon) vgac lin 1 455k 455k
let nd = inoise_spectrum * 1e9
let nb = inoise_spectrum * sqrt(10k) * 1e6
echo "noise_nv_rthz = $&nd"
echo "noise_10khz_uv = $&nb"
.endc
.end
