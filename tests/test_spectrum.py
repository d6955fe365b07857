import numpy as np
import pytest

from umarel import spectrum
from umarel.constants import BAND, FS, POINTS, TONE_BIN


def sine(amplitude, tone_bin, phase=0.0, points=POINTS):
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / points + phase)


def expected_snr_db(amplitude, sigma, points=POINTS):
    # white noise of variance sigma^2 puts sigma^2 * 2 / N into every one-sided bin
    band_bins = spectrum.band_bins(points)
    return 10 * np.log10((amplitude**2 / 2) / (sigma**2 * 2 * band_bins.size / points))


def test_band_holds_ten_kilohertz_about_fs_over_four():
    bins = spectrum.band_bins(POINTS)
    assert bins[0] * FS / POINTS >= BAND[0]
    assert bins[-1] * FS / POINTS <= BAND[1]
    assert bins.size == 361
    assert bins[0] < TONE_BIN < bins[-1]


@pytest.mark.parametrize("amplitude, sigma", [(0.5, 1e-2), (0.5, 1e-3), (0.05, 1e-2)])
def test_known_tone_and_noise_floor(amplitude, sigma):
    # One record scatters by about 0.3 dB (350 noise bins), so we average eight seeds.
    measured = [
        spectrum.snr_db(sine(amplitude, TONE_BIN, 0.4) + sigma * np.random.default_rng(seed).standard_normal(POINTS), tone_bin=TONE_BIN)
        for seed in range(8)
    ]
    assert np.mean(measured) == pytest.approx(expected_snr_db(amplitude, sigma), abs=0.3)


def test_tone_power_is_half_the_amplitude_squared():
    noise = 1e-3 * np.random.default_rng(3).standard_normal(POINTS)
    powers = spectrum.band_powers(sine(0.5, TONE_BIN, 1.1) + noise, tone_bin=TONE_BIN)
    assert powers.signal == pytest.approx(0.125, rel=0.01)


def test_noise_outside_the_band_is_ignored():
    rng = np.random.default_rng(5)
    out_of_band = 0.3 * np.sin(2 * np.pi * 10000 * np.arange(POINTS) / POINTS)
    noise = 1e-3 * rng.standard_normal(POINTS)
    with_spur = spectrum.snr_db(sine(0.5, TONE_BIN) + noise + out_of_band, tone_bin=TONE_BIN)
    without = spectrum.snr_db(sine(0.5, TONE_BIN) + noise, tone_bin=TONE_BIN)
    assert with_spur == pytest.approx(without, abs=0.05)


@pytest.mark.parametrize("large, small", [(16300, 16450), (16450, 16300)])
def test_largest_in_band_tone_is_found_in_either_order(large, small):
    samples = sine(0.5, large) + sine(0.05, small) + 1e-4 * np.random.default_rng(2).standard_normal(POINTS)
    assert spectrum.band_powers(samples).tone_bin == large


def test_tone_outside_the_band_is_refused():
    with pytest.raises(ValueError, match="not inside the band"):
        spectrum.snr_db(sine(0.5, 20000), tone_bin=20000)
