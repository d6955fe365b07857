Switch array routing coupled the top plates
===========================================

The first drawn switch and capacitor array passed DRC and LVS, but ``res`` at tt on
its extraction (``signoff sim signoff/umarel.toml res --corner tt``) gave a notch
shift of -4.27 kHz, ten times the 400 Hz row, where the schematic gave -193 Hz.

Cause
-----

Every unit reaches its group's net through horizontal routing channels between
pairs of unit rows and vertical trunks at the array's sides. With the tracks of
different groups side by side at minimum spacing, the extraction showed up to
180 fF between neighbouring tracks, for example 116 fF from c2a_t_n to c2a_t_p and
97 fF from c2a_t_n to cib_t_p. A top plate that floats while its bank holds
picks up charge through such a capacitor whenever the other net moves, which
adds a y(n-1) term. Dropping only the couplings between two top-plate nets from
an intermediate extraction took its shift from -478 Hz to -201 Hz, and dropping
every coupling from a top plate to another signal net took it to -90 Hz.

Fix
---

A vss shield now runs beside every channel track, every trunk and every track of
the switch channel, and the top plates carry 300 to 560 fF to vss instead. The
array grew from about 94,000 to 124,700 um2. The shields do not cover the met2
jumpers where one group's track crosses another's, and there the couplings
between groups stay at 10 to 16.5 fF: 16.5 fF from c2a_b_p to c2b_b_p, and
12.5 fF from c2a_t_n to c2b_t_n between top plates
(``python3 -m umarel.extraction --couplings 12 build/extracted/res1_array.spice``
after ``make extract``). ``res`` at tt on the extraction gives -166 Hz (pole radius
1.0002), inside the row.
