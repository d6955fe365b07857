* clockgen testbench: phases, gaps, bank selects, strobe and supply current

.param period=549.45n start=1u
.param c2={start+2*period-5n} c3={start+3*period-5n} c4={start+4*period-5n}

* supplies, own source for the clock generator
vdut vdd_dut 0 {vdd}
vaux vdd 0 {vdd}

* clock stopped until start, pd high until 0.7 us and again from cycle 5
vclk clk_src 0 pulse(0 {vdd} {start} 1n 1n {period/2-1n} {period})
rclk clk_src clk 200
vpd pd_src 0 pwl(0 {vdd} 0.7u {vdd} 0.701u 0 {start+5*period+100n} 0 {start+5*period+101n} {vdd})
rpd pd_src pd 200

xdut vdd_dut 0 clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab pb pbb pas pbs p1t strobe clockgen

* switch gate loads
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

* summing selects: the bank summing switches of both resonators and their routing
vcmi vcmi 0 0.45
xlpas1 vcmi pas vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpas2 vcmi pas vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpas3 vcmi pas vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpas4 vcmi pas vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpbs1 vcmi pbs vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpbs2 vcmi pbs vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpbs3 vcmi pbs vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpbs4 vcmi pbs vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
clpas pas 0 20f
clpbs pbs 0 20f

* resonator 2's top-plate switches on its tap from resonator 1
xlp1t1 vcmi p1t vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp1t2 vcmi p1t vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clp1t p1t 0 10f

* comparator as the strobe load
xcmp vdd 0 vcm vcm strobe q qb 0 comparator
vcm vcm 0 {vdd/2}

.save v(strobe) i(vdut) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) v(p2e) v(p2eb) v(pa) v(pab) v(pb) v(pbb) v(pas) v(pbs) v(p1t)
* A 0.2 ns step ceiling with trtol=1 keeps edge timing within about 50 ps. A 1 ns
* ceiling let a holding latch flip within one long step.
.options trtol=1 klu
.tran 0.1n {start+7*period} 0 0.2n

* gaps, widths and early phases, cycles 2 (into A) and 3 (into B)
.meas tran g12_2 trig v(p1) val={vdd/2} fall=1 td={c2} targ v(p2) val={vdd/2} rise=1 td={c2}
.meas tran g21_2 trig v(p2) val={vdd/2} fall=1 td={c2} targ v(p1) val={vdd/2} rise=1 td={c2}
.meas tran w2_2 trig v(p2) val={vdd/2} rise=1 td={c2} targ v(p2) val={vdd/2} fall=1 td={c2}
.meas tran w1_2 trig v(p1) val={vdd/2} rise=1 td={c2} targ v(p1) val={vdd/2} fall=1 td={c2+period/2}
.meas tran e1_2 trig v(p1e) val={vdd/2} fall=1 td={c2} targ v(p1) val={vdd/2} fall=1 td={c2}
.meas tran e2_2 trig v(p2e) val={vdd/2} fall=1 td={c2} targ v(p2) val={vdd/2} fall=1 td={c2}
.meas tran l1_2 trig v(p1) val={vdd/2} rise=1 td={c2} targ v(p1e) val={vdd/2} rise=1 td={c2}
.meas tran l2_2 trig v(p2) val={vdd/2} rise=1 td={c2} targ v(p2e) val={vdd/2} rise=1 td={c2}
.meas tran s_2 trig v(p2) val={vdd/2} fall=1 td={c2} targ v(strobe) val={vdd/2} rise=1 td={c2}
.meas tran sl_2 trig v(strobe) val={vdd/2} rise=1 td={c2} targ v(p1) val={vdd/2} rise=1 td={c2}
.meas tran sf_2 trig v(strobe) val={vdd/2} fall=1 td={c2+period/2} targ v(p2) val={vdd/2} rise=1 td={c2+period/2}
.meas tran g12_3 trig v(p1) val={vdd/2} fall=1 td={c3} targ v(p2) val={vdd/2} rise=1 td={c3}
.meas tran g21_3 trig v(p2) val={vdd/2} fall=1 td={c3} targ v(p1) val={vdd/2} rise=1 td={c3}
.meas tran w2_3 trig v(p2) val={vdd/2} rise=1 td={c3} targ v(p2) val={vdd/2} fall=1 td={c3}
.meas tran w1_3 trig v(p1) val={vdd/2} rise=1 td={c3} targ v(p1) val={vdd/2} fall=1 td={c3+period/2}
.meas tran e1_3 trig v(p1e) val={vdd/2} fall=1 td={c3} targ v(p1) val={vdd/2} fall=1 td={c3}
.meas tran e2_3 trig v(p2e) val={vdd/2} fall=1 td={c3} targ v(p2) val={vdd/2} fall=1 td={c3}
.meas tran l1_3 trig v(p1) val={vdd/2} rise=1 td={c3} targ v(p1e) val={vdd/2} rise=1 td={c3}
.meas tran l2_3 trig v(p2) val={vdd/2} rise=1 td={c3} targ v(p2e) val={vdd/2} rise=1 td={c3}
.meas tran s_3 trig v(p2) val={vdd/2} fall=1 td={c3} targ v(strobe) val={vdd/2} rise=1 td={c3}
.meas tran sl_3 trig v(strobe) val={vdd/2} rise=1 td={c3} targ v(p1) val={vdd/2} rise=1 td={c3}
.meas tran sf_3 trig v(strobe) val={vdd/2} fall=1 td={c3+period/2} targ v(p2) val={vdd/2} rise=1 td={c3+period/2}

