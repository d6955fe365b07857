Power-down current of the rebuilt logic
=======================================

When the clock generator and the phase gating were rebuilt from own gates, their
pmos were standard-Vt devices. The ``pd`` bench at ff_hot (``signoff sim
signoff/umarel.toml pd --corner ff_hot``) then gave 4.54 uA with the clock
stopped, against 0.13 uA with the kit cells and a row limit of 5 uA. The drivers'
wide pmos, off with zero gate-source voltage at 85 C, carried most of it.

Fix: every logic pmos of the clock generator, the phase gating and the DAC is
pfet_01v8_hvt, as in the kit cells. The same run gave 1.58 uA, and every clock row
still holds at the three corners (slowest edge 1.78 ns at ss_cold against 2 ns).
The rest is above the 0.13 uA of the first circuit and has not been traced yet.
