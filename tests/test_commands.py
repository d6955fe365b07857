import re
import subprocess
import sys

import pytest

from umarel import bitstream, coefficients, loop
from umarel.constants import POINTS, TONE_FREQUENCY


def figure(arguments, name):
    result = subprocess.run(
        [sys.executable, "-m", *arguments], cwd=coefficients.REPOSITORY, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(rf"{name} = (\S+)\n", result.stdout)
    assert match, result.stdout
    return float(match.group(1))


@pytest.fixture(scope="module")
def streams(tmp_path_factory, taps):
    folder = tmp_path_factory.mktemp("streams")
    paths = {}
    for name, amplitude in (("test", 0.5), ("quiet", 1e-3)):
        paths[name] = folder / f"{name}.txt"
        bitstream.write(paths[name], loop.run(loop.tone(amplitude, TONE_FREQUENCY, POINTS), taps).v, 1.82e6)
    return paths


def test_spectrum_command_prints_the_snr(streams):
    assert figure(["umarel.spectrum", str(streams["test"])], "snr_db") > 72.0


def test_notch_command_prints_the_centre(streams):
    assert figure(["umarel.notch", str(streams["quiet"])], "notch_khz") == pytest.approx(455.0, abs=0.1)


def test_tonefit_command_prints_the_error(streams):
    arguments = ["umarel.tonefit", str(streams["test"]), "--frequency", str(TONE_FREQUENCY), "--amplitude", "0.5", "--start", "4000"]
    assert figure(arguments, "tone_error_db") == pytest.approx(0.0, abs=0.2)


def test_commands_fail_on_a_truncated_file(cases):
    result = subprocess.run(
        [sys.executable, "-m", "umarel.spectrum", str(cases / "bitstream_truncated.txt")],
        cwd=coefficients.REPOSITORY,
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "truncated" in result.stderr
