Resonator notch moved by a y(n-1) term
======================================

The ``res`` bench rings resonator 1 alone (its OTA, banks, taps and the real clock
generator) after a one-cycle input impulse and fits y(n) = alpha y(n-1) + beta y(n-2)
to 44 held states. The notch moves by about -alpha fs / 4 pi.

With ngspice's default trtol of 7 the first runs gave alpha = 1.9e-4 (-27 Hz) at tt
and -84 Hz at ss_cold, but at ff_hot the clock generator's kit flip-flop flipped
within one time step and toggled the bank parity on both clock edges, so the
resonator did not ring. With ``.options trtol=1`` the divider is right at every
corner, and the fit gives (``signoff sim signoff/umarel.toml res --corner C``):

=========  ========  ========  ==============
corner     alpha     beta      notch shift
=========  ========  ========  ==============
tt         -0.0245   -0.971    +3.60 kHz
ss_cold    -0.0120   -0.986    +1.74 kHz
ff_hot     -0.0203   -0.976    +2.98 kHz
=========  ========  ========  ==============

The coupling through an off bank is under 0.01 fF in the schematic, so the charge
came from the bank swap. Two orders were wrong. At the fall of phi1 the gates that
release on the output side (C2 sampling, resonator 2's sampling of resonator 1,
the CMFB share switches) kicked the OTA outputs while the outgoing bank was still
closed, and its summing switch opened about 1 ns later and froze the disturbed
summing node in the OTA's 1.8 pF input capacitance, which handed it to the next
bank. The bank's output gate also opened before its summing switch.

Fix: each bank's summing switch has its own select (pas, pbs) from the clock
generator. It falls after p1e and 2.4 to 3.2 ns ahead of p1 in the bank's last
phi1, and rises with the bank select. The output gate opens later, at the bank
select's fall in the gap. With that alone a y(n-1) term of about +150 Hz was left
at ss_cold: releasing the top plate of resonator 2's tap on resonator 1 at p1e
kicked resonator 1's output while its bank was still closed (the same alpha at
half the clock rate, so not settling). That top plate is now released by p1t,
p1 gated by the summing selects, which falls after them and still ahead of p1,
so the tap keeps bottom-plate sampling. With the final logic (hvt pmos, see
``logic-powerdown-leak.rst``) the ``res`` fit of the CI run (``signoff run
signoff/umarel.toml -j 2`` in a clean clone) gives:

=========  =========  ========  ==============
corner     alpha      beta      notch shift
=========  =========  ========  ==============
tt         +0.00090   -0.998    -131 Hz
ss_cold    +0.00140   -0.999    -203 Hz
ff_hot     +0.00088   -0.998    -128 Hz
=========  =========  ========  ==============

The row res_notch (within 0.4 kHz) is met. The clock testbench holds the order
(rows clock_sum_lead, clock_sum_lag and clock_tap_lag). The remaining alpha of
under 0.001 is thought to come from C2's own top-plate release and the summing
switch's own charge injection; neither was moved.
