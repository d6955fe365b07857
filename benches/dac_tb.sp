* dac testbench: reference settling, one-cycle hold of dac2, power-down current

.param period=549.45n start=1u

* supplies, own source for the DAC
vdut vdd_dut 0 {vdd}
vaux vdd 0 {vdd}

* clock stopped and pd high until start
vclk clk_src 0 pulse(0 {vdd} {start} 1n 1n {period/2-1n} {period})
rclk clk_src clk 200
vpd pd_src 0 pwl(0 {vdd} 0.7u {vdd} 0.701u 0)
rpd pd_src pd 200
xclk vdd 0 clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab pb pbb pas pbs p1t strobe clockgen
clp1 p1 0 250f
clp1b p1b 0 250f
clp2 p2 0 250f
clp2b p2b 0 250f
clp1e p1e 0 250f
clp1eb p1eb 0 250f
clp2e p2e 0 250f
clp2eb p2eb 0 250f
clpa pa 0 250f
clpab pab 0 250f
clpb pb 0 250f
clpbb pbb 0 250f

* decisions from a kit flip-flop on strobe, data set in mid phi2
vdat dat_src 0 pwl(0 0 {start+0*period+100n} {0*vdd} {start+0*period+101n} {1*vdd} {start+1*period+100n} {1*vdd} {start+1*period+101n} {0*vdd} {start+2*period+100n} {0*vdd} {start+2*period+101n} {0*vdd} {start+3*period+100n} {0*vdd} {start+3*period+101n} {1*vdd} {start+4*period+100n} {1*vdd} {start+4*period+101n} {1*vdd} {start+5*period+100n} {1*vdd} {start+5*period+101n} {1*vdd} {start+6*period+100n} {1*vdd} {start+6*period+101n} {0*vdd} {start+7*period+100n} {0*vdd} {start+7*period+101n} {1*vdd} {start+8*period+100n} {1*vdd} {start+8*period+101n} {0*vdd})
rdat dat_src dat_in 1k
xdat1 dat_in 0 0 vdd vdd dat_n sky130_fd_sc_hd__inv_1
xdat2 dat_n 0 0 vdd vdd dat sky130_fd_sc_hd__inv_1
xpdb pd 0 0 vdd vdd pdb sky130_fd_sc_hd__inv_1
xdec strobe dat pdb 0 0 vdd vdd q qb sky130_fd_sc_hd__dfrbp_1

* references through their source resistance
vrefp vrefp_src 0 {vdd/2+vref/2}
vrefn vrefn_src 0 {vdd/2-vref/2}
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50

xdut vdd_dut 0 q qb p2e p2eb pd vrefp vrefn dac1p dac1n dac2p dac2n dac

* DAC capacitors behind a resonator-like lvt sampling switch, far plates at VCMI.
* The switched plates return to VCM in phi2, so every phi1 starts with a 0.3 V step.
vcm vcm 0 {vdd/2}
vcmi vcmi 0 0.45
xms_dac1pn dac1p p1 plate_dac1p 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms_dac1pp dac1p p1b plate_dac1p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr_dac1pn vcm p2 plate_dac1p 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr_dac1pp vcm p2b plate_dac1p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
c_dac1p plate_dac1p vcmi 1.14p
xms_dac1nn dac1n p1 plate_dac1n 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms_dac1np dac1n p1b plate_dac1n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr_dac1nn vcm p2 plate_dac1n 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr_dac1np vcm p2b plate_dac1n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
c_dac1n plate_dac1n vcmi 1.14p
xms_dac2pn dac2p p1 plate_dac2p 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms_dac2pp dac2p p1b plate_dac2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr_dac2pn vcm p2 plate_dac2p 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr_dac2pp vcm p2b plate_dac2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
c_dac2p plate_dac2p vcmi 0.72p
xms_dac2nn dac2n p1 plate_dac2n 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms_dac2np dac2n p1b plate_dac2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr_dac2nn vcm p2 plate_dac2n 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr_dac2np vcm p2b plate_dac2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
c_dac2n plate_dac2n vcmi 0.72p

