UMAREL OTA full-swing transfer step inside resonator 1
.include ../cells/sc_parts.spice
.include ../cells/capacitors.spice
.include ../cells/resonator1.spice

* clk rises at edge(k) (phi2 while high); rst falls after edge 4. The DAC lines put
* +vdac and then -vdac differential on the feed-ins in the phi1 before edges 6 and 7,
* so the banks hold y = +0.5 V and -0.5 V, and the double-delay tap steps the output
* from -0.5 V to +0.5 V at edge 9. That clock stays high for thigh, so phi2 is about 1 us.
.param fs=1.82e6 T={1/fs} tclk0=20n thigh=1.05u vdac=1
.param trst={tclk0+4*T+20n} tdac={tclk0+5*T+20n}
.param tmeas={tclk0+9*T} tstop={tmeas+thigh-10n}
.func edge(k) {tclk0+k*T}

* supplies and references, resonator 1 on its own supply
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 5
Vcmi vcmi_s 0 0.45
Rcmi vcmi_s vcmi 5

* DAC lines at VCM, stepped in phi2 so each value is sampled in the phi1 after it
Vd1p d1p_s 0 pwl(0 {vdd/2} {tdac} {vdd/2} {tdac+2n} {vdd/2+vdac/2} {tdac+T} {vdd/2+vdac/2}
+ {tdac+T+2n} {vdd/2-vdac/2} {tdac+2*T} {vdd/2-vdac/2} {tdac+2*T+2n} {vdd/2})
Vd1n d1n_s 0 pwl(0 {vdd/2} {tdac} {vdd/2} {tdac+2n} {vdd/2-vdac/2} {tdac+T} {vdd/2-vdac/2}
+ {tdac+T+2n} {vdd/2+vdac/2} {tdac+2*T} {vdd/2+vdac/2} {tdac+2*T+2n} {vdd/2})
Rd1p d1p_s dac1p 5
Rd1n d1n_s dac1n 5
Rd2p dac2p vcm 5
Rd2n dac2n vcm 5

* input at VCM through 1 kohm a side
Rinp inp vcm 1k
Rinn inn vcm 1k

* clock, power-down and reset with real edges
Vclk clk_s 0 pwl(0 0
+ {edge(0)} 0 {edge(0)+1n} {vdd} {edge(0)+T/2} {vdd} {edge(0)+T/2+1n} 0
+ {edge(1)} 0 {edge(1)+1n} {vdd} {edge(1)+T/2} {vdd} {edge(1)+T/2+1n} 0
+ {edge(2)} 0 {edge(2)+1n} {vdd} {edge(2)+T/2} {vdd} {edge(2)+T/2+1n} 0
+ {edge(3)} 0 {edge(3)+1n} {vdd} {edge(3)+T/2} {vdd} {edge(3)+T/2+1n} 0
+ {edge(4)} 0 {edge(4)+1n} {vdd} {edge(4)+T/2} {vdd} {edge(4)+T/2+1n} 0
+ {edge(5)} 0 {edge(5)+1n} {vdd} {edge(5)+T/2} {vdd} {edge(5)+T/2+1n} 0
+ {edge(6)} 0 {edge(6)+1n} {vdd} {edge(6)+T/2} {vdd} {edge(6)+T/2+1n} 0
+ {edge(7)} 0 {edge(7)+1n} {vdd} {edge(7)+T/2} {vdd} {edge(7)+T/2+1n} 0
+ {edge(8)} 0 {edge(8)+1n} {vdd} {edge(8)+T/2} {vdd} {edge(8)+T/2+1n} 0
+ {edge(9)} 0 {edge(9)+1n} {vdd})
Rclk clk_s clk 50
Vpd pd_s 0 0
Rpd pd_s pd 50
Vrst rst_s 0 pwl(0 {vdd} {trst} {vdd} {trst+2n} 0)
Rrst rst_s rst 50

* resonator 1 with its clock generator, phases and bias
XBIAS vdd 0 pd ib1 ib2 bias
XCLK vdd 0 clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab pb pbb pas pbs p1t strobe clockgen
XPH vdd 0 p1 p1eb p2 p2eb pa pab pb pbb rst
+ sa sab sea da dab dea sb sbb seb db dbb deb c1 c1b c2 c2b rstb phases
XRES vdda 0 inp inn dac1p dac1n dac2p dac2n outp outn ib1 vcm vcmi
+ p1 p1b p2 p2b p1e p2e pa pab pb pbb pas pbs
+ sa sab sea da dab dea sb sbb seb db dbb deb c1 c1b c2 c2b rst rstb pd resonator1

