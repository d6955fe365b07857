* UMAREL OTA, a PMOS-input folded cascode with switched-capacitor CMFB

* Core amplifier. ctrl is the CMFB input, cmref the voltage ctrl must hold when the
* outputs sit at vcm. Current units are 5 uA: pfet 10/1, lvt cascode 5/1, sink 4/2, NMOS cascode 2/1.
.subckt ota_amp vdd vss inp inn outp outn ib ctrl cmref pd pdb

* bias diode, two units for the 10 uA from the bias block
* Regular pfet for every PMOS source: at 0.25 V of drain voltage it gives several times
* the output resistance of the lvt device.
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* PMOS cascode gate
* A two-unit lvt stack at 2.5 uA copies the cascode gate-source voltage, and the
* 120 um resistor sets the drain voltage of the output sources. ota_ac reads 0.19 V
* at ss_cold, 0.25 V at tt and 0.32 V at ff_hot.
XMC0 pa pa pa1 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1 pa1 pa vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRC pa vbpc vss sky130_fd_pr__res_high_po w=0.35 l=120
XMC2 vbpc cmref pc1 vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3 pc1 cmref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascode gate and cmref
* The sink replica runs under a cascode replica at the drain voltage of the real
* sinks, so the current balance holds ctrl close to cmref. ota_ac reads ctrl - cmref
* of -3.4 mV at ss_cold, -1.3 mV at tt and +0.7 mV at ff_hot.
* The 75 um resistor drops 0.38 V at 5 uA.
XMD0 vbnc ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRD vbnc cmref vss sky130_fd_pr__res_high_po w=0.35 l=75
XMD1 cmref vbnc nrep vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 nrep cmref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 20 units for 100 uA
XMT tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* input pair, 18 lvt fingers a side
* Wide enough for weak inversion, 0.55 mS at ss_cold. L 1 um keeps the drain
* conductance at the folding nodes low. Bodies on the tail in their own well.
XMIP foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=180 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8
XMIN foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=180 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8

* output sources and PMOS cascodes, six units a side for 30 uA
XMSp topp ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMKp outp vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMSn topn ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMKn outn vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* NMOS cascodes, six units a side
XMAp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMAn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* sinks, 16 units a side for 50 + 30 uA, half of them under CMFB control
XMFp foldp cmref vss vss sky130_fd_pr__nfet_01v8 L=2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMGp foldp ctrl vss vss sky130_fd_pr__nfet_01v8 L=2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMFn foldn cmref vss vss sky130_fd_pr__nfet_01v8 L=2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMGn foldn ctrl vss vss sky130_fd_pr__nfet_01v8 L=2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* power-down clamps, minimum size
XMQ0 ib pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ1 vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ2 cmref pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ3 ctrl pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ota_amp
