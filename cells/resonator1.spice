* Resonator 1: double-delay resonator y(n) = -y(n-2) + a1 u(n) + b1 v(n-1)
* Needs cells/sc_parts.spice; the OTA and res1_array come from the cell library.

.subckt resonator1 vdd vss inp inn dac1p dac1n dac2p dac2n outp outn ib vcm vcmi
+ p1 p1b p2 p2b p1e p2e pa pab pb pbb pas pbs
+ sa sab sea da dab dea sb sbb seb db dbb deb c1 c1b c2 c2b rst rstb pd
XOTA vdd vss sumn sump outp outn ib vcm c1 c1b c2 c2b pd ota
XARR vdd vss outp outn sump sumn inbp inbn dac1p dac1n vcm vcmi p1 p1b p1e p2 p2b p2e
+ pa pab pb pbb pas pbs sa sab sea da dab dea sb sbb seb db dbb deb rst rstb res1_array

* bootstrapped input sampling switches onto the input capacitors' bottom plates
XSP vdd vss pd inp inbp p1 p1b bootstrap
XSN vdd vss pd inn inbn p1 p1b bootstrap
.ends resonator1