* bank change, B to A in cycle 2 and A to B in cycle 3
.meas tran bg_2 trig v(pb) val={0.1*vdd} fall=1 td={c2} targ v(pa) val={0.1*vdd} rise=1 td={c2}
.meas tran bf_2 trig v(p1) val={vdd/2} fall=1 td={c2} targ v(pb) val={vdd/2} fall=1 td={c2}
.meas tran br_2 trig v(pa) val={vdd/2} rise=1 td={c2} targ v(p2) val={vdd/2} rise=1 td={c2}
.meas tran bg_3 trig v(pa) val={0.1*vdd} fall=1 td={c3} targ v(pb) val={0.1*vdd} rise=1 td={c3}
.meas tran bf_3 trig v(p1) val={vdd/2} fall=1 td={c3} targ v(pa) val={vdd/2} fall=1 td={c3}
.meas tran br_3 trig v(pb) val={vdd/2} rise=1 td={c3} targ v(p2) val={vdd/2} rise=1 td={c3}

* summing selects: the outgoing one falls after p1e and ahead of p1, stays low until
* the bank swap, and the incoming one rises with its bank select; p1t and the
* strobe's fall follow it
.meas tran sd_2 trig v(pbs) val={vdd/2} fall=1 td={c2} targ v(p1) val={vdd/2} fall=1 td={c2}
.meas tran sg_2 trig v(p1e) val={vdd/2} fall=1 td={c2} targ v(pbs) val={vdd/2} fall=1 td={c2}
.meas tran sd_3 trig v(pas) val={vdd/2} fall=1 td={c3} targ v(p1) val={vdd/2} fall=1 td={c3}
.meas tran sg_3 trig v(p1e) val={vdd/2} fall=1 td={c3} targ v(pas) val={vdd/2} fall=1 td={c3}
.meas tran sr_2 trig v(pa) val={vdd/2} rise=1 td={c2} targ v(pas) val={vdd/2} rise=1 td={c2}
.meas tran sr_3 trig v(pb) val={vdd/2} rise=1 td={c3} targ v(pbs) val={vdd/2} rise=1 td={c3}
.meas tran tg_2 trig v(pbs) val={vdd/2} fall=1 td={c2} targ v(p1t) val={vdd/2} fall=1 td={c2}
.meas tran tl_2 trig v(p1t) val={vdd/2} fall=1 td={c2} targ v(p1) val={vdd/2} fall=1 td={c2}
.meas tran tg_3 trig v(pas) val={vdd/2} fall=1 td={c3} targ v(p1t) val={vdd/2} fall=1 td={c3}
.meas tran tl_3 trig v(p1t) val={vdd/2} fall=1 td={c3} targ v(p1) val={vdd/2} fall=1 td={c3}
.meas tran kg_2 trig v(pbs) val={vdd/2} fall=1 td={c2} targ v(strobe) val={vdd/2} fall=1 td={c2}
.meas tran kg_3 trig v(pas) val={vdd/2} fall=1 td={c3} targ v(strobe) val={vdd/2} fall=1 td={c3}
.meas tran hs_2 max v(pbs) from={c2+12n} to={c2+period-20n}
.meas tran hs_3 max v(pas) from={c3+12n} to={c3+period-20n}

