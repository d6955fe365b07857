The wake bench lost its common-mode figures once it wrote waveforms
===================================================================

A ``.control`` block was added to the wake bench so that it writes ``wake.txt`` for
the datasheet's wake-up curve. The next run at tt printed valid_us but voided the
run: the four common-mode measures failed with "no such vector", and the rows
wake_time, wake_stretch, wake_cmfb and wake_bias got no value.

Cause
-----

The measures averaged an expression, ``avg par('(v(a)+v(b))/2')``. In batch mode
without a control block ngspice evaluates it, but when the analysis is started by
``run`` inside a ``.control`` block the expression's temporary vector is not found.

Fix
---

Each output is averaged on its own and the common modes are formed by ``param``
measures. The run at tt (``signoff sim signoff/umarel.toml wake --corner tt``) gave
VALID at 7.56 us, 1.26 mV of common-mode error and 0.003 % of bias error.
