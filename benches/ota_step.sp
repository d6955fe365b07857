UMAREL OTA full-swing transfer step with resonator 1 loads and real switches

.param vcmi=0.45 tedge=1n rclk=200
.param wtn=20 wtp=20 wns=12
.param trst=1u tper=1.5u tw1=0.489u tw2=0.999u ncyc=4
.param tlast={trst+ncyc*tper}

* supplies and references
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {vcmi}
vpd pd 0 0
vlo vlo 0 {vdd/2-0.25}
vhi vhi 0 {vdd/2+0.25}

* switches as the resonator builds them
.subckt tg a b on onb vdd wn=20 wp=20
XN a on b 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP a onb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tg
.subckt ns a b on w=12
XN a on b 0 sky130_fd_pr__nfet_01v8 L=0.15 W={w} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends ns

* One side of resonator 1 around the OTA: CI from out to the opposite summing node,
* the C2 tap that makes the step, input and DAC feed-ins that sample VCM, and the
* C2 tap and resonator 2 feed-in that load out in phi1. Capacitors in 6 x 6 um units.
.subckt side out sum vcm vcmi vinit vsig vdd rst rstb sel selb s sb d db t tb u ub wn=20 wp=20 wv=12
XS1 out cb sel selb vdd tg wn={wn} wp={wp}
XS2 ct sum sel ns w={wv}
XS3 cb vinit rst rstb vdd tg wn=4 wp=8
XS4 ct vcmi rst ns w=2
XCI ct cb sky130_fd_pr__cap_mim_m3_1 w=6 l=180
XT1 vsig kb t tb vdd tg wn={wn} wp={wp}
XT2 kt vcmi t ns w={wv}
XT3 kb vcm u ub vdd tg wn={wn} wp={wp}
XT4 kt sum u ns w={wv}
XC2 kt kb sky130_fd_pr__cap_mim_m3_1 w=6 l=360
XF1 vcm fb s sb vdd tg wn={wn} wp={wp}
XF2 ft vcmi s ns w={wv}
XF3 fb vcm d db vdd tg wn={wn} wp={wp}
XF4 ft sum d ns w={wv}
XCF ft fb sky130_fd_pr__cap_mim_m3_1 w=6 l=91
XD1 vcm db2 s sb vdd tg wn={wn} wp={wp}
XD2 dt vcmi s ns w={wv}
XD3 db2 vcm d db vdd tg wn={wn} wp={wp}
XD4 dt sum d ns w={wv}
XCD dt db2 sky130_fd_pr__cap_mim_m3_1 w=6 l=91
XN1 out nb s sb vdd tg wn={wn} wp={wp}
XN2 nt vcmi s ns w={wv}
XCN nt nb sky130_fd_pr__cap_mim_m3_1 w=6 l=360
XN3 out mb s sb vdd tg wn={wn} wp={wp}
XN4 mt vcmi s ns w={wv}
XCM mt mb sky130_fd_pr__cap_mim_m3_1 w=6 l=62
XR1 out vcm rst rstb vdd tg wn=4 wp=8
XR2 sum vcmi rst ns w=2
Cout out 0 0.2p
Csum sum 0 0.2p
Cb1 cb 0 39f
Cb2 kb 0 78f
Cb3 fb 0 20f
Cb4 db2 0 20f
Cb5 nb 0 78f
Cb6 mb 0 14f
.ends side

* Phases: rst, then warm-up cycles so that the CMFB refresh settles, then the C2 tap
* samples in the last phi1 and dumps in a phi2 of 1 us. c1 and c2 are the CMFB
* phases, forced on by rst as the resonator does it.
vrst rsts 0 pwl(0 {vdd} {trst} {vdd} {trst+tedge} 0)
vp1 p1s 0 pulse(0 {vdd} {trst+5n} {tedge} {tedge} {tw1} {tper})
vp2 p2s 0 pulse(0 {vdd} {trst+tw1+11n} {tedge} {tedge} {tw2} {tper})
vt ts 0 pwl(0 0 {tlast+5n} 0 {tlast+5n+tedge} {vdd} {tlast+5n+tw1} {vdd} {tlast+5n+tw1+tedge} 0)
vu us 0 pwl(0 0 {tlast+tw1+11n} 0 {tlast+tw1+11n+tedge} {vdd})
vsel sels 0 pwl(0 0 {trst+5n} 0 {trst+5n+tedge} {vdd})
brst0 rst0 0 v=v(rsts)
brstb0 rstb0 0 v={vdd}-v(rsts)
bsel0 sel0 0 v=v(sels)
bselb0 selb0 0 v={vdd}-v(sels)
bc10 c10 0 v=max(v(p1s),v(rsts))
bc1b0 c1b0 0 v={vdd}-max(v(p1s),v(rsts))
bc20 c20 0 v=max(v(p2s),v(rsts))
bc2b0 c2b0 0 v={vdd}-max(v(p2s),v(rsts))
bt0 t0 0 v=v(ts)
btb0 tb0 0 v={vdd}-v(ts)
bu0 u0 0 v=max(v(us),v(rsts))
bub0 ub0 0 v={vdd}-max(v(us),v(rsts))
rrst rst0 rst {rclk}
rrstb rstb0 rstb {rclk}
rsel sel0 sel {rclk}
rselb selb0 selb {rclk}
rc1 c10 c1 {rclk}
rc1b c1b0 c1b {rclk}
rc2 c20 c2 {rclk}
rc2b c2b0 c2b {rclk}
rt t0 t {rclk}
rtb tb0 tb {rclk}
ru u0 u {rclk}
rub ub0 ub {rclk}