* 10-90 % edges of every phase output and of the strobe
.meas tran tr_p1 trig v(p1) val={0.1*vdd} rise=1 td={c2} targ v(p1) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_p1 trig v(p1) val={0.9*vdd} fall=1 td={c2} targ v(p1) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_p1b trig v(p1b) val={0.1*vdd} rise=1 td={c2} targ v(p1b) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_p1b trig v(p1b) val={0.9*vdd} fall=1 td={c2} targ v(p1b) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_p2 trig v(p2) val={0.1*vdd} rise=1 td={c2} targ v(p2) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_p2 trig v(p2) val={0.9*vdd} fall=1 td={c2} targ v(p2) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_p2b trig v(p2b) val={0.1*vdd} rise=1 td={c2} targ v(p2b) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_p2b trig v(p2b) val={0.9*vdd} fall=1 td={c2} targ v(p2b) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_p1e trig v(p1e) val={0.1*vdd} rise=1 td={c2} targ v(p1e) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_p1e trig v(p1e) val={0.9*vdd} fall=1 td={c2} targ v(p1e) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_p1eb trig v(p1eb) val={0.1*vdd} rise=1 td={c2} targ v(p1eb) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_p1eb trig v(p1eb) val={0.9*vdd} fall=1 td={c2} targ v(p1eb) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_p2e trig v(p2e) val={0.1*vdd} rise=1 td={c2} targ v(p2e) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_p2e trig v(p2e) val={0.9*vdd} fall=1 td={c2} targ v(p2e) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_p2eb trig v(p2eb) val={0.1*vdd} rise=1 td={c2} targ v(p2eb) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_p2eb trig v(p2eb) val={0.9*vdd} fall=1 td={c2} targ v(p2eb) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_pa trig v(pa) val={0.1*vdd} rise=1 td={c2} targ v(pa) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_pa trig v(pa) val={0.9*vdd} fall=1 td={c2} targ v(pa) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_pab trig v(pab) val={0.1*vdd} rise=1 td={c2} targ v(pab) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_pab trig v(pab) val={0.9*vdd} fall=1 td={c2} targ v(pab) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_pb trig v(pb) val={0.1*vdd} rise=1 td={c2} targ v(pb) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_pb trig v(pb) val={0.9*vdd} fall=1 td={c2} targ v(pb) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_pbb trig v(pbb) val={0.1*vdd} rise=1 td={c2} targ v(pbb) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_pbb trig v(pbb) val={0.9*vdd} fall=1 td={c2} targ v(pbb) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_p1t trig v(p1t) val={0.1*vdd} rise=1 td={c2} targ v(p1t) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_p1t trig v(p1t) val={0.9*vdd} fall=1 td={c2} targ v(p1t) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_pas trig v(pas) val={0.1*vdd} rise=1 td={c2} targ v(pas) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_pas trig v(pas) val={0.9*vdd} fall=1 td={c2} targ v(pas) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_pbs trig v(pbs) val={0.1*vdd} rise=1 td={c2} targ v(pbs) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_pbs trig v(pbs) val={0.9*vdd} fall=1 td={c2} targ v(pbs) val={0.1*vdd} fall=1 td={c2}
.meas tran tr_strobe trig v(strobe) val={0.1*vdd} rise=1 td={c2} targ v(strobe) val={0.9*vdd} rise=1 td={c2}
.meas tran tf_strobe trig v(strobe) val={0.9*vdd} fall=1 td={c2} targ v(strobe) val={0.1*vdd} fall=1 td={c2}

* first rise after pd leaves bank A selected
.meas tran pa_first find v(pa) at={start+period/4}
.meas tran pb_first find v(pb) at={start+period/4}

