Capacitor rounding overran the scaled swing
===========================================

The first version of the coefficient script rounded each scaled tap to the
nearest unit, which gave 15 units for the input and DAC into resonator 1, 11
from resonator 1 into resonator 2 and 10 for the input and DAC into resonator 2.
Rerunning the scaling set with those counts (``python3 -m umarel.coefficients``
and the state peaks of that unit set) gave a resonator 2 peak of 0.772 in
normalised units, so the peak plus 10% came to 0.849 against the scaled swing of
0.833 (0.5 V out of vref = 0.6 V).

The cause is that both taps into resonator 2 round up at once (10.7 to 11 and
9.8 to 10 units), and resonator 2's state grows with both. The script now tries
every floor and ceiling choice of the three taps, orders them by their D(z)
error, and keeps the first set whose realised peaks plus 10% fit the swing. That
set is 15, 10 and 10 units, with peaks plus 10% of 0.825 and 0.815, D(z) = 1 +
1.1854 z^-2 + 0.4569 z^-4 and 75.6 dB in the ideal loop. The test
``test_nearest_rounding_would_overrun_the_swing`` keeps the failing set.
