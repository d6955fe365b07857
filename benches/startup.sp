UMAREL bias start-up from a slow supply ramp and from a fast supply step, with power-down and wake-up, loaded by both OTAs

.param vcmi=0.45 tramp=100u tpd=140u twake=160u toff=190u tstep=220u tend=260u

* supply ramp 0 to vdd in 100 us, then off, then a step 0 to vdd in 1 us
* The slow ramp is where a start-up latch can stay off, the step is where the
* bias has the least time to follow, so the row takes the worse of the two.
vdd vdd 0 pwl(0 0 {tramp} {vdd} {toff} {vdd} {toff+1u} 0 {tstep} 0 {tstep+1u} {vdd})
vdda vdda 0 pwl(0 0 {tramp} {vdd} {toff} {vdd} {toff+1u} 0 {tstep} 0 {tstep+1u} {vdd})
bvcm vcm 0 v=v(vdd)/2
vcmi vcmi 0 {vcmi}
vpd pd0 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd} {twake} {vdd} {twake+1n} 0)
rpd pd0 pd 200

* bias and its two OTA loads, CMFB held in preset as rst does it
XB vdd 0 pd ib1 ib2 bias
vi1 ia1 ib1 0
vi2 ia2 ib2 0
XO1 vdda 0 s1p s1n o1p o1n ia1 vcm vdda 0 vdda 0 pd ota
XO2 vdda 0 s2p s2n o2p o2n ia2 vcm vdda 0 vdda 0 pd ota
rs1p s1p vcmi 10k
rs1n s1n vcmi 10k
rs2p s2p vcmi 10k
rs2n s2n vcmi 10k

.options method=gear klu
.tran 10n {tend} 0 20n

.control
save i(vi1) i(vi2) i(vdd) i(vdda) v(pd0) v(vdd)
run
let ib = i(vi1)
let pclk = v(pd0) - 0.5
meas tran tpdr when pclk=0 rise=1
meas tran tpdf when pclk=0 fall=1
let w1 = tpdr - 5u
let w2 = tpdr - 1u
let w3 = tpdf - 5u
let w4 = tpdf - 1u
let tstop = time[length(time)-1]
* supply off at 190 us, step at 220 us, as in the sources
let toff = 190u
let tstep = 220u
let w5 = toff - 5u
let w6 = toff - 1u
let w7 = tstop - 5u
meas tran ifinal avg ib from=$&w1 to=$&w2
meas tran iwake avg ib from=$&w5 to=$&w6
meas tran istep avg ib from=$&w7 to=$&tstop
meas tran ipdb avg i(vdd) from=$&w3 to=$&w4
meas tran ipda avg i(vdda) from=$&w3 to=$&w4
meas tran ion avg i(vdda) from=$&w1 to=$&w2
let lim = 0.02 * ifinal
let dev = abs(ib - ifinal)
meas tran tlast when dev=$&lim cross=last from=0 to=$&tpdr
* the ramp ends at 100 us
let settle = (tlast - 100u) * 1e6
let settle = (settle + abs(settle)) / 2

* step settle time, counted from the start of the 1 us step
* Taken as the last sample outside the band, since the bias can stay inside
* it from the step's end on and a crossing measure would then find nothing.
let dstep = abs(ib - istep)
let lims = 0.02 * istep
let late = (time gt tstep) * (dstep gt lims) * (time - tstep)
let settlestep = vecmax(late) * 1e6
let settleramp = settle
let settle = (settleramp + settlestep + abs(settleramp - settlestep)) / 2
let dwake = abs(ib - iwake)
let limw = 0.02 * iwake
meas tran twlast when dwake=$&limw cross=last from=$&tpdf to=$&w6
let wake = (twlast - tpdf) * 1e6
let ihalf = ifinal / 2
meas tran tstart when ib=$&ihalf cross=1
meas tran vstart find v(vdd) at=$&tstart
let ibua = ifinal * 1e6
let isua = istep * 1e6
let ibmin = (ibua + isua - abs(ibua - isua)) / 2
let iwua = iwake * 1e6
let ipdbias = -ipdb * 1e6
let ipdota = -ipda * 1e6 / 2
let ionota = -ion * 1e6 / 2
echo "settle_ramp_us = $&settleramp"
echo "settle_step_us = $&settlestep"
echo "settle_us = $&settle"
echo "ibias_ramp_ua = $&ibua"
echo "ibias_step_ua = $&isua"
echo "ibias_ua = $&ibmin"
echo "start_vdd_v = $&vstart"
echo "ibias_wake_ua = $&iwua"
echo "wake_us = $&wake"
echo "idd_pd_bias_ua = $&ipdbias"
echo "idd_pd_ota_ua = $&ipdota"
echo "idd_ota_ua = $&ionota"
.endc
.end