* loads: resonator 2's tap from resonator 1, its summing node held at VCMI,
* a PMOS diode like an OTA's on the second bias output, and the comparator's clock
XLP outp lp_b lp_t vcmi vcm vcmi p1 p1b p1t p2 p2b p2e vdd 0 umarel_branch
XLPC lp_t lp_b umarel_r2_r1
XLN outn ln_b ln_t vcmi vcm vcmi p1 p1b p1t p2 p2b p2e vdd 0 umarel_branch
XLNC ln_t ln_b umarel_r2_r1
XMLOAD ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
Cstrobe strobe 0 20f

* resonator 2's bank summing switches and, as capacitance, its other gated switch gates
XLSA1 vcmi pas vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLSA2 vcmi pas vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLSB1 vcmi pbs vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLSB2 vcmi pbs vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cl2sa sa 0 180f
Cl2sab sab 0 180f
Cl2sb sb 0 180f
Cl2sbb sbb 0 180f
Cl2da da 0 180f
Cl2dab dab 0 180f
Cl2db db 0 180f
Cl2dbb dbb 0 180f
Cl2sea sea 0 40f
Cl2seb seb 0 40f
Cl2dea dea 0 40f
Cl2deb deb 0 40f
Cl2c1 c1 0 10f
Cl2c1b c1b 0 10f
Cl2c2 c2 0 10f
Cl2c2b c2b 0 10f

* bank switch on-resistance at the corner: a copy held on, 1 uA through each half
Vrcm rcm 0 {vdd/2}
Vrcmi rcmi 0 0.45
XRB rcm rta rna rcmi vdd 0 vdd vdd 0 umarel_bank
irt rta 0 1u
irn rna 0 1u

.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear klu
.tran 0.1n {tstop} 0 1n

.control
save v(outp) v(outn) v(p1) v(p2) v(vdd) v(vcm) i(vdda) v(rta) v(rna) v(rcm) v(rcmi)
save @m.xrb.xs2.xn.msky130_fd_pr__nfet_01v8[vth]
run
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn))/2 - v(vcm)
let p1mid = v(p1) - v(vdd)/2
let p2mid = v(p2) - v(vdd)/2

* phi1 before the measured transfer, and the rise of its phi2
meas tran t1e when p1mid=0 fall=last
meas tran t2 when p2mid=0 rise=last
let w1 = t1e - 100n
let w2 = t1e - 10n
let w3 = t2 + 930n
let w4 = t2 + 980n
meas tran vhold avg vod from=$&w1 to=$&w2
meas tran vfinal avg vod from=$&w3 to=$&w4
meas tran vcmerr avg voc from=$&w1 to=$&w2
meas tran idd avg i(vdda) from=$&w1 to=$&w2

* settling into 0.05 % of the step
let step = vfinal - vhold
let band = 5e-4 * abs(step)
let band10 = 10 * band
let verr = abs(vod - vfinal)
meas tran tset when verr=$&band cross=last
meas tran t5 when verr=$&band10 cross=last
let settle = (tset - t2) * 1e9
let taun = (tset - t5) / ln(10) * 1e9
let w5 = t2 + 100n
let dvod = deriv(vod)
meas tran slew max dvod from=$&t2 to=$&w5

* bank switch
let vth = @m.xrb.xs2.xn.msky130_fd_pr__nfet_01v8[vth]
meas tran vrta avg v(rta) from=$&w1 to=$&w2
meas tran vrna avg v(rna) from=$&w1 to=$&w2
meas tran vrcm avg v(rcm) from=$&w1 to=$&w2
meas tran vrcmi avg v(rcmi) from=$&w1 to=$&w2
meas tran vdd0 avg v(vdd) from=$&w1 to=$&w2
meas tran vthns avg vth from=$&w1 to=$&w2
let rtg = (vrcm - vrta) / 1u
let rns = (vrcmi - vrna) / 1u
let ron = rtg + rns
let overdrive = vdd0 - vrna - vthns

let iddua = -idd * 1e6
let slewvus = slew / 1e6
let cmmv = vcmerr * 1e3
echo "settle_ns = $&settle"
echo "tau_ns = $&taun"
echo "slew_v_us = $&slewvus"
echo "vhold_v = $&vhold"
echo "step_v = $&step"
echo "cm_error_mv = $&cmmv"
echo "idd_ua = $&iddua"
echo "ron_ohm = $&ron"
echo "ron_tg_ohm = $&rtg"
echo "ron_ns_ohm = $&rns"
echo "ns_overdrive_v = $&overdrive"
.endc
.end
