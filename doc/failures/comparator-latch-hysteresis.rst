Comparator latch hysteresis
===========================

The first comparator hung its NAND set-reset latch directly on the StrongARM
outputs. At tt, ``signoff sim signoff/umarel.toml comparator_tb`` gave errors =
4 of the 8 alternating +-1 mV decisions, and the input staircase first gave a
high decision at +4.25 mV.

Each NAND input couples its own output back through the gate-drain capacitance.
The latch output that has to change pushes against the StrongARM output that is
falling, and the one that stays put does not, so the latch favours its present
state by a few millivolts. An inverter now buffers each StrongARM output and a
NOR latch takes the buffered set and reset, so both outputs see the same load
whatever the latch holds. The same bench then gives errors = 0 at tt, ss_cold
and ff_hot, and the staircase threshold lies between -0.25 and 0 mV.
