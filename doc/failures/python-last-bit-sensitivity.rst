Loop runs hang on the last bit
==============================

Changing the resonator's y(n-1) coefficient from 2 cos(pi/2), which is 1.2e-16
in floating point, to exactly zero made
``test_bank_difference_costs_under_a_decibel[-0.001]`` fail in
``python3 -m pytest -q tests``. With a bank difference of -1e-3 the two versions
of the loop give the same bitstream for about 23000 cycles and then part ways,
because the resonator poles sit on the unit circle and a rounding difference
never decays until it flips a comparator decision. The SNR of the record then
moves by a few tenths of a dB. A single 65536-point record scatters by about
0.5 dB at 75 dB anyway, which is as large as the effect the test looks for.

The bank-difference tests now compare the mean SNR of six input phases. Two
precautions were added for ``python3 -m umarel.coefficients --check``, whose
unit counts, k1 and k2 come from state peaks of long runs. The test tones are
rounded to a grid of 2^-20, so a sine that differs by one ulp between maths
libraries gives the same input, and the derived D(z) is rounded to six decimals
before it sets the taps, which keeps the eigenvalue solver's last bits out of
the scaling runs. A one-ulp change of every sample did not change the ideal
runs we tried, so these two guard against a hazard that was not seen in the
ideal loop itself.
