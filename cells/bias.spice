* UMAREL bias, a beta multiplier with a latched start-up

* Weak-inversion beta multiplier with 5 uA a branch at tt. Its current is n UT ln(8) / R,
* so it follows absolute temperature (6.9 uA at ss_cold, 13.9 uA at ff_hot for 10 uA at
* tt) while the OTA's gm moves far less. Units are nfet 4/2 and lvt pfet 4/2. The PMOS
* are lvt because a PMOS and an NMOS gate voltage must fit in 1.62 V at -40 C.
.subckt bias vdd vss pd ib1 ib2

* power-down complement
XMPD0 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPD1 pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core, K = 8, 19.1 um of res_high_po trimmed for 10 uA outputs at tt
XM1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_0 pb n1 rs vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_1 pb n1 rs vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_2 pb n1 rs vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_3 pb n1 rs vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_4 pb n1 rs vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_5 pb n1 rs vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_6 pb n1 rs vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_7 pb n1 rs vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 rs vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
XM3 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 n1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* outputs, two units each for the OTA bias diodes
XMO1_0 ib1 n1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1_1 ib1 n1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2_0 ib2 n1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2_1 ib2 n1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up latch
* While run is low, st is high and a weak stack (four 0.42/10 devices, an eighth of
* XM6) pulls current out of pb. Once the core carries its own current, the three-unit
* copy XM5 overpowers XM6, run goes high and the kick is off, with no static current.
* The kick alone, copied three times, stays below XM6, so the latch cannot flip before
* the core holds itself, which it does from about 0.8 V at ss_cold.
* The two MIM units start the latch in the kick state on a slow ramp. Without them the
* well junctions of XM5 pull run up with vdd and the core stays off at ss_cold.
* pd pulls run low, so the kick is armed again for the next wake-up.
XM5_0 run pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5_1 run pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5_2 run pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 run st vss vss sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 st run vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 st run vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0 pb st kick0 vss sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1 kick0 st kick1 vss sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 kick1 st kick2 vss sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 kick2 st kick3 vss sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4 kick3 pdb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCS0 run vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCS1 st vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* power-down clamps, minimum size
XMQ0 pb pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ1 n1 pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ2 run pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, the outputs run to both OTAs
Cwn1 n1 vss 5f
Cwpb pb vss 5f
Cwrs rs vss 3f
Cwrun run vss 2f
Cwst st vss 2f
Cwpdb pdb vss 2f
Cwib1 ib1 vss 10f
Cwib2 ib2 vss 10f
.ends bias
