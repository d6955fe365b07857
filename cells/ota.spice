* UMAREL OTA, amplifier with its CMFB

.subckt ota vdd vss inp inn outp outn ib vcm p1 p1b p2 p2b pd

* power-down complement
XMPD0 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPD1 pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XA vdd vss inp inn outp outn ib ctrl cmref pd pdb ota_amp
XF vdd vss outp outn vcm ctrl cmref p1 p1b p2 p2b pd pdb ota_cmfb
.ends ota