* device under test: resonator 1 OTA, CI from outp to inn and from outn to inp
XB vdd 0 pd ib ibx bias
vibx vdd ibx 0
XOTA vdda 0 inp inn outp outn ib vcm c1 c1b c2 c2b pd ota
XHP outp inn vcm vcmi vlo vhi vdd rst rstb sel selb c1 c1b c2 c2b t tb u ub side wn={wtn} wp={wtp} wv={wns}
XHN outn inp vcm vcmi vhi vlo vdd rst rstb sel selb c1 c1b c2 c2b t tb u ub side wn={wtn} wp={wtp} wv={wns}

* switch on-resistance at the corner, 1 uA through each
XRT vcm rta vdd 0 vdd tg wn={wtn} wp={wtp}
irt rta 0 1u
XRN vcmi rna vdd ns w={wns}
irn rna 0 1u

* C2 at the corner, 60 units driven at 0.1 V/us
vc2t c2t 0 pwl(0 0 10u 1)
XC2T c2t 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=360

.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear
.tran 0.1n {tlast+tw1+11n+1u} 0 1n

.control
save v(outp) v(outn) i(vdda) v(vcm) v(rta) v(vcmi) v(rna) v(ts) v(us) i(vc2t)
run
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn))/2 - v(vcm)
let tclk = v(ts) - v(vcm)
let uclk = v(us) - v(vcm)
meas tran t1e when tclk=0 fall=1
meas tran t2 when uclk=0 rise=1
let w1 = t1e - 300n
let w2 = t1e - 100n
let w3 = t2 + 930n
let w4 = t2 + 980n
meas tran vhold avg vod from=$&w2 to=$&t1e
meas tran vfinal avg vod from=$&w3 to=$&w4
meas tran vcmerr avg voc from=$&w2 to=$&t1e
meas tran idd avg i(vdda) from=$&w1 to=$&t1e
meas tran vcm0 avg v(vcm) from=$&w1 to=$&t1e
meas tran vrta avg v(rta) from=$&w1 to=$&t1e
meas tran vcmi0 avg v(vcmi) from=$&w1 to=$&t1e
meas tran vrna avg v(rna) from=$&w1 to=$&t1e
meas tran ic2 avg i(vc2t) from=$&w1 to=$&t1e
let w5 = t2 + 100n
let dvod = deriv(vod)
meas tran slew max dvod from=$&t2 to=$&w5
let verr = abs(vod - vfinal)
meas tran tset when verr=0.5m cross=last
meas tran t5 when verr=5m cross=last
let settle = (tset - t2) * 1e9
let tau = (tset - t5) / ln(10)
let rtg = (vcm0 - vrta) / 1u
let rns = (vcmi0 - vrna) / 1u
let ron = rtg + rns
let c2 = -ic2 / 1e5
let ratio = ron * c2 / tau
let iddua = -idd * 1e6
let step = vfinal - vhold
let taun = tau * 1e9
let cmmv = vcmerr * 1e3
echo "settle_ns = $&settle"
echo "ron_ohm = $&ron"
echo "ron_tg_ohm = $&rtg"
echo "ron_ns_ohm = $&rns"
echo "ron_ratio = $&ratio"
echo "tau_ns = $&taun"
let slewvus = slew / 1e6
let c2pf = c2 * 1e12
echo "c2_pf = $&c2pf"
echo "slew_v_us = $&slewvus"
echo "idd_ua = $&iddua"
echo "vhold_v = $&vhold"
echo "step_v = $&step"
echo "cm_error_mv = $&cmmv"
.endc
.end
