Early phase window missed at ss_cold
====================================

The early phases p1e and p2e must fall 2 to 5 ns before p1 and p2 at every
corner. The first clock generator took the early delay from a res_high_po and
MIM RC section read by a kit inverter, and built p1 as x1 or delayed x1 (NOR2)
and p1e as x1 and delayed x1 (NAND2). ``signoff sim signoff/umarel.toml
clockgen_tb`` gave early1_ns = 3.68 at tt, 5.58 at ss_cold and 2.73 at ff_hot,
so ss_cold was over the window.

The RC itself moves only about 20 % each way between the corners. The rest came
from the logic. A kit inverter on a slow ramp switches late at ss_cold, because
both its nfet_01v8 and its hvt pfet are close to threshold at 1.62 V and -40 C,
and the NOR2 path through two series hvt pfets was 0.3 to 0.6 ns slower than the
NAND2 path. Turning the ramp around made it worse (7.7 ns at ss_cold).

The receiver is now an lvt inverter (nfet_01v8_lvt and pfet_01v8_lvt, L = 0.35
um), p1 follows the delayed edge alone, and p1e is x1 and delayed x1 and p1,
which also makes p1e rise after p1. With the resistor shortened from 43 um to
38 um the same bench gives early1_ns = 3.22 at tt, 4.12 at ss_cold and 2.48 at
ff_hot. With the passives against the transistors (ss with res and cap low, ff
with them high, run outside signoff by editing the run deck's includes) it gives
2.50 and 4.16 ns.
