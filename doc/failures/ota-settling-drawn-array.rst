Settling on the drawn array at ss_cold
======================================

ota_step now simulates resonator 1 itself, on its extracted array and with its own
clock generator, bootstrapped switches and bank switches, and steps it from -0.5 V
to +0.5 V through its double-delay tap. At ss_cold
(``signoff sim signoff/umarel.toml ota_step --corner ss_cold --samples 0``) it gives
settle_ns = 259.7 against the 240 ns of ota_settling, with tau_ns = 30.6 and
slew_v_us = 16.4. The same deck gives 198.3 ns at tt and 161.2 ns at ff_hot.

Cause
-----

The earlier deck loaded the OTA with 0.2 pF estimates on each node and 20 um rig
switches. A scratch copy of that deck on the same extracted OTA gives 189.5 ns at
ss_cold, with tau_ns = 21.9. In the new deck the slewing is over about 60 ns after
phi2 rises, and the error then falls with a time constant near 30 ns, so the longer
linear settling is what costs the time.

The switches account for little of it. In scratch copies of the ss_cold run,
doubling the width of every dump switch of the array (C2 taps, input and DAC
feed-ins) gives 251.2 ns, and doubling the bank switches gives 265.7 ns, because
their gate and junction capacitance sits on the same nodes. What remains is the
plate capacitance that the array's shields put on the summing nodes and the CI
bottom plates, which lowers the feedback factor and adds to the output load.

Status
------

The OTA and the array are unchanged, and ota_settling stays missed at ss_cold
until one of them is reworked for this load.
