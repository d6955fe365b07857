import math

import pytest

from umarel import model, sweep

SNR = [65.0, 67.0, 69.0, 71.0]
NOTCH = [453.9, 455.0, 455.2, 456.1]


def values_file(path, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},tt sample {10001 + index},{value},{unit},schematic" for row, index, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def grouped():
    rows = [("snr", k, value, "dB") for k, value in enumerate(SNR)]
    rows += [("snr_stretch", k, value, "dB") for k, value in enumerate(SNR)]
    rows += [("notch", k, value, "kHz") for k, value in enumerate(NOTCH)]
    return rows


def interleaved():
    rows = []
    for k in reversed(range(len(SNR))):
        rows += [("notch", k, NOTCH[k], "kHz"), ("snr_stretch", k, SNR[k], "dB"), ("snr", k, SNR[k], "dB")]
    return rows


@pytest.mark.parametrize("order", [grouped, interleaved])
def test_spread_of_a_known_values_file(tmp_path, order):
    result = sweep.spread_figures(sweep.read_values(values_file(tmp_path / "values.csv", order())))
    snr, notch = result["snr"], result["notch"]
    assert snr.count == 4 and notch.count == 4
    assert (snr.minimum, snr.mean, snr.maximum) == pytest.approx((65.0, 68.0, 71.0))
    assert snr.sigma == pytest.approx(math.sqrt(20 / 3))
    assert (notch.minimum, notch.mean, notch.maximum) == pytest.approx((453.9, 455.05, 456.1))
    assert result["snr_below"] == 1
    assert result["notch_outside"] == 2


def test_spread_command_prints_the_counts(tmp_path, capsys):
    assert sweep.main(["spread", "--values", str(values_file(tmp_path / "values.csv", grouped()))]) == 0
    printed = capsys.readouterr().out
    assert "snr_below_66_db = 1" in printed
    assert "notch_outside_454_456_khz = 2" in printed


@pytest.mark.parametrize(
    "text",
    [
        "row,where,value,unit,netlist\nsnr,tt sample 10001,69.1,dB,schematic\nnotch,tt sample 10001,45x.2,kHz,schematic\n",
        "row,where,value,unit,netlist\nsnr,tt sample 10001,nan,dB,schematic\nnotch,tt sample 10001,455.0,kHz,schematic\n",
        "row,where,value,unit,netlist\nsnr,tt sample 10001,69.1,dB\nnotch,tt sample 10001,455.0,kHz,schematic\n",
        "row,where,value\nsnr,tt sample 10001,69.1\n",
        "row,where,value,unit,netlist\nsnr,tt sample 10001,69.1,dB,schematic\n",
        "",
    ],
    ids=["garbled_value", "nan", "short_line", "header", "no_notch", "empty"],
)
def test_bad_values_file_fails(tmp_path, capsys, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(sweep.SpreadError):
        sweep.read_values(path)
    assert sweep.main(["spread", "--values", str(path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(sweep.SpreadError, match="no such"):
        sweep.read_values(tmp_path / "absent.csv")


def test_zero_crossing_of_a_known_line():
    results = [(sweep.amplitude_of(level), level + 70.0) for level in (-60.0, -50.0, -40.0, -6.0)]
    summary = sweep.summarise(results)
    assert summary.slope == pytest.approx(1.0)
    assert summary.dynamic_range_db == pytest.approx(70.0)
    assert summary.peak_snr_db == pytest.approx(64.0)


def test_ideal_snr_rises_with_the_level(tmp_path):
    amplitudes = [sweep.amplitude_of(-40.0), sweep.amplitude_of(-20.0)]
    compiled = tmp_path / "model"
    model.compile_model(compiled)
    (_, low), (_, high) = sweep.level_sweep(model.ideal_parameters(), tmp_path, amplitudes, compiled=compiled)
    assert high - low == pytest.approx(20.0, abs=2.0)