.save v(q) v(p1e) v(dac1p) v(dac1n) v(dac2p) v(dac2n) v(plate_dac1p) v(plate_dac1n) i(vdut)
.save v(xdut.s1) v(xdut.s1n) v(xdut.t1) v(xdut.t1n) v(xdut.s2) v(xdut.s2n) v(xdut.t2) v(xdut.t2n)
* A 0.2 ns step ceiling with trtol=1 keeps edge timing within about 50 ps. A 1 ns
* ceiling let a holding kit latch flip within one long step.
.options trtol=1
.options klu

* the run goes 20 ns past the last clk rise, so the last p1e fall is inside it
.tran 0.1n {start+9*period+20n} 0 0.2n

* settling after q rises (cycle 3) and falls (cycle 6), inside the phi1 that follows
.meas tran tq3 when v(q)={vdd/2} rise=1 td={start+3*period}
.meas tran tset3 when par('abs(v(dac1p)-v(dac1n)-vref)')={1e-4*vref} cross=last from={start+3*period+period/2} to={start+4*period}
.meas tran tcap3 when par('abs(v(plate_dac1p)-v(plate_dac1n)-vref)')={1e-4*vref} cross=last from={start+3*period+period/2} to={start+4*period}
.meas tran tp1e3 when v(p1e)={vdd/2} fall=1 td={start+4*period-20n}
.meas tran tq6 when v(q)={vdd/2} fall=1 td={start+6*period}
.meas tran tset6 when par('abs(v(dac1p)-v(dac1n)+vref)')={1e-4*vref} cross=last from={start+6*period+period/2} to={start+7*period}
.meas tran tcap6 when par('abs(v(plate_dac1p)-v(plate_dac1n)+vref)')={1e-4*vref} cross=last from={start+6*period+period/2} to={start+7*period}
.meas tran tp1e6 when v(p1e)={vdd/2} fall=1 td={start+7*period-20n}

* both outputs late in each phi1
.meas tran d1_0 find par('v(dac1p)-v(dac1n)') at={start+1*period-10n}
.meas tran d2_0 find par('v(dac2p)-v(dac2n)') at={start+1*period-10n}
.meas tran d1_1 find par('v(dac1p)-v(dac1n)') at={start+2*period-10n}
.meas tran d2_1 find par('v(dac2p)-v(dac2n)') at={start+2*period-10n}
.meas tran d1_2 find par('v(dac1p)-v(dac1n)') at={start+3*period-10n}
.meas tran d2_2 find par('v(dac2p)-v(dac2n)') at={start+3*period-10n}
.meas tran d1_3 find par('v(dac1p)-v(dac1n)') at={start+4*period-10n}
.meas tran d2_3 find par('v(dac2p)-v(dac2n)') at={start+4*period-10n}
.meas tran d1_4 find par('v(dac1p)-v(dac1n)') at={start+5*period-10n}
.meas tran d2_4 find par('v(dac2p)-v(dac2n)') at={start+5*period-10n}
.meas tran d1_5 find par('v(dac1p)-v(dac1n)') at={start+6*period-10n}
.meas tran d2_5 find par('v(dac2p)-v(dac2n)') at={start+6*period-10n}
.meas tran d1_6 find par('v(dac1p)-v(dac1n)') at={start+7*period-10n}
.meas tran d2_6 find par('v(dac2p)-v(dac2n)') at={start+7*period-10n}
.meas tran d1_7 find par('v(dac1p)-v(dac1n)') at={start+8*period-10n}
.meas tran d2_7 find par('v(dac2p)-v(dac2n)') at={start+8*period-10n}
.meas tran d1_8 find par('v(dac1p)-v(dac1n)') at={start+9*period-10n}
.meas tran d2_8 find par('v(dac2p)-v(dac2n)') at={start+9*period-10n}

