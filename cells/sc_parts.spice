* Switches, branches and local phase gating shared by resonator1 and resonator2

* Signal-level transmission gate
* lvt pair, because standard devices leave a dead band near VCM at ss_cold.
* L 0.35 um is the lvt minimum. Each branch sizes it for its own capacitor.
.subckt umarel_tg a b on onb vdd vss wn=4 wp=8
XN a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP a onb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends umarel_tg

* Switch on a VCMI node (0.45 V)
* Standard NMOS has 0.7 V of overdrive or more here at every corner. Minimum L keeps
* its injected charge and its off capacitance to the summing node small.
.subckt umarel_ns a b on vss w=2
XN a on b vss sky130_fd_pr__nfet_01v8 L=0.15 W={w} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends umarel_ns

* Feed-in branch around a capacitor array (bot: driven plate, top: summing side)
* Samples sig in s (top plate to VCMI, released early by se), then dumps in d
* with the bottom plate on VCM and the top plate on the summing node (released early by de).
* The defaults suit the feed-ins of 1.1 pF and less: about 1.2 kohm in all at ss_cold,
* so R_on C is under a tenth of the OTA's 21 ns closed-loop time constant.
.subckt umarel_branch sig bot top sum vcm vcmi s sb se d db de vdd vss wn=8 wp=8 wns=4
XS1 sig bot s sb vdd vss umarel_tg wn={wn} wp={wp}
XS2 top vcmi se vss umarel_ns w={wns}
XS3 bot vcm d db vdd vss umarel_tg wn={wn} wp={wp}
XS4 top sum de vss umarel_ns w={wns}
Cwb bot vss 4f
Cwt top vss 3f
.ends umarel_branch

* Integrating bank switches
* The bank is in the OTA feedback while sel is high, from the start of phi2 to the end of the next phi1.
* Its R_on sits inside the feedback loop, so it is kept near 400 ohm at ss_cold.
.subckt umarel_bank out bot top sum sel selb vdd vss
XS1 out bot sel selb vdd vss umarel_tg wn=12 wp=12
XS2 top sum sel vss umarel_ns w=8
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
