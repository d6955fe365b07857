"""Figures from the transistor transients of the mod and res benches.

Each bench writes its waveforms with ngspice's wrdata (single scale, vector
names on the first line) into its run folder; signoff runs this module as the
bench's post script there and reads the figures it prints.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import bitstream, tonefit
from .constants import FS, SWING, TEST_AMPLITUDE, TONE_FREQUENCY

RECORD_CYCLES = 256
# States are read just before the clock's rising edge: the transfer of the phi2 before it
# has settled and resonator 2's held output is what the comparator decided on.
SAMPLE_BEFORE_EDGE = 2e-9


class WaveformError(ValueError):
    """A waveform file that is missing, truncated or lacks a vector."""


def read_waveforms(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing: the deck wrote no waveforms")
    with path.open() as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise WaveformError(f"{path}: the first line must name the vectors, starting with time")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveformError(f"the waveforms hold no vector {name}") from None


def falling_edges(time, signal, level):
    return rising_edges(time, -signal, -level)


def rising_edges(time, signal, level):
    above = signal > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def differential(waves, prefix):
    return vector(waves, f"v({prefix}p)") - vector(waves, f"v({prefix}n)")


def sample(time, signal, instants):
    return np.interp(instants, time, signal)


def mod_figures(waves, vdd):
    """Tone error, swing and decision count over the 256 cycles after VALID."""
    time = vector(waves, "time")
    edges = rising_edges(time, vector(waves, "v(clk)"), vdd / 2)
    valid = rising_edges(time, vector(waves, "v(valid)"), vdd / 2)
    if valid.size == 0:
        raise WaveformError("valid never rose, so the core did not come out of reset")

    # the first edge after VALID still reads the state of the cycle VALID rose in
    window = edges[edges > valid[0]][1 : RECORD_CYCLES + 1]
    if window.size < RECORD_CYCLES:
        raise WaveformError(f"only {window.size} clock edges after VALID, {RECORD_CYCLES} needed")
    instants = window - SAMPLE_BEFORE_EDGE
    bits = np.where(sample(time, vector(waves, "v(dout)"), instants) > vdd / 2, 1, -1)

    y1 = sample(time, differential(waves, "xip.xcore.y1"), instants)
    y2 = sample(time, differential(waves, "xip.xcore.y2"), instants)
    fit = tonefit.fit(bits, TONE_FREQUENCY, FS)

    # continuous peaks too, for the datasheet: they include the slewing of each transfer
    inside = (time >= window[0] - 1 / FS) & (time <= window[-1])
    raw = max(np.abs(differential(waves, "xip.xcore.y1")[inside]).max(), np.abs(differential(waves, "xip.xcore.y2")[inside]).max())
    figures = {
        "tone_error_db": fit.error_db(TEST_AMPLITUDE),
        "swing_ratio": max(np.abs(y1).max(), np.abs(y2).max()) / SWING,
        "swing1_ratio": np.abs(y1).max() / SWING,
        "swing2_ratio": np.abs(y2).max() / SWING,
        "swing_raw_ratio": raw / SWING,
        "decision_errors": int(np.count_nonzero(np.sign(y2) != bits)),
        "window_start_us": window[0] * 1e6,
    }
    return figures, bits


def impulse_figures(waves, vdd, after):
    """The y(n-1) and y(n-2) coefficients of a free resonator, fitted to its states after an impulse."""
    time = vector(waves, "time")
    edges = rising_edges(time, vector(waves, "v(clk)"), vdd / 2)
    instants = edges[edges > after] - SAMPLE_BEFORE_EDGE
    if instants.size < 16:
        raise WaveformError(f"only {instants.size} states after the impulse, 16 needed")
    state = sample(time, differential(waves, "out"), instants)
    if np.abs(state).max() < 0.05:
        raise WaveformError("the impulse left no state in the resonator")

    # y(n) = alpha y(n-1) + beta y(n-2), least squares over the free response
    basis = np.column_stack([state[1:-1], state[:-2]])
    (alpha, beta), *_ = np.linalg.lstsq(basis, state[2:], rcond=None)
    if beta >= 0:
        raise WaveformError(f"beta = {beta:.4g}: the states do not ring as a resonator")
    # poles z = alpha/2 +- j sqrt(-beta - alpha^2/4); their angle away from pi/2 moves the notch
    angle = math.atan2(math.sqrt(-beta - alpha * alpha / 4), alpha / 2)
    return {
        "alpha": alpha,
        "beta": beta,
        "pole_radius": math.sqrt(-beta),
        "notch_shift_hz": (angle - math.pi / 2) / (2 * math.pi) * FS,
        "peak_v": np.abs(state).max(),
    }


def branch_figures(waves, vdd, bins=256, tone_bin=65):
    """Third harmonic of the charge that the input branch holds when its top plate is released."""
    time = vector(waves, "time")
    releases = falling_edges(time, vector(waves, "v(p1e)"), vdd / 2)
    if releases.size < bins + 4:
        raise WaveformError(f"only {releases.size} samples, {bins + 4} needed")
    held = sample(time, differential(waves, "bot"), releases[4 : bins + 4])
    spectrum = np.abs(np.fft.rfft(held - held.mean())) / bins
    harmonic = (3 * tone_bin) % bins
    harmonic = min(harmonic, bins - harmonic)
    return {
        "tone_v": 2 * spectrum[tone_bin],
        "hd3_dbc": 20 * np.log10(spectrum[harmonic] / spectrum[tone_bin]),
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["mod", "res", "hd3"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--after", type=float, default=None, help="res: time of the impulse, s")
    args = parser.parse_args(argv)
    if math.isnan(args.vdd):
        parser.error("the supply is unknown: give --vdd or run under signoff (SIGNOFF_VDD)")

    folder = Path(args.folder)
    try:
        waves = read_waveforms(folder / f"{args.bench}.txt")
        if args.bench == "mod":
            figures, bits = mod_figures(waves, args.vdd)
            bitstream.write(folder / "mod.bits", bits, FS)
        elif args.bench == "hd3":
            figures = branch_figures(waves, args.vdd)
        else:
            if args.after is None:
                parser.error("res needs --after")
            figures = impulse_figures(waves, args.vdd, args.after)
    except (WaveformError, bitstream.BitstreamError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
