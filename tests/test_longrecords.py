import math

import numpy as np
import pytest

from umarel import longrecords


def test_records_combine_as_sums_of_power():
    # tone 1 in both, noise 1 and 3: 2 / 4 of power, not the mean of 0 and -4.77 dB
    snr, image, floor = longrecords.combined([np.array([1.0, 1.0, 0.1, 0.01]), np.array([1.0, 3.0, 0.3, 0.03])])
    assert snr == pytest.approx(10 * math.log10(0.5))
    assert image == pytest.approx(-10 * math.log10(5))
    assert floor == pytest.approx(-10 * math.log10(50))


def test_powers_of_a_coherent_tone():
    points = longrecords.CYCLES
    tone = 0.5 * np.sin(2 * math.pi * longrecords.TONE_BIN * np.arange(points) / points)
    noise = np.random.default_rng(3).normal(0, 1e-3, points)
    signal, band_noise, image, floor = longrecords.powers(tone + noise)
    assert signal == pytest.approx(0.125, rel=1e-3)
    assert band_noise > 0
    assert image < 1e-5 * signal
    assert floor < 1e-5 * signal


def test_one_wrong_decision_sets_a_flat_floor():
    # one decision of a -6 dBFS record off by 2 leaks (2 / (2048 * 0.25))^2 into every bin: -48.2 dBc
    points = longrecords.CYCLES
    tone = 0.5 * np.sin(2 * math.pi * longrecords.TONE_BIN * np.arange(points) / points)
    tone[1] += 2.0
    assert longrecords.floor_dbc(tone) == pytest.approx(-48.16, abs=0.05)
