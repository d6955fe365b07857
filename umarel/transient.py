"""Figures from the transistor transients of the mod and res benches.

Each bench writes its waveforms with ngspice's wrdata (single scale, vector
names on the first line) into its run folder; signoff runs this module as the
bench's post script there and reads the figures it prints.
"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import bitstream, tonefit
from .constants import FS, SWING, TEST_AMPLITUDE, TONE_FREQUENCY, VREF

RECORD_CYCLES = 256
# States are read just before the clock's rising edge: the transfer of the phi2 before it
# has settled and resonator 2's held output is what the comparator decided on.
SAMPLE_BEFORE_EDGE = 2e-9
COMPARATOR_RESOLUTION = 1e-3
UNITS_PATH = Path(__file__).resolve().parent / "capacitor_units.json"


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
    """Tone error, swing and loop checks over the 256 cycles after VALID."""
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
        "window_start_us": window[0] * 1e6,
    }
    figures.update(loop_checks(waves, vdd, window, bits))
    inputs = sample(time, differential(waves, "in"), sample_releases(waves, vdd, window)) / VREF
    figures.update(fitted_taps(y1 / VREF, y2 / VREF, inputs, bits))
    return figures, bits


def sample_releases(waves, vdd, window):
    """The fall of p1e that ends each phi1 sample, the first one after each clock edge of the window."""
    time = vector(waves, "time")
    falls = falling_edges(time, vector(waves, "v(xip.xcore.p1e)"), vdd / 2)
    index = np.searchsorted(falls, window)
    if index[-1] >= falls.size or np.any(falls[index] - window > 0.25 / FS):
        raise WaveformError("p1e does not fall within a quarter cycle after every clock edge of the window")
    return falls[index]


def loop_checks(waves, vdd, window, bits):
    """Counts of cycles in which the DAC lines, the bank selects or the decisions go wrong.

    bits[k] is the decision held at clock edge k. The DAC capacitors sampled in the
    phi1 that ends just after edge k must see bits[k] on dac1 and bits[k - 1] on dac2,
    frozen when p1e falls. Bank A and bank B must alternate, one select high in each phi2.
    A decision must follow the sign of resonator 2's output at the strobe wherever that
    output is beyond the comparator's resolution.
    """
    time = vector(waves, "time")
    releases = sample_releases(waves, vdd, window)
    dac1 = np.sign(sample(time, differential(waves, "xip.xcore.dac1"), releases))
    dac2 = np.sign(sample(time, differential(waves, "xip.xcore.dac2"), releases))

    middle = window + 0.25 / FS
    bank_a = sample(time, vector(waves, "v(xip.xcore.pa)"), middle) > vdd / 2
    bank_b = sample(time, vector(waves, "v(xip.xcore.pb)"), middle) > vdd / 2
    one_bank = bank_a != bank_b
    slips = np.count_nonzero(~one_bank) + np.count_nonzero(one_bank[1:] & one_bank[:-1] & (bank_a[1:] == bank_a[:-1]))

    # the strobe that decides bits[k] rises in the cycle before edge k
    strobes = rising_edges(time, vector(waves, "v(xip.xcore.strobe)"), vdd / 2)
    index = np.searchsorted(strobes, window) - 1
    if index[0] < 0 or np.any(window - strobes[index] > 1 / FS):
        raise WaveformError("no strobe in the cycle before every clock edge of the window")
    decided = sample(time, differential(waves, "xip.xcore.y2"), strobes[index])
    clear = np.abs(decided) > COMPARATOR_RESOLUTION

    return {
        "dac1_errors": int(np.count_nonzero(dac1 != bits)),
        "dac2_errors": int(np.count_nonzero(dac2[1:] != bits[:-1])),
        "bank_slips": int(slips),
        "decision_errors": int(np.count_nonzero(clear & (np.sign(decided) != bits))),
    }


def fitted_taps(y1, y2, u, v):
    """Least-squares fit of each resonator's sampled states to its difference equation.

    All values are in units of vref: y1[k] and y2[k] are the states held before clock
    edge k, u[k] the input frozen just after it and v[k] the decision held at it.

        y1[k+1] = h1 y1[k-1] + alpha1 y1[k] + a1 u[k] + b1 v[k]
        y2[k+1] = h2 y2[k-1] + alpha2 y2[k] + c y1[k] + a2 u[k-1] + b2 v[k-1]
    """
    design = realised_design_taps()
    v = np.asarray(v, dtype=float)
    k = np.arange(1, y1.size - 1)

    first = np.column_stack([y1[k - 1], y1[k], u[k], v[k]])
    (h1, alpha1, a1, b1), *_ = np.linalg.lstsq(first, y1[k + 1], rcond=None)
    second = np.column_stack([y2[k - 1], y2[k], y1[k], u[k - 1], v[k - 1]])
    (h2, alpha2, c, a2, b2), *_ = np.linalg.lstsq(second, y2[k + 1], rcond=None)
    residual1 = y1[k + 1] - first @ np.array([h1, alpha1, a1, b1])
    residual2 = y2[k + 1] - second @ np.array([h2, alpha2, c, a2, b2])

    fitted = {
        "r1_hold": h1, "r1_alpha": alpha1, "r1_a1": a1, "r1_b1": b1,
        "r2_hold": h2, "r2_alpha": alpha2, "r2_c": c, "r2_a2": a2, "r2_b2": b2,
    }
    figures = {}
    for name, value in fitted.items():
        figures[name] = float(value)
        figures[f"{name}_design"] = design[name]
    figures["r1_fit_rms"] = float(np.sqrt(np.mean(residual1**2)))
    figures["r2_fit_rms"] = float(np.sqrt(np.mean(residual2**2)))
    return figures


def realised_design_taps():
    units = json.loads(UNITS_PATH.read_text())["taps"]
    return {
        "r1_hold": -1.0, "r1_alpha": 0.0, "r1_a1": units["a1"], "r1_b1": units["b1"],
        "r2_hold": -1.0, "r2_alpha": 0.0, "r2_c": units["c"], "r2_a2": units["a2"], "r2_b2": units["b2"],
    }


IMPULSE_FLOOR_V = 0.010


def impulse_figures(waves, vdd, after, minimum_states=16, output="out", feed=None, bank=None):
    """The y(n-1) and y(n-2) coefficients of a free resonator, fitted to its states after an impulse.

    feed = (prefix, tap) names a resonator ahead of this one, whose state held at the
    edge before adds tap times itself to each state; that known part is taken out.
    bank names bank B's select; with it the constant is also fitted with a part that
    changes sign with the bank (drive_parity_mv, bank A's value being the mean plus it).
    The y(n-2) factors of the two banks are not told apart: a ring at fs/4 has a period
    of four states, which the mean and parity of both factors, alpha and the constant
    would overfit.
    """
    time = vector(waves, "time")
    edges = rising_edges(time, vector(waves, "v(clk)"), vdd / 2)
    index = np.flatnonzero(edges > after)
    if index.size < minimum_states:
        raise WaveformError(f"only {index.size} states after the impulse, {minimum_states} needed")
    state = sample(time, differential(waves, output), edges[index] - SAMPLE_BEFORE_EDGE)
    # A resonator whose impulse path is open keeps only the millivolts that resonator 1's
    # ring and the OTA's offset leave (2.4 mV rms fed into resonator 2 at ss_cold with the
    # input switches' boost plates grounded, whose weaker impulse still rang at 49 mV and
    # fitted to 1.4% of its rms). Ten millivolts stands above that.
    if np.abs(state).max() < IMPULSE_FLOOR_V:
        raise WaveformError(f"the impulse left no state in the resonator ({np.abs(state).max() * 1e3:.2f} mV)")
    target = state[2:]

    # Resonator 1 keeps ringing at about 1 mV after its reset and drives resonator 2
    # at resonance, which the fit alone would take as 150 Hz of notch shift.
    if feed is not None:
        prefix, tap = feed
        if index[0] == 0:
            raise WaveformError("no clock edge before the impulse to read the feeding resonator at")
        fed = sample(time, differential(waves, prefix), edges[index - 1] - SAMPLE_BEFORE_EDGE)
        target = target - tap * fed[2:]

    # y(n) = alpha y(n-1) + beta y(n-2) + drive, least squares over the free response
    # The constant takes the OTA's offset, which drives the resonator every cycle.
    # Without it a 1 mV mismatch offset biased alpha by 0.01 (a 1.9 kHz error).
    columns = [state[1:-1], state[:-2], np.ones(state.size - 2)]
    if bank is not None:
        # the bank that transfers each fitted state is selected a quarter cycle after the edge before it
        selects = sample(time, vector(waves, bank), edges[index[2:] - 1] + 0.25 / FS) > vdd / 2
        sign = np.where(selects, -1.0, 1.0)
        columns.append(sign)
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), target, rcond=None)
    alpha, beta, drive = solution[:3]
    if beta >= 0:
        raise WaveformError(f"beta = {beta:.4g}: the states do not ring as a resonator")
    # poles z = alpha/2 +- j sqrt(-beta - alpha^2/4); their angle away from pi/2 moves the notch
    angle = math.atan2(math.sqrt(-beta - alpha * alpha / 4), alpha / 2)
    figures = {
        "alpha": alpha,
        "beta": beta,
        "drive_mv": drive * 1e3,
        "pole_radius": math.sqrt(-beta),
        "notch_shift_hz": (angle - math.pi / 2) / (2 * math.pi) * FS,
        "peak_v": np.abs(state).max(),
    }
    if bank is not None:
        figures["drive_parity_mv"] = solution[3] * 1e3
    return figures


def branch_figures(waves, vdd, bins=16, tone_bin=5):
    """Third harmonic of the differential charge that the input branch delivers into the summing node."""
    time = vector(waves, "time")
    releases = falling_edges(time, vector(waves, "v(p1e)"), vdd / 2)
    if releases.size < bins + 5:
        raise WaveformError(f"only {releases.size} samples, {bins + 5} needed")

    # each cycle's transfer lies between two top-plate releases
    charge = sample(time, vector(waves, "charge"), releases[4 : bins + 5])
    delivered = np.diff(charge)
    spectrum = np.abs(np.fft.rfft(delivered - delivered.mean())) / bins
    harmonic = (3 * tone_bin) % bins
    harmonic = min(harmonic, bins - harmonic)
    return {
        "tone_c": 2 * spectrum[tone_bin],
        "hd3_dbc": 20 * np.log10(spectrum[harmonic] / spectrum[tone_bin]),
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["mod", "res", "res2", "hd3"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--after", type=float, default=None, help="res, res2: time of the impulse, s")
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
                parser.error(f"{args.bench} needs --after")
            if args.bench == "res2":
                feed = ("y1", realised_design_taps()["r2_c"])
                figures = impulse_figures(waves, args.vdd, args.after, output="y2", feed=feed)
            else:
                figures = impulse_figures(waves, args.vdd, args.after)
    except (WaveformError, bitstream.BitstreamError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
