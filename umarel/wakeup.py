"""Wake-up figures of the transistor run, judged at the measured rise of VALID."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .constants import FS
from .transient import WaveformError, falling_edges, print_figures, read_waveforms, rising_edges, vector

CORE = "xip.xcore"
OUTPUTS = ("y1", "y2")
# the beta multiplier's current is v(rs) over its resistor, so v(rs) tracks the current
BIAS_NODE = f"v({CORE}.xbias.rs)"


def window_mean(time, signal, start, stop):
    """Time average of a piecewise linear signal from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


def wake_figures(waves, vdd, period=1 / FS):
    """VALID time from pd_in low, and the common modes and bias in the cycle that starts at VALID."""
    time = vector(waves, "time")
    released = falling_edges(time, vector(waves, "v(pd_in)"), vdd / 2)
    valid = rising_edges(time, vector(waves, "v(valid)"), vdd / 2)
    if released.size == 0:
        raise WaveformError("pd_in never falls")
    valid = valid[valid > released[-1]]
    if valid.size == 0:
        raise WaveformError("valid never rises after pd_in falls")
    at_valid = (valid[0], valid[0] + period)
    final = (time[-1] - period, time[-1])
    if at_valid[1] > final[0]:
        raise WaveformError("valid rises too late to leave a final cycle after it")

    def mean(name, window):
        return window_mean(time, vector(waves, name), *window)

    errors = []
    for output in OUTPUTS:
        nodes = (f"v({CORE}.{output}p)", f"v({CORE}.{output}n)")
        common = [sum(mean(node, window) for node in nodes) / 2 for window in (at_valid, final)]
        errors.append(abs(common[0] - common[1]))
    bias_valid, bias_final = mean(BIAS_NODE, at_valid), mean(BIAS_NODE, final)
    if bias_final <= 0:
        raise WaveformError(f"the bias node ends at {bias_final:.4g} V: no bias current")
    return {
        "valid_us": (valid[0] - released[-1]) * 1e6,
        "cm_error_mv": max(errors) * 1e3,
        "bias_error_pct": abs(bias_valid - bias_final) / bias_final * 100,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if math.isnan(args.vdd):
        parser.error("the supply is unknown: give --vdd or run under signoff (SIGNOFF_VDD)")
    try:
        figures = wake_figures(read_waveforms(Path(args.folder) / "wake.txt"), args.vdd)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
