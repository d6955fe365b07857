* UMAREL OTA common-mode feedback

* Switched-capacitor CMFB. Cr is charged to vcm - cmref in p2 and shared with Cs in
* p1. With p1 and p2 both high (reset), Cs and Cr sit across vcm and cmref, which
* presets the loop and pulls the outputs to vcm.
.subckt ota_cmfb vdd vss outp outn vcm ctrl cmref p1 p1b p2 p2b pd pdb

* sense capacitors, two units a side, bottom plates on the outputs
* 300 fF in all against about 700 fF of sink gates on ctrl
XCSp0 ctrl outp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCSp1 ctrl outp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCSn0 ctrl outn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCSn1 ctrl outn sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* refresh capacitors, one unit a side, about a third of the error removed each cycle
XCRp rbp rap sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCRn rbn ran sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* refresh in p2, lvt gates of 1 um, R_on C under 1 ns
XMVpN rap p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVpP rap p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRpN rbp p2 cmref vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRpP rbp p2b cmref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVnN ran p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVnP ran p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRnN rbn p2 cmref vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRnP rbn p2b cmref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* share in p1
XMOpN rap p1 outp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOpP rap p1b outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCpN rbp p1 ctrl vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCpP rbp p1b ctrl vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOnN ran p1 outn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOnP ran p1b outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCnN rbn p1 ctrl vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCnP rbn p1b ctrl vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs held at vcm in power-down, as reset holds them
XMHpN outp pd vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHpP outp pdb vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHnN outn pd vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHnP outn pdb vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota_cmfb
