* Bootstrapped input sampling switch

* The boot capacitor is charged to vdd while s is low and then placed between sig and
* the switch gate while s is high, so the switch sees about vdd from gate to source
* whatever the input. pd pulls the gate to vss. The phases must be held in their hold
* state (s low) during pd, as the clock generator does, so that no path is left on.
.subckt bootstrap vdd vss pd sig bot s sb

* sampling switch
* Standard nfet at minimum L: with about vdd of gate drive it reaches about 170 ohm
* at ss_cold (0.8 V overdrive), and the 1 kohm source dominates the settling anyway.
XMS bot g sig vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* boot capacitor
* 200 fF is about ten times the gate node (switch gate and four drains), so charge
* sharing costs under a tenth of vdd and varies little with the input.
XCB top cb sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* hold: charge the capacitor to vdd
* The pmos bodies sit on the boosted node. It dips below vdd at each turn-on at ff_hot
* and when pd rises in phi1 (stress), which forward-biases XMC's source.
XMC top g vdd top sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB cb sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate discharge with a cascode
* The cascode keeps the boosted gate (2.86 V at tt, 3.09 V at ff_hot in the stress
* bench) off a single drain. A small discharge path closes the switch in about 1 ns,
* inside the 3 ns phase gap.
XMK g vdd x vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD x sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP x pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68

* track: place the capacitor between sig and the gate
* n follows the bottom plate through XM8, so XMT sees at most about 2 V from gate to source.
XMT g n top top sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI cb g sig vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 n s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
XM8 n s cb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
.ends bootstrap
