import math

import numpy as np
import pytest

from umarel import loop, notch
from umarel.constants import F0, FS, POINTS, TONE_FREQUENCY

LEVEL = 10 ** (-60 / 20)


def bits(taps, resonator=loop.IDEAL, phase=0.0):
    return loop.run(loop.tone(LEVEL, TONE_FREQUENCY, POINTS, phase), taps, resonator, resonator).v


def expected_shift_khz(fraction):
    return -fraction * FS / (4 * math.pi) / 1e3


def test_ideal_notch_is_at_fs_over_four(taps):
    assert notch.notch_centre(bits(taps)) == pytest.approx(F0 / 1e3, abs=0.1)


@pytest.mark.parametrize("offset", [2e3, -2e3])
@pytest.mark.parametrize("phase", [0.0, 1.0])
def test_rotated_resonators_move_the_notch_with_its_sign(taps, offset, phase):
    centre = notch.notch_centre(bits(taps, loop.Resonator(detune=offset), phase))
    assert centre == pytest.approx((F0 + offset) / 1e3, abs=0.2)


@pytest.mark.parametrize("residual", [5e-3, 2e-3])
def test_settling_residual_moves_the_notch_down(taps, residual):
    shift = notch.notch_centre(bits(taps, loop.Resonator(residual=residual))) - F0 / 1e3
    assert shift == pytest.approx(expected_shift_khz(residual), rel=0.25, abs=0.05)


@pytest.mark.parametrize("coupling", [5e-3, -5e-3])
def test_fixed_coupling_moves_the_notch_by_its_sign(taps, coupling):
    shift = notch.notch_centre(bits(taps, loop.Resonator(coupling=coupling))) - F0 / 1e3
    assert shift == pytest.approx(expected_shift_khz(coupling), rel=0.25)


def test_short_record_is_refused(taps):
    with pytest.raises(ValueError, match="too short"):
        notch.notch_centre(bits(taps)[:2048])


@pytest.mark.parametrize("seed", [4, 5])
def test_white_record_is_refused(seed):
    white = np.where(np.random.default_rng(seed).random(POINTS) > 0.5, 1, -1)
    with pytest.raises(ValueError, match="did not converge|no notch"):
        notch.notch_centre(white)


def test_lowpass_record_is_refused():
    # a first-order lowpass modulator shapes its noise away from DC, not fs/4
    state, bits = 0.0, []
    for _ in range(POINTS):
        bits.append(1 if state > 0 else -1)
        state += 0.1 - bits[-1]
    with pytest.raises(ValueError, match="no notch"):
        notch.notch_centre(np.array(bits))