* dac2 level where resonator 2 freezes its DAC sample, against the decision two strobes back
.meas tran h2_1 find par('v(dac2p)-v(dac2n)') when v(p1e)={vdd/2} fall=1 td={start+1*period+period/2}
.meas tran h2_2 find par('v(dac2p)-v(dac2n)') when v(p1e)={vdd/2} fall=1 td={start+2*period+period/2}
.meas tran h2_3 find par('v(dac2p)-v(dac2n)') when v(p1e)={vdd/2} fall=1 td={start+3*period+period/2}
.meas tran h2_4 find par('v(dac2p)-v(dac2n)') when v(p1e)={vdd/2} fall=1 td={start+4*period+period/2}
.meas tran h2_5 find par('v(dac2p)-v(dac2n)') when v(p1e)={vdd/2} fall=1 td={start+5*period+period/2}
.meas tran h2_6 find par('v(dac2p)-v(dac2n)') when v(p1e)={vdd/2} fall=1 td={start+6*period+period/2}
.meas tran h2_7 find par('v(dac2p)-v(dac2n)') when v(p1e)={vdd/2} fall=1 td={start+7*period+period/2}
.meas tran h2_8 find par('v(dac2p)-v(dac2n)') when v(p1e)={vdd/2} fall=1 td={start+8*period+period/2}
.meas tran qs_0 find v(q) when v(p1e)={vdd/2} fall=1 td={start+0*period+period/2}
.meas tran qs_1 find v(q) when v(p1e)={vdd/2} fall=1 td={start+1*period+period/2}
.meas tran qs_2 find v(q) when v(p1e)={vdd/2} fall=1 td={start+2*period+period/2}
.meas tran qs_3 find v(q) when v(p1e)={vdd/2} fall=1 td={start+3*period+period/2}
.meas tran qs_4 find v(q) when v(p1e)={vdd/2} fall=1 td={start+4*period+period/2}
.meas tran qs_5 find v(q) when v(p1e)={vdd/2} fall=1 td={start+5*period+period/2}
.meas tran qs_6 find v(q) when v(p1e)={vdd/2} fall=1 td={start+6*period+period/2}
.meas tran qs_7 find v(q) when v(p1e)={vdd/2} fall=1 td={start+7*period+period/2}

* break before make, drive left on the other set while one set is on
.meas tran ov1 max par('min(max(v(xdut.s1),vdd-v(xdut.s1n)),max(v(xdut.t1),vdd-v(xdut.t1n)))') from={start} to={start+9*period}
.meas tran ov2 max par('min(max(v(xdut.s2),vdd-v(xdut.s2n)),max(v(xdut.t2),vdd-v(xdut.t2n)))') from={start} to={start+9*period}

* supply current, pd high and clock stopped
.meas tran ipd avg i(vdut) from=0.2u to=0.65u
.meas tran irun avg i(vdut) from={start+period} to={start+9*period}

* figures
.meas tran settle_ns param='max(tset3-tq3,tset6-tq6)*1e9'
.meas tran settle_cap_ns param='max(tcap3-tq3,tcap6-tq6)*1e9'
.meas tran settle_margin_ns param='min(tp1e3-tset3,tp1e6-tset6)*1e9'
.meas tran dac1_ok param='(d1_0>0)*(d1_1<0)*(d1_2<0)*(d1_3>0)*(d1_4>0)*(d1_5>0)*(d1_6<0)*(d1_7>0)*(d1_8<0)'
.meas tran delay_ok param='(1-abs((d2_1>0)-(d1_0>0)))*(1-abs((d2_2>0)-(d1_1>0)))*(1-abs((d2_3>0)-(d1_2>0)))*(1-abs((d2_4>0)-(d1_3>0)))*(1-abs((d2_5>0)-(d1_4>0)))*(1-abs((d2_6>0)-(d1_5>0)))*(1-abs((d2_7>0)-(d1_6>0)))*(1-abs((d2_8>0)-(d1_7>0)))'
.meas tran overlap_v param='max(ov1,ov2)'
.meas tran dac2_sample_errors param='abs((h2_1>0)-(qs_0>vdd/2))+abs((h2_2>0)-(qs_1>vdd/2))+abs((h2_3>0)-(qs_2>vdd/2))+abs((h2_4>0)-(qs_3>vdd/2))+abs((h2_5>0)-(qs_4>vdd/2))+abs((h2_6>0)-(qs_5>vdd/2))+abs((h2_7>0)-(qs_6>vdd/2))+abs((h2_8>0)-(qs_7>vdd/2))'
.meas tran idd_pd_ua param='-ipd*1e6'
.meas tran idd_ua param='-irun*1e6'

.end
