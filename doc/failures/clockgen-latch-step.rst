Bank parity latches flipped within one time step
================================================

The first own latches of the clock generator passed the clock testbench, also in
a copy run with trtol 3 and a 10 ns step ceiling, but in the ``res`` deck at
trtol 3 the bank parity stuck at B in 37 of 48 cycles. Within one 0.4 ns step
the trapezoidal solution flipped the next-bank latch and the bank latch
together. Gear integration or more capacitance on the storage nodes removed it,
so this is the simulator and not the circuit.

Fix: each storage node that an inverter drives carries a small MIM unit (4 x 4
or 5 x 5 um), and the transmission-gate nodes are kept small so that no latch is
upset by charge sharing. The three latches are never open at the same time.
With that, the ``res`` deck gave no slip at trtol 3 and at trtol 7 at all three
corners, and the whole-IP runs count bank_slips (row loop_banks).
