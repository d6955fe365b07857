* Switches and branches shared by resonator1 and resonator2

* Signal-level transmission gate
* lvt pair, because standard devices leave a dead band near VCM at ss_cold.
* L 0.35 um is the lvt minimum. Each branch sizes it for its own capacitor.
.subckt umarel_tg a b on onb vdd vss wn=4 wp=8
XN a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP a onb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends umarel_tg

* Switch on a VCMI node (0.45 V)
* Standard NMOS has only 0.30 V of overdrive here at ss_cold, 0.55 V at tt and 0.78 V
* at ff_hot (ota_step, the bank's 8 um summing switch at 1 uA). Minimum L keeps its
* injected charge and its off capacitance to the summing node small.
.subckt umarel_ns a b on vss w=2
XN a on b vss sky130_fd_pr__nfet_01v8 L=0.15 W={w} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends umarel_ns

* Feed-in branch around a capacitor array (bot: driven plate, top: summing side)
* Samples sig in s (top plate to VCMI, released early by se), then dumps in d
* with the bottom plate on VCM and the top plate on the summing node (released early by de).
* The defaults suit the feed-ins of 1.1 pF and less: about 1.6 kohm in all at ss_cold
* (the bank switch's 990 ohm in ota_step, scaled to these widths), so R_on C is under
* a tenth of the OTA's closed-loop time constant (30.6 ns at ss_cold in ota_step).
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
* Its R_on sits inside the feedback loop. ota_step reads 990 ohm for the gate and the
* summing switch in series at ss_cold, 479 ohm at tt and 386 ohm at ff_hot.
* The summing switch has its own select, which opens it inside the bank's last phi1,
* after p1e and ahead of every output-side release. Charge that reaches the summing node
* while the bank is still closed would otherwise be handed to the next bank.
.subckt umarel_bank out bot top sum sel selb ssel vdd vss
XS1 out bot sel selb vdd vss umarel_tg wn=12 wp=12
XS2 top sum ssel vss umarel_ns w=8
Cwb bot vss 4f
Cwt top vss 3f
.ends umarel_bank
