UMAREL OTA open-loop gain, transconductance and loop margins on resonator 1's drawn array
.include ota_rig.inc

.param vcmi=0.45

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {vcmi}
vpd pd 0 0

* The common-mode loop closes inside the cell through its sense capacitors, so it
* is broken here on the amplifier and the CMFB as separate subcircuits (x: amplifier
* side, y: load side). vm and im set the injected voltage and current.
.subckt cmloop2 vdd vcm vcmi ib vm=0 im=0
XA vdd 0 inp inn xp xn ib ctrl cmref 0 vdd ota_amp
XF vdd 0 yp yn vcm ctrl cmref 0 vdd vdd 0 0 vdd ota_cmfb
XL yp yn inn inp vdd vcm vcmi 0 vdd vdd 0 r1load
vxp mp xp dc 0 ac {vm}
vxn mn xn dc 0 ac {vm}
vyp mp yp 0
vyn mn yn 0
ixp 0 mp dc 0 ac {im}
ixn 0 mn dc 0 ac {im}
ectl ectl 0 vol='v(cmref)+(v(yp)+v(yn))/2-v(vcm)'
lctl ectl ctrl 1e9
esn esn 0 vol='v(vcmi)+v(yp)-v(vcm)'
esp esp 0 vol='v(vcmi)+v(yn)-v(vcm)'
lsn esn inn 1e9
lsp esp inp 1e9
.ends cmloop2

.subckt cmloop1 vdd vcm vcmi ib vm=0 im=0
XA vdd 0 inp inn xp xn ib ctrl cmref 0 vdd ota_amp
XF vdd 0 yp yn vcm ctrl cmref vdd 0 0 vdd 0 vdd ota_cmfb
XL yp yn inn inp vdd vcm vcmi vdd 0 0 vdd r1load
vxp mp xp dc 0 ac {vm}
vxn mn xn dc 0 ac {vm}
vyp mp yp 0
vyn mn yn 0
ixp 0 mp dc 0 ac {im}
ixn 0 mn dc 0 ac {im}
ectl ectl 0 vol='v(cmref)+(v(yp)+v(yn))/2-v(vcm)'
lctl ectl ctrl 1e9
esn esn 0 vol='v(vcmi)+v(yp)-v(vcm)'
esp esp 0 vol='v(vcmi)+v(yn)-v(vcm)'
lsn esn inn 1e9
lsp esp inp 1e9
.ends cmloop1

* bias, one block for every two OTAs
XB1 vdd 0 pd ib1 ib2 bias
XB2 vdd 0 pd ib3 ib4 bias
XB3 vdd 0 pd ib5 ib6 bias
XB4 vdd 0 pd ib7 ib8 bias
XB5 vdd 0 pd ib9 ib10 bias
XB6 vdd 0 pd ib11 ib12 bias
vib12 vdd ib12 0

* differential loop of the whole cell, transfer (phi2) and hold (phi1) loads
XD2V vdd vcm vcmi ib1 dloop2 vm=1 im=0
XD2I vdd vcm vcmi ib2 dloop2 vm=0 im=1
XD1V vdd vcm vcmi ib3 dloop1 vm=1 im=0
XD1I vdd vcm vcmi ib4 dloop1 vm=0 im=1

* common-mode loop through the CMFB
XC2V vdd vcm vcmi ib5 cmloop2 vm=1 im=0
XC2I vdd vcm vcmi ib6 cmloop2 vm=0 im=1
XC1V vdd vcm vcmi ib7 cmloop1 vm=1 im=0
XC1I vdd vcm vcmi ib8 cmloop1 vm=0 im=1

* open-loop gain at rest and at +0.55 V differential, the edge of the swing
XG vdd vcm vcmi ib9 gop gon gainrig vdc=0
XW vdd vcm vcmi ib11 wop won gainrig vdc=0.55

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
save v(gop) v(gon) v(wop) v(won) vmop#branch vmon#branch v(vdd) v(xm.xa.tail)
save v(xm.xa.topp) v(xg.xo.ctrl) v(xg.xo.cmref)
op
let headroom = v(vdd) - v(xm.xa.tail)
echo "tail_headroom_v = $&headroom"
let sourcevds = v(vdd) - v(xm.xa.topp)
echo "out_source_vds_v = $&sourcevds"

* CMFB control against cmref where the current balances, from the gain rig's CM servo
let ctrloffset = (v(xg.xo.ctrl) - v(xg.xo.cmref)) * 1000
echo "cmfb_ctrl_offset_mv = $&ctrloffset"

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
noise v(gop,gon) v.xg.vac lin 1 455k 455k
let nd = inoise_spectrum * 1e9
let nb = inoise_spectrum * sqrt(10k) * 1e6
echo "noise_nv_rthz = $&nd"
echo "noise_10khz_uv = $&nb"
.endc
.end
