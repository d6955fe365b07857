import numpy as np
import pytest

from umarel import loop, tonefit
from umarel.constants import FS, TONE_FREQUENCY


def test_exact_tone_amplitude_phase_and_offset():
    n = np.arange(256)
    record = 0.25 + 0.5 * np.sin(2 * np.pi * TONE_FREQUENCY / FS * n + 0.7)
    result = tonefit.fit(record, TONE_FREQUENCY)
    assert result.amplitude == pytest.approx(0.5, rel=1e-9)
    assert result.phase == pytest.approx(0.7, abs=1e-9)
    assert result.offset == pytest.approx(0.25, abs=1e-9)
    assert tonefit.amplitude_db(record, TONE_FREQUENCY, 0.25) == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_phase_sign_follows_the_record():
    n = np.arange(256)
    lead = tonefit.fit(np.sin(2 * np.pi * TONE_FREQUENCY / FS * n + 0.5), TONE_FREQUENCY)
    lag = tonefit.fit(np.sin(2 * np.pi * TONE_FREQUENCY / FS * n - 0.5), TONE_FREQUENCY)
    assert lead.phase == pytest.approx(0.5, abs=1e-9)
    assert lag.phase == pytest.approx(-0.5, abs=1e-9)


def test_out_of_band_content_does_not_leak_into_the_fit():
    n = np.arange(256)
    record = 0.5 * np.sin(2 * np.pi * TONE_FREQUENCY / FS * n) + 0.8 * np.sin(2 * np.pi * 0.11 * n)
    assert tonefit.amplitude_db(record, TONE_FREQUENCY, 0.5) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5, 4.0])
def test_ideal_loop_tone_within_a_fifth_of_a_decibel(taps, design, phase):
    amplitude = 0.5
    gain = abs(loop.stf(taps, TONE_FREQUENCY, 1.0 / design.k2))
    bits = loop.run(loop.tone(amplitude, TONE_FREQUENCY, 24000, phase), taps).v
    for start in (500, 3000, 9000, 17000, 23000):
        error = tonefit.amplitude_db(bits[start : start + 256], TONE_FREQUENCY, amplitude * gain)
        assert abs(error) < 0.2, f"start {start}: {error:.3f} dB"


def test_short_record_is_refused():
    with pytest.raises(ValueError, match="at least 16 samples"):
        tonefit.fit(np.ones(8), TONE_FREQUENCY)
