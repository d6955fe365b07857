* StrongARM comparator with set-reset latch
.subckt comparator vdd vss inp inn clk q qb pd

* clock gating, reset while clk or pdb is low
xpdinv pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1
xckn clk pdb vss vss vdd vdd ckn sky130_fd_sc_hd__nand2_1
xck ckn vss vss vdd vdd ck sky130_fd_sc_hd__inv_2

* input pair, lvt for overdrive at VCM = 0.81 V at ss_cold, 8 um2 each for offset
* (eight mismatch draws at tt gave -4.75 to 7.25 mV, against beyond 12 mV at 2 um2)
XM1 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail switch, sized with the pair for a decision in about 2.6 ns at ss_cold
XM3 tail ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch, om falls when inp is above inn, L = 0.5 um for matching
XM4 om op dp vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 op om dn vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 om op vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 op om vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge of outputs and of the pair drains, with 270 ns to do it
XM8 om ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 op ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 dp ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM11 dn ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The outputs are buffered before the latch. A latch gate hung directly on om and op
* couples its own state back through its gate-drain capacitance, which showed as
* several mV of hysteresis. pd forces q low.
xsetb om vss vss vdd vdd set sky130_fd_sc_hd__inv_1
xrstb op vss vss vdd vdd rst sky130_fd_sc_hd__inv_1
xlatq rst qbi pd vss vss vdd vdd qi sky130_fd_sc_hd__nor3_1
xlatqb set qi vss vss vss vdd vdd qbi sky130_fd_sc_hd__nor3_1

* output buffers
xqa qi vss vss vdd vdd qn sky130_fd_sc_hd__inv_1
xqb qn vss vss vdd vdd q sky130_fd_sc_hd__inv_2
xqba qbi vss vss vdd vdd qbn sky130_fd_sc_hd__inv_1
xqbb qbn vss vss vdd vdd qb sky130_fd_sc_hd__inv_2

* wire loads
Cwom om vss 2f
Cwop op vss 2f
Cwdp dp vss 2f
Cwdn dn vss 2f
Cwtail tail vss 2f
Cwck ck vss 3f
Cwset set vss 2f
Cwrst rst vss 2f
Cwqi qi vss 2f
Cwqbi qbi vss 2f
.ends comparator
