* 1-bit reference DAC for both resonators, dac2 one cycle behind dac1

* The logic pmos are hvt, as in the kit cells, because standard pmos leak about 0.1 uA
* in pd at ff_hot.

* Gate drive of one line pair. s and sn switch the straight set (vrefp on the p line),
* t and tn the crossed set. The nor that makes s waits for t to fall, and the nand that
* makes tn waits for sn to rise, so one set is off before the other starts to turn on.
* Each set is turned on through a weak stack and off through a strong one, so the other
* set's gates are already at the rails when the slow edge gets going.
.subckt dac_drive db pd pdb s sn t tn vdd vss

* s = nor(db, t, pd), pull-up of 0.42/0.5 um in series for a rise of about 6 ns
XMSN1 s db vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMSN2 s t vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMSN3 s pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMSP1 sa pd vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2 sb db sa vdd sky130_fd_pr__pfet_01v8_hvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP3 s t sb vdd sky130_fd_pr__pfet_01v8_hvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sn, into two 12 um pmos gates (about 90 fF), rising in 0.2 ns so the straight set is
* off before tn moves
XMSIN sn s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSIP sn s vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* tn = nand(db, sn, pdb), pull-down of 0.42/0.5 um in series for a fall of about 2 ns
XMTP1 tn db vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP2 tn sn vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP3 tn pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN1 ta pdb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN2 tb db ta vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN3 tn sn tb vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t, into two 4 um nmos gates
XMTIN t tn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMTIP t tn vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cws s vss 3f
Cwsn sn vss 3f
Cwt t vss 3f
Cwtn tn vss 3f
.ends dac_drive

.subckt dac vdd vss q qb p2e p2eb pd vrefp vrefn dac1p dac1n dac2p dac2n

* power-down inverter
XMPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Held decision, a latch that is open while p2e is high and stores qb in x. q changes only
* after the strobe, which follows the fall of p2, and p2e falls 2 to 5 ns ahead of p2. So q
* is steady for the whole time the latch is open, and the held value does not depend on
* exactly where either p2e edge is resolved. dac2 changes early in phi2, when no DAC
* capacitor is on its lines.
XMLIP1 lia q vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMLIP2 x p2eb lia vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMLIN2 x p2e lib vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMLIN1 lib q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* y = nor(x, pd), so pd leaves x high (qb of a low decision) with the latch closed
XMLYN1 y x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLYN2 y pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLYP1 lyc pd vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLYP2 y x lyc vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clocked feedback, on while p2e is low
XMLFP1 lfa y vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLFP2 x p2e lfa vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLFN2 x p2eb lfb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLFN1 lfb y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate drives, pd turns both sets off
XD1 qb pd pdb s1 s1n t1 t1n vdd vss dac_drive
XD2 x pd pdb s2 s2n t2 t2n vdd vss dac_drive

* Reference switches are lvt transmission gates because standard devices leave a dead
* band at VCM +- 0.3 V at ss_cold. The nmos carries vrefn and the pmos vrefp. The pmos is
* three times wider, so both levels see about 600 ohm at tt and at most 800 ohm at ss_cold.

* dac1, vrefp on dac1p when q is high
XM1 vrefp s1 dac1p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 vrefp s1n dac1p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3 vrefn s1 dac1n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 vrefn s1n dac1n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5 vrefn t1 dac1p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 vrefn t1n dac1p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM7 vrefp t1 dac1n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 vrefp t1n dac1n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* dac2, vrefp on dac2p when the held decision is high
XM9 vrefp s2 dac2p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 vrefp s2n dac2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM11 vrefn s2 dac2n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 vrefn s2n dac2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM13 vrefn t2 dac2p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14 vrefn t2n dac2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM15 vrefp t2 dac2n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM16 vrefp t2n dac2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wire loads, the outputs run to both sides of a resonator
Cwd1p dac1p vss 10f
Cwd1n dac1n vss 10f
Cwd2p dac2p vss 10f
Cwd2n dac2n vss 10f
Cwx x vss 2f
Cwy y vss 1f
Cwpdb pdb vss 2f
.ends dac