* pd with the clock running holds every output low
.meas tran hi_p1 max v(p1) from={start+6*period} to={start+7*period}
.meas tran hi_p2 max v(p2) from={start+6*period} to={start+7*period}
.meas tran hi_p1e max v(p1e) from={start+6*period} to={start+7*period}
.meas tran hi_p2e max v(p2e) from={start+6*period} to={start+7*period}
.meas tran hi_pa max v(pa) from={start+6*period} to={start+7*period}
.meas tran hi_pb max v(pb) from={start+6*period} to={start+7*period}
.meas tran hi_pas max v(pas) from={start+6*period} to={start+7*period}
.meas tran hi_pbs max v(pbs) from={start+6*period} to={start+7*period}
.meas tran hi_p1t max v(p1t) from={start+6*period} to={start+7*period}
.meas tran hi_strobe max v(strobe) from={start+6*period} to={start+7*period}

* no overlap of the switch phases or of the banks, counting the complements
.meas tran ov12 max par('min(max(v(p1),vdd-v(p1b)),max(v(p2),vdd-v(p2b)))') from=0.75u to={start+5*period}
.meas tran ovab max par('min(max(v(pa),vdd-v(pab)),max(v(pb),vdd-v(pbb)))') from=0.75u to={start+5*period}

* supply current
.meas tran irun avg i(vdut) from={c2} to={c4}
.meas tran ipd avg i(vdut) from=0.2u to=0.65u

* figures
.meas tran gap12_ns param='min(g12_2,g12_3)*1e9'
.meas tran gap12_max_ns param='max(g12_2,g12_3)*1e9'
.meas tran gap21_ns param='min(g21_2,g21_3)*1e9'
.meas tran gap21_max_ns param='max(g21_2,g21_3)*1e9'
.meas tran phi2_ns param='min(w2_2,w2_3)*1e9'
.meas tran phi1_ns param='min(w1_2,w1_3)*1e9'
.meas tran early1_ns param='min(e1_2,e1_3)*1e9'
.meas tran early1_max_ns param='max(e1_2,e1_3)*1e9'
.meas tran early2_ns param='min(e2_2,e2_3)*1e9'
.meas tran early2_max_ns param='max(e2_2,e2_3)*1e9'
.meas tran late1_ns param='min(l1_2,l1_3)*1e9'
.meas tran late2_ns param='min(l2_2,l2_3)*1e9'
.meas tran bank_gap_ns param='min(bg_2,bg_3)*1e9'
.meas tran bank_margin_ns param='min(min(min(bf_2,bf_3),br_2),br_3)*1e9'
.meas tran strobe_delay_ns param='max(s_2,s_3)*1e9'
.meas tran strobe_lead_ns param='min(sl_2,sl_3)*1e9'
.meas tran strobe_fall_lead_ns param='min(sf_2,sf_3)*1e9'
.meas tran rise_ns param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(tr_p1,tr_p1b),tr_p2),tr_p2b),tr_p1e),tr_p1eb),tr_p2e),tr_p2eb),tr_pa),tr_pab),tr_pb),tr_pbb),tr_pas),tr_pbs),tf_p1),tf_p1b),tf_p2),tf_p2b),tf_p1e),tf_p1eb),tf_p2e),tf_p2eb),tf_pa),tf_pab),tf_pb),tf_pbb),tf_pas),tf_pbs),tr_p1t),tf_p1t)*1e9'
.meas tran sum_lead_ns param='min(sd_2,sd_3)*1e9'
.meas tran sum_lag_ns param='min(sg_2,sg_3)*1e9'
.meas tran sum_skew_ns param='max(abs(sr_2),abs(sr_3))*1e9'
.meas tran tap_lag_ns param='min(tg_2,tg_3)*1e9'
.meas tran tap_lead_ns param='min(tl_2,tl_3)*1e9'
.meas tran strobe_lag_ns param='min(kg_2,kg_3)*1e9'
.meas tran strobe_edge_ns param='max(tr_strobe,tf_strobe)*1e9'
.meas tran sum_hold_v param='max(hs_2,hs_3)'
.meas tran first_bank_ok param='(pa_first>vdd/2)*(pb_first<vdd/2)'
.meas tran pd_high_v param='max(max(max(max(max(max(max(max(max(hi_p1,hi_p2),hi_p1e),hi_p2e),hi_pa),hi_pb),hi_pas),hi_pbs),hi_p1t),hi_strobe)'
.meas tran overlap_v param='ov12'
.meas tran bank_overlap_v param='ovab'
.meas tran idd_ua param='-irun*1e6'
.meas tran idd_pd_ua param='-ipd*1e6'

.end
