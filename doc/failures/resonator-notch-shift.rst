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

This is the case of a fixed coupling from an OTA output to its own summing node,
about 2 % of CI, far over the 5 fF (0.2 %) budget. In the schematic the coupling
through an off bank is under 0.01 fF, so the charge must come from the bank swap:
the old bank's switches open while the OTA output still holds y(n-1), and the
summing node carries about 1.8 pF of OTA input capacitance, which keeps any charge
left there and hands it to the next bank. The cause is not confirmed yet, and the
fix is open: the row res_notch stays in ``signoff/pending`` with these figures.
The trtol = 7 figures were an artefact of the time step. The mod and wake benches
run with a trtol of 3 (their XSPICE bridges would force 1), and the
clock generator's own benches with 1.
