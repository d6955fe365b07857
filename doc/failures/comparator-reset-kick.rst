Comparator reset moved resonator 2's notch
==========================================

The comparator hangs on resonator 2's outputs and is clocked by the strobe from
the clock generator. The strobe rises at the end of phi2, so the comparator
decides while resonator 2 is still in feedback and before any phi1 switch loads
it. The strobe's fall resets the comparator. In the first clock generator the
strobe was x1 buffered, so it fell as soon as clk rose.

Cause
-----

The reset precharges the StrongARM's outputs and pair drains to the supply. The
side that had regenerated low jumps by almost the full supply, and the step
couples through the input pair's gate capacitance onto resonator 2's outputs. The
old strobe fell 1.1 to 1.3 ns before the outgoing bank's summing select
(``strobe_lag_ns`` = -1.31 ns at tt, from ``signoff sim signoff/umarel.toml
clockgen_tb --corner tt`` on the old cell). The kick therefore reached resonator
2's outputs while that bank was still closed. It was frozen on the summing node
and handed to the next bank, the mechanism of ``resonator-notch-shift.rst``.
Because the kick follows the decision, and so the sign of the last state, it acts
as a y(n-1) term.

No bench measured resonator 2 at the time. The ``res2`` bench now rings resonator
2 behind resonator 1 with the real clock generator, phase block, bias and
comparator. Resonator 1's input and the DAC lines rest at VCM. The impulse is one
phi1 of resonator 2's own input, which one of its alternating input pairs samples
and dumps a cycle later, and the fit starts with the state held after that dump.
Resonator 1 keeps ringing at about 1 mV after its reset and feeds resonator 2 at
its resonance, so the post script takes the known feed c y1(n-1) out before the
fit (c = 1/3 from the capacitor units). Without that step the unrepaired run below
gave -783 Hz in place of -629 Hz.

Fix
---

The strobe is now x1 or p1t (a NOR2 and an inverter in the clock generator). It
still rises with x1, so the decision time is unchanged (the strobe leads p1 by
3.70 ns at tt, 3.71 ns before). It falls with p1t, which falls once the outgoing
summing select is down and still ahead of p1. Row ``clock_strobe_lag`` holds the
order at every corner.

The figures come from ``signoff sim signoff/umarel.toml BENCH --corner C
--samples 0``, the unrepaired one with the old clock generator at tt:

=============  ===============  =========  ==============
run            strobe_lag_ns    alpha      notch shift
=============  ===============  =========  ==============
tt, before     -1.31            +0.00433   -629 Hz
tt             +0.43            +0.00033   -48 Hz
ss_cold        +0.76            -0.00062   +90 Hz
ff_hot         +0.32            +0.00055   -79 Hz
=============  ===============  =========  ==============

With three mismatch samples at tt (``--samples 3``) the notch shift lies between
-51 and -35 Hz, inside the 400 Hz of row ``res2_notch``. Resonator 1's ``res``
bench still gives -166 Hz at tt. ``comparator_tb``, which makes its own strobe,
gives errors = 0 and a decision in 1.36 ns at tt.
