* Switches, branches and local phase gating shared by resonator1 and resonator2

* Signal-level transmission gate
* lvt pair, because standard devices leave a dead band near VCM at ss_cold.
* W 4/8 um gives about 1 kohm at VCM there, so R_on C of a 1.1 pF feed-in is 1.1 ns
* against an OTA time constant of about 24 ns. L 0.35 um is the lvt minimum.
.subckt umarel_tg a b on onb vdd vss
XN a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP a onb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends umarel_tg

* Switch on a VCMI node (0.45 V)
* Standard NMOS has 0.7 V of overdrive or more here at every corner. Minimum L keeps
* its injected charge and its off capacitance to the summing node small.
.subckt umarel_ns a b on vss
XN a on b vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends umarel_ns

* Feed-in branch around a capacitor array (bot: driven plate, top: summing side)
* Samples sig in s (top plate to VCMI, released early by se), then dumps in d
* with the bottom plate on VCM and the top plate on the summing node (released early by de).
.subckt umarel_branch sig bot top sum vcm vcmi s sb se d db de vdd vss
XS1 sig bot s sb vdd vss umarel_tg
XS2 top vcmi se vss umarel_ns
XS3 bot vcm d db vdd vss umarel_tg
XS4 top sum de vss umarel_ns
Cwb bot vss 4f
Cwt top vss 3f
.ends umarel_branch

* Integrating bank switches
* The bank is in the OTA feedback while sel is high, from the start of phi2 to the end of the next phi1.
.subckt umarel_bank out bot top sum sel selb vdd vss
XS1 out bot sel selb vdd vss umarel_tg
XS2 top sum sel vss umarel_ns
Cwb bot vss 4f
Cwt top vss 3f
.ends umarel_bank

* AND gate with both senses
.subckt umarel_and a b y yb vdd vss
XG a b vss vss vdd vdd yb sky130_fd_sc_hd__nand2_1
XI yb vss vss vdd vdd y sky130_fd_sc_hd__inv_2
.ends umarel_and

* OR gate with both senses
.subckt umarel_or a b y yb vdd vss
XG a b vss vss vdd vdd yb sky130_fd_sc_hd__nor2_1
XI yb vss vss vdd vdd y sky130_fd_sc_hd__inv_1
.ends umarel_or

* Local phases of one resonator
* Bank-gated sample and dump phases for the C2 taps and the alternating input pair,
* and the OTA's CMFB phases, which rst forces on together so that the CMFB presets.
.subckt umarel_phases vdd vss p1 p1e p2 p2e pa pb rst
+ sa sab sea da dab dea sb sbb seb db dbb deb c1 c1b c2 c2b rstb
XSA p1 pa sa sab vdd vss umarel_and
XEA p1e pa sea seab vdd vss umarel_and
XDA p2 pa da dab vdd vss umarel_and
XFA p2e pa dea deab vdd vss umarel_and
XSB p1 pb sb sbb vdd vss umarel_and
XEB p1e pb seb sebb vdd vss umarel_and
XDB p2 pb db dbb vdd vss umarel_and
XFB p2e pb deb debb vdd vss umarel_and
XC1 p1 rst c1 c1b vdd vss umarel_or
XC2 p2 rst c2 c2b vdd vss umarel_or
XR rst vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1
Cw1 sa vss 5f
Cw2 sb vss 5f
Cw3 da vss 5f
Cw4 db vss 5f
.ends umarel_phases
