import numpy as np
import pytest

from umarel import wakeup
from umarel.constants import FS
from umarel.transient import WaveformError, read_waveforms
from waves import VDD, logic, write_waves

T = 1 / FS
RELEASE = 3.6e-6
STOP = 27e-6
TAU = 1e-6
CM_STEP = 0.05
BIAS_FINAL = 0.4


def settling(start, step, final, stop=STOP, points=4000):
    """A node that starts at final + step and decays to final from start on, as breakpoints."""
    time = np.linspace(0, stop, points)
    value = final + step * np.where(time < start, 1.0, np.exp(-(time - start) / TAU))
    return time, value


def expected_mean(start, step, final, window):
    """Closed-form mean of final + step exp(-(t - start)/tau) over a window after start."""
    a, b = window
    decay = TAU * (np.exp(-(a - start) / TAU) - np.exp(-(b - start) / TAU))
    return final + step * decay / (b - a)


def record(tmp_path, valid_at, name="wake.txt", skip=None):
    vcm = VDD / 2
    signals = {
        "v(pd_in)": logic([2e-9, RELEASE]),
        "v(valid)": logic([valid_at]),
        # output 1 settles from +50 mV of common mode, output 2 sits still
        "v(xip.xcore.y1p)": settling(RELEASE, CM_STEP, vcm + 0.1),
        "v(xip.xcore.y1n)": settling(RELEASE, CM_STEP, vcm - 0.1),
        "v(xip.xcore.y2p)": (np.array([0.0, STOP]), np.array([vcm, vcm])),
        "v(xip.xcore.y2n)": (np.array([0.0, STOP]), np.array([vcm, vcm])),
        "v(xip.xcore.xbias.rs)": settling(RELEASE, 0.2 * BIAS_FINAL, BIAS_FINAL),
    }
    if skip:
        del signals[skip]
    path = tmp_path / name
    write_waves(path, STOP, signals)
    return read_waveforms(path)


@pytest.mark.parametrize("valid_at", [7.5e-6, 5.0e-6])
def test_windows_start_at_valid(tmp_path, valid_at):
    figures = wakeup.wake_figures(record(tmp_path, valid_at), VDD)
    window = (valid_at, valid_at + T)
    final = (STOP - T, STOP)
    vcm = VDD / 2
    cm = expected_mean(RELEASE, CM_STEP, vcm, window) - expected_mean(RELEASE, CM_STEP, vcm, final)
    bias = expected_mean(RELEASE, 0.2 * BIAS_FINAL, BIAS_FINAL, window)
    bias_final = expected_mean(RELEASE, 0.2 * BIAS_FINAL, BIAS_FINAL, final)
    assert figures["valid_us"] == pytest.approx((valid_at - RELEASE) * 1e6, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(cm * 1e3, rel=2e-3)
    assert figures["bias_error_pct"] == pytest.approx((bias - bias_final) / bias_final * 100, rel=2e-3)


def test_earlier_valid_reads_a_larger_error(tmp_path):
    late = wakeup.wake_figures(record(tmp_path, 7.5e-6, "late.txt"), VDD)
    early = wakeup.wake_figures(record(tmp_path, 5.0e-6, "early.txt"), VDD)
    assert early["valid_us"] < late["valid_us"]
    assert early["cm_error_mv"] > 2 * late["cm_error_mv"]
    assert early["bias_error_pct"] > 2 * late["bias_error_pct"]


def test_worst_output_is_taken(tmp_path):
    waves = record(tmp_path, 5.0e-6)
    one = wakeup.wake_figures(waves, VDD)["cm_error_mv"]
    swapped = dict(waves)
    for side in "pn":
        swapped[f"v(xip.xcore.y1{side})"], swapped[f"v(xip.xcore.y2{side})"] = (
            waves[f"v(xip.xcore.y2{side})"], waves[f"v(xip.xcore.y1{side})"])
    assert wakeup.wake_figures(swapped, VDD)["cm_error_mv"] == pytest.approx(one)


def test_missing_valid_fails(tmp_path):
    waves = record(tmp_path, 7.5e-6)
    waves["v(valid)"] = np.zeros_like(waves["v(valid)"])
    with pytest.raises(WaveformError, match="valid never rises"):
        wakeup.wake_figures(waves, VDD)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(WaveformError, match="no vector"):
        wakeup.wake_figures(record(tmp_path, 7.5e-6, skip="v(xip.xcore.xbias.rs)"), VDD)


def test_late_valid_fails(tmp_path):
    with pytest.raises(WaveformError, match="too late"):
        wakeup.wake_figures(record(tmp_path, STOP - T / 2), VDD)


def test_command_line(tmp_path, capsys):
    record(tmp_path, 7.5e-6)
    assert wakeup.main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "valid_us = " in printed and "cm_error_mv = " in printed
    assert wakeup.main(["--folder", str(tmp_path / "nothing"), "--vdd", str(VDD)]) == 1
