UMAREL OTA alone, differential loop margins and open-loop gain on resonator 1's drawn array
.include ../cells/bootstrap.spice
.include ota_rig.inc

* The bias block's output is ideal here: {ib} follows it per corner
.param vcmi=0.45

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {vcmi}

* 10 uA a rig, as from one output of the bias block
iib1 ib1 0 {ib}
iib2 ib2 0 {ib}
iib3 ib3 0 {ib}
iib4 ib4 0 {ib}
iib5 ib5 0 {ib}

* differential loop, transfer (phi2) and hold (phi1) loads
XD2V vdd vcm vcmi ib1 dloop2 vm=1 im=0
XD2I vdd vcm vcmi ib2 dloop2 vm=0 im=1
XD1V vdd vcm vcmi ib3 dloop1 vm=1 im=0
XD1I vdd vcm vcmi ib4 dloop1 vm=0 im=1

XG vdd vcm vcmi ib5 gop gon gainrig vdc=0

.control
save v(xd2v.xp) v(xd2v.xn) v(xd2v.yp) v(xd2v.yn) v(xd1v.xp) v(xd1v.xn) v(xd1v.yp) v(xd1v.yn)
save v.xd2i.vxp#branch v.xd2i.vxn#branch v.xd2i.vyp#branch v.xd2i.vyn#branch v.xd1i.vxp#branch v.xd1i.vxn#branch v.xd1i.vyp#branch v.xd1i.vyn#branch
save v(gop) v(gon)
ac dec 40 10 1g

* loop gains from the two injections, T = (Tv Ti - 1) / (Tv + Ti + 2)
let d2tv = -(v(xd2v.xp)-v(xd2v.xn))/(v(xd2v.yp)-v(xd2v.yn))
let d2ti = (i(v.xd2i.vxp)-i(v.xd2i.vxn))/(i(v.xd2i.vyp)-i(v.xd2i.vyn))
let t2 = (d2tv*d2ti-1)/(d2tv+d2ti+2)
let d1tv = -(v(xd1v.xp)-v(xd1v.xn))/(v(xd1v.yp)-v(xd1v.yn))
let d1ti = (i(v.xd1i.vxp)-i(v.xd1i.vxn))/(i(v.xd1i.vyp)-i(v.xd1i.vyn))
let t1 = (d1tv*d1ti-1)/(d1tv+d1ti+2)
let gain = v(gop)-v(gon)

let ph2 = cph(t2)
let ph1 = cph(t1)
meas ac f2 when vdb(t2)=0 fall=1
meas ac p2 find ph2 at=$&f2
meas ac f1 when vdb(t1)=0 fall=1
meas ac p1 find ph1 at=$&f1
meas ac g0 find vdb(gain) at=10

let pm2 = 180 + p2*180/pi
let pm1 = 180 + p1*180/pi
let pm = min(pm1, pm2)
let f1m = f1/1e6
let f2m = f2/1e6
echo "gain_db = $&g0"
echo "pm_deg = $&pm"
echo "fu_phi1_mhz = $&f1m"
echo "fu_phi2_mhz = $&f2m"
.endc
.end
