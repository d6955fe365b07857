* UMAREL analog core
.include sc_parts.spice
.include capacitors.spice
.include resonator1.spice
.include resonator2.spice

.subckt umarel_core vdd vss inp inn vrefp vrefn vcm vcmi clk pd rst dout
XBIAS vdd vss pd ib1 ib2 bias
XCLK vdd vss clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab pb pbb pas pbs p1t strobe clockgen
XPH vdd vss p1 p1eb p2 p2eb pa pab pb pbb rst
+ sa sab sea da dab dea sb sbb seb db dbb deb c1 c1b c2 c2b rstb phases
XR1 vdd vss inp inn dac1p dac1n dac2p dac2n y1p y1n ib1 vcm vcmi
+ p1 p1b p2 p2b p1e p2e pa pab pb pbb pas pbs
+ sa sab sea da dab dea sb sbb seb db dbb deb c1 c1b c2 c2b rst rstb pd resonator1
XR2 vdd vss inp inn y1p y1n dac1p dac1n dac2p dac2n y2p y2n ib2 vcm vcmi
+ p1 p1b p2 p2b p1e p2e p1t pa pab pb pbb pas pbs
+ sa sab sea da dab dea sb sbb seb db dbb deb c1 c1b c2 c2b rst rstb pd resonator2
XCMP vdd vss y2p y2n strobe q qb pd comparator
XDAC vdd vss q qb p2e p2eb pd vrefp vrefn dac1p dac1n dac2p dac2n dac
XOUT q vss vss vdd vdd dout sky130_fd_sc_hd__buf_2

* clock and reference routing across the core
Cwq q vss 10f
Cwd1 dac1p vss 30f
Cwd2 dac1n vss 30f
Cwd3 dac2p vss 30f
Cwd4 dac2n vss 30f
Cws strobe vss 10f
Cwpas pas vss 20f
Cwpbs pbs vss 20f
Cwp1t p1t vss 10f
.ends umarel_core
