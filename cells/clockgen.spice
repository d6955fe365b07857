* Two-phase non-overlapping clock with early phases, bank selects and comparator strobe
.subckt clockgen vdd vss clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab pb pbb strobe

* input buffers
xclkin clk vss vss vdd vdd clkn sky130_fd_sc_hd__inv_2
xclkbuf clkn vss vss vdd vdd ck sky130_fd_sc_hd__inv_2
xpdinv pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1

* phase 1 gate, held off by delayed phase 2 and by pd
xgate1 ck f2 pd vss vss vdd vdd x1 sky130_fd_sc_hd__nor3_1
xinv1 x1 vss vss vdd vdd x1n sky130_fd_sc_hd__inv_1

* The early delay is a poly-resistor and MIM section because gate delays spread about
* 2.8 times between ss_cold and ff_hot and cannot hold a 2 to 5 ns window. About 39 k
* and 100 fF give 3.2 ns at tt. The receiver is an lvt inverter, since kit cells switch
* late on a slow ramp at ss_cold. It is small so that it adds little to the 100 fF.
xe1drv x1n vss vss vdd vdd e1a sky130_fd_sc_hd__inv_2
xe1res e1a e1b vss sky130_fd_pr__res_high_po w=0.35 l=38
xe1cap e1b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XM1 x1dn e1b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 x1dn e1b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p1 follows the delayed edge, p1e = x1 and delayed x1
* p1e also waits for p1b to fall, so it never rises ahead of p1.
xsel1 x1dn vss vss vdd vdd u1 sky130_fd_sc_hd__inv_1
xsel1e x1dn x1n p1b vss vss vdd vdd v1 sky130_fd_sc_hd__nor3_1

* phase 2 gate, held off by phase 1 and until the new bank select is up
xgate2 clkn p1 nready vss vss vdd vdd x2 sky130_fd_sc_hd__nor3_1
xinv2 x2 vss vss vdd vdd x2n sky130_fd_sc_hd__inv_1

* early delay of phase 2, as for phase 1
xe2drv x2n vss vss vdd vdd e2a sky130_fd_sc_hd__inv_2
xe2res e2a e2b vss sky130_fd_pr__res_high_po w=0.35 l=38
xe2cap e2b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XM3 x2dn e2b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 x2dn e2b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p2 and p2e
xsel2 x2dn vss vss vdd vdd u2 sky130_fd_sc_hd__inv_1
xsel2e x2dn x2n p2b vss vss vdd vdd v2 sky130_fd_sc_hd__nor3_1

* gap delay from p2 back to the phase 1 gate, with the early RC 4 ns at ff_hot
xf2dly p2 vss vss vdd vdd f2 sky130_fd_sc_hd__clkdlybuf4s50_1

* cycle parity, A when par is high
xdiv ck parn pdb vss vss vdd vdd par parn sky130_fd_sc_hd__dfrbp_1

* The divider toggles on the clk rise while p1 is still high. The latch passes the new
* parity only once p1 is low, so the bank selects change inside the p1-to-p2 gap.
* After pd falls, pb comes up at once as if the last cycle had been B, and the first
* clk rise selects A. If pd falls while clk is high, p2 also comes up for the rest of
* that phase.
xbank par p1 pdb vss vss vdd vdd bank bankn sky130_fd_sc_hd__dlrbn_1

* bank selects, break before make, the delay cells give 0.5 ns of break at ff_hot
xgatea bankn pbf pd vss vss vdd vdd ga sky130_fd_sc_hd__nor3_1
xgateb bank paf pd vss vss vdd vdd gb sky130_fd_sc_hd__nor3_1
xpadly pa vss vss vdd vdd paf sky130_fd_sc_hd__clkdlybuf4s50_1
xpbdly pb vss vss vdd vdd pbf sky130_fd_sc_hd__clkdlybuf4s50_1

* p2 waits until the select that matches the parity is high
xready pa par pb parn vss vss vdd vdd nready sky130_fd_sc_hd__a22oi_1

* strobe while clk is low and p2 is down
xstb ck p2 pd vss vss vdd vdd sn sky130_fd_sc_hd__nor3_1
xstbi sn vss vss vdd vdd sm sky130_fd_sc_hd__inv_1
xstbo sm vss vss vdd vdd strobe sky130_fd_sc_hd__inv_2

* output drivers, clkinv_4 for edges under 2 ns into 250 fF at ss_cold
xp1i u1 vss vss vdd vdd u1n sky130_fd_sc_hd__inv_1
xp1 u1n vss vss vdd vdd p1 sky130_fd_sc_hd__clkinv_4
xp1b u1 vss vss vdd vdd p1b sky130_fd_sc_hd__clkinv_4
xp1ei v1 vss vss vdd vdd v1n sky130_fd_sc_hd__inv_1
xp1e v1n vss vss vdd vdd p1e sky130_fd_sc_hd__clkinv_4
xp1eb v1 vss vss vdd vdd p1eb sky130_fd_sc_hd__clkinv_4
xp2i u2 vss vss vdd vdd u2n sky130_fd_sc_hd__inv_1
xp2 u2n vss vss vdd vdd p2 sky130_fd_sc_hd__clkinv_4
xp2b u2 vss vss vdd vdd p2b sky130_fd_sc_hd__clkinv_4
xp2ei v2 vss vss vdd vdd v2n sky130_fd_sc_hd__inv_1
xp2e v2n vss vss vdd vdd p2e sky130_fd_sc_hd__clkinv_4
xp2eb v2 vss vss vdd vdd p2eb sky130_fd_sc_hd__clkinv_4
xpab ga vss vss vdd vdd pab sky130_fd_sc_hd__clkinv_4
xpai ga vss vss vdd vdd gan sky130_fd_sc_hd__inv_1
xpa gan vss vss vdd vdd pa sky130_fd_sc_hd__clkinv_4
xpbb gb vss vss vdd vdd pbb sky130_fd_sc_hd__clkinv_4
xpbi gb vss vss vdd vdd gbn sky130_fd_sc_hd__inv_1
xpb gbn vss vss vdd vdd pb sky130_fd_sc_hd__clkinv_4

* wire loads
Cwck ck vss 4f
Cwclkn clkn vss 4f
Cwx1 x1 vss 3f
Cwx2 x2 vss 3f
Cwx1n x1n vss 3f
Cwx2n x2n vss 3f
Cwx1dn x1dn vss 2f
Cwx2dn x2dn vss 2f
Cwu1 u1 vss 3f
Cwv1 v1 vss 3f
Cwu2 u2 vss 3f
Cwv2 v2 vss 3f
Cwf2 f2 vss 2f
Cwpar par vss 3f
Cwbank bank vss 2f
Cwga ga vss 3f
Cwgb gb vss 3f
Cwnr nready vss 3f
Cwsm sm vss 2f
.ends clockgen
