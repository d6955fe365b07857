Sequencer counted each clock edge twice
=======================================

The first ``wake`` run at tt (``signoff sim signoff/umarel.toml wake --corner tt``)
gave valid_us = 3.71, about half of the 7.5 us that 13 cycles take. The
co-simulated sequencer released pd, rst and valid after 1, 3 and 6 edges
instead of 2, 6 and 13.

Cause: the adc_bridge that feeds clk and pd_in to the sequencer had two
thresholds (0.4 and 0.6 of vdd). Between them the bridge output is unknown, so
one rising clock edge reached Icarus as 0 to x and then x to 1, which Verilog
takes as two posedges. The edge through the bench's 50 ohm source and the clock
generator's input was slow enough for both events to be seen.

Fix: one threshold at vdd/2 for both levels. A plain run of the same deck then
released pd, rst and valid at edges 2, 6 and 13 after the first edge that saw
pd_in low.
