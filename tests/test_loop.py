import numpy as np
import pytest

from umarel import coefficients, loop, spectrum
from umarel.constants import TONE_BIN

OPEN = loop.Taps(a1=1.0, b1=0.0, c=0.0, a2=0.0, b2=0.0)


def impulse(points=8):
    u = np.zeros(points)
    u[0] = 1.0
    return u


def test_double_delay_resonator_rings_at_fs_over_four():
    assert loop.run(impulse(), OPEN).y1.tolist() == [1, 0, -1, 0, 1, 0, -1, 0]


def test_each_bank_holds_its_own_cycles():
    # a bank B with a short C2 loses part of its state every second cycle only
    resonator = loop.Resonator(c2=(2.0, 1.9))
    u = np.zeros(8)
    u[1] = 1.0
    y = loop.run(u, OPEN, first=resonator).y1
    assert y[1::2] == pytest.approx([1.0, -0.9, 0.81, -0.729])


def test_explicit_ideal_banks_equal_the_default(taps):
    u = coefficients.standard_tone(4096)
    explicit = loop.Resonator(ci=(1.0, 1.0), c2=(2.0, 2.0), feed_pair=(1.0, 1.0))
    assert np.array_equal(loop.run(u, taps, explicit, explicit).v, loop.run(u, taps).v)


def test_state_scaling_leaves_the_bitstream_unchanged(design):
    u = coefficients.standard_tone(16384)
    plain = loop.run(u, design.taps)
    scaled = loop.run(u, design.taps.scaled(design.k1, design.k2))
    assert np.array_equal(plain.v, scaled.v)
    assert scaled.y1 == pytest.approx(design.k1 * plain.y1, abs=1e-9)
    assert scaled.y2 == pytest.approx(design.k2 * plain.y2, abs=1e-9)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_comparator_offset_sets_the_threshold(taps, offset):
    result = loop.run(coefficients.standard_tone(4096), taps, offset=offset)
    assert np.array_equal(result.v, np.where(result.y2 > offset, 1, -1))
    assert np.count_nonzero(np.abs(result.y2) < abs(offset)) > 100


def test_finite_gain_damps_the_resonator():
    y = loop.run(impulse(), OPEN, first=loop.Resonator(gain=100.0, beta=0.5)).y1
    leak = 1 / (1 + 1 / 50)
    assert y[0] == pytest.approx(leak)
    assert y[2] == pytest.approx(-(leak**2))
    assert y[4] == pytest.approx(leak**3)


def test_finite_gain_of_55_db_costs_a_little(taps):
    u = coefficients.standard_tone()
    ota = loop.Resonator(gain=10 ** (55 / 20))
    reference = spectrum.snr_db(loop.run(u, taps).v, tone_bin=TONE_BIN)
    loss = reference - spectrum.snr_db(loop.run(u, taps, ota, ota).v, tone_bin=TONE_BIN)
    assert 0.2 < loss < 4.0


def test_input_noise_is_seeded(taps):
    u = coefficients.standard_tone(4096)
    first = loop.run(u, taps, noise=1e-3, seed=5).v
    again = loop.run(u, taps, noise=1e-3, seed=5).v
    other = loop.run(u, taps, noise=1e-3, seed=6).v
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_input_noise_lowers_the_snr_by_its_power(taps):
    u = coefficients.standard_tone()
    # 1e-2 rms of white noise has 50.5 dB less power than a tone of 0.5 in the
    # 361 bins of the band, and the quantization noise is 26 dB lower still
    noisy = spectrum.snr_db(loop.run(u, taps, noise=1e-2, seed=1).v, tone_bin=TONE_BIN)
    assert noisy == pytest.approx(50.5, abs=0.7)
