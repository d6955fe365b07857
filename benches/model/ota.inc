* OTA with its resonator load: DC gain and transfer-phase loop crossover

.param vcmi=0.45
* Straight to gmin stepping: under some mismatch samples the plain Newton start of the
* first operating point runs to nan and leaves gmin and source stepping no way back
* (ff_hot sample 10 with the boost capacitor's plate grounded); the same deck's AC
* operating point, which starts with gmin stepping, converged.
.option noopiter
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {vcmi}
vpd pd 0 0

XB1 vdd 0 pd ib1 ib2 bias
XB2 vdd 0 pd ib3 ib4 bias
XB3 vdd 0 pd ib5 ib6 bias

* open-loop gain at rest and at two output levels, for the swing, and the gain of a
* second OTA on its own bias branch, as resonator 2's OTA has
XG vdd vcm vcmi ib1 gop gon gainrig vdc=0
XG2 vdd vcm vcmi ib6 g2p g2n gainrig vdc=0
XW1 vdd vcm vcmi ib2 w1p w1n gainrig vdc=0.55
XW3 vdd vcm vcmi ib3 w3p w3n gainrig vdc=0.85

* differential loop in the transfer phase, voltage and current injection
XD2V vdd vcm vcmi ib4 dloop2 vm=1 im=0
XD2I vdd vcm vcmi ib5 dloop2 vm=0 im=1

.control
save v(xd2v.xp) v(xd2v.xn) v(xd2v.yp) v(xd2v.yn)
save v.xd2i.vxp#branch v.xd2i.vxn#branch v.xd2i.vyp#branch v.xd2i.vyn#branch
save v(gop) v(gon) v(g2p) v(g2n) v(w1p) v(w1n) v(w3p) v(w3n)
op
let offset = v(gop) - v(gon)
echo "ota_offset_v = $&offset"

ac dec 10 10 1g
let d2tv = -(v(xd2v.xp)-v(xd2v.xn))/(v(xd2v.yp)-v(xd2v.yn))
let d2ti = (i(v.xd2i.vxp)-i(v.xd2i.vxn))/(i(v.xd2i.vyp)-i(v.xd2i.vyn))
let t2 = (d2tv*d2ti-1)/(d2tv+d2ti+2)
meas ac fc when vdb(t2)=0 fall=1
let gain0 = v(gop) - v(gon)
let gain2 = v(g2p) - v(g2n)
let gain1 = v(w1p) - v(w1n)
let gain3 = v(w3p) - v(w3n)
meas ac g0 find vdb(gain0) at=10
meas ac g2 find vdb(gain2) at=10
meas ac g1 find vdb(gain1) at=10
meas ac g3 find vdb(gain3) at=10
echo "ota_crossover_hz = $&fc"
echo "ota_gain_db = $&g0"
echo "ota_gain2_db = $&g2"
echo "ota_gain_055_db = $&g1"
echo "ota_gain_085_db = $&g3"

quit
.endc
