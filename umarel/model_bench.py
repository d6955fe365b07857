"""Model bench: block runs at the sign-off corner and sample, then the model and its spectrum.

signoff runs this once for each corner and mismatch sample. Every block deck in
benches/model/ is simulated through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the
drawn leaves are simulated as extracted and the sample's mismatch applies. The
parameters derived from those runs, and the figures of both model runs, are
printed as name = value lines.
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import arraycaps, model, notch, spectrum, transient
from .constants import FS, POINTS, TONE_BIN

REPOSITORY = Path(__file__).resolve().parent.parent
BENCHES = REPOSITORY / "benches" / "model"
CELLS = REPOSITORY / "cells"

# levels above the listed cells that each block deck instantiates
LEVELS = {
    "capacitors": [CELLS / "sc_parts.spice", CELLS / "capacitors.spice"],
    "ota": [REPOSITORY / "benches" / "ota_rig.inc"],
    "comparator": [],
    "branch": [CELLS / "sc_parts.spice", CELLS / "capacitors.spice"],
    "resonator": [CELLS / "sc_parts.spice", CELLS / "capacitors.spice", CELLS / "resonator1.spice"],
    "resonator2": [CELLS / "sc_parts.spice", CELLS / "capacitors.spice", CELLS / "resonator1.spice", CELLS / "resonator2.spice"],
    "ip": [],
}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
# only what the decks echo; ngspice's own measure lines have the same form
FIGURE = re.compile(r"^\s*((?:cap|switch|ota|cmp)_[a-z0-9_]*)\s*=\s*(\S+)\s*$")

BOLTZMANN = 1.380649e-23
FS_CYCLE = 1 / FS

# resonator deck: clk edges at TCLK0 + k / fs, the impulse is sampled in the phi1 ending at
# edge 4. The fit starts a cycle after it is in, because the drawn array keeps a trace of
# each input sample into the transfer after next.
TCLK0 = 20e-9
IMPULSE_AFTER = TCLK0 + 4.6 / FS
RESONATOR_STATES = 14
# resonator 2's deck: its impulse is dumped in the phi2 of edge 7, and the fit starts a cycle later
IMPULSE2_AFTER = TCLK0 + 8.5 / FS

# branch deck: 5 transfers of a tone at 2/5 fs, -6 dBFS; its third harmonic folds to bin 1
BRANCH_BINS = 5
BRANCH_TONE_BIN = 2
# releases skipped while the bootstrap capacitors charge
BRANCH_WARM_UP = 2
TEST_AMPLITUDE = 0.5

# a gain of the OTA below this counts as out of its linear range
SWING_GAIN_DB = 40.0
SWING_LEVELS = {"ota_gain_055_db": 0.55, "ota_gain_085_db": 0.85}

NOTCH_AMPLITUDE = 1e-3

# block decks run side by side: resonator 2's deck (about 53 s of CPU at tt) beside the
# others together (about 61 s), so that a sample takes about a minute of wall time
LANES = 2


class BlockError(RuntimeError):
    """A block run that failed or printed too little."""


def simulate(block, folder, header, netlist, levels=None, parameters=None):
    """Run one block deck in its own folder and return the figures it echoed.

    parameters are .param values that the block's deck expects from its caller.
    """
    run = Path(folder) / block
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    deck = run / f"{block}.sp"
    lines = [f"UMAREL model block run: {block}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in (LEVELS[block] if levels is None else levels)]
    lines += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    lines += [f".include {BENCHES / (block + '.inc')}", ".end"]
    deck.write_text("\n".join(lines) + "\n")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"{block}: ngspice exited with {result.returncode} (see {run / 'ngspice.log'})")
    for line in log.splitlines():
        if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE) or "measure failed" in line.lower():
            raise BlockError(f"{block}: {line.strip()}")

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"{block}: unreadable value in '{line.strip()}'") from None
    return figures, run


def need(figures, block, *names):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BlockError(f"{block}: no finite value for {', '.join(missing)}")
    return [figures[name] for name in names]


def capacitor_figures(figures):
    """Bank and branch capacitances in pF."""
    names = ["r1cia", "r1cib", "r1c2a", "r1c2b", "r1in", "r1dac", "r2cia", "r2cib", "r2c2a", "r2c2b", "r2r1", "r2ina", "r2inb", "r2dac"]
    values = need(figures, "capacitors", *[f"cap_{name}" for name in names])
    return {name: value * 1e12 for name, value in zip(names, values)}


def resonator_figures(folder, vdd):
    waves = transient.read_waveforms(Path(folder) / "resonator.txt")
    fit = transient.impulse_figures(waves, vdd, IMPULSE_AFTER, minimum_states=RESONATOR_STATES, bank="v(pb)")

    # output common mode against VCM over the last eight states, where the CMFB has settled
    time = transient.vector(waves, "time")
    edges = transient.rising_edges(time, transient.vector(waves, "v(clk)"), vdd / 2)
    instants = edges[edges > IMPULSE_AFTER][-8:] - transient.SAMPLE_BEFORE_EDGE
    common = (transient.vector(waves, "v(outp)") + transient.vector(waves, "v(outn)")) / 2 - transient.vector(waves, "v(vcm)")
    fit["cm_error_v"] = float(np.mean(transient.sample(time, common, instants)))
    return fit


def resonator2_figures(folder, vdd):
    waves = transient.read_waveforms(Path(folder) / "resonator2.txt")
    feed = ("y1", transient.realised_design_taps()["r2_c"])
    return transient.impulse_figures(waves, vdd, IMPULSE2_AFTER, minimum_states=RESONATOR_STATES, output="y2", feed=feed,
                                     bank="v(pb)")


def branch_figures(folder, vdd):
    """Third harmonic of the input branch, and the k3 of u + k3 u^3 with its sign."""
    waves = transient.read_waveforms(Path(folder) / "branch.txt")
    time = transient.vector(waves, "time")
    releases = transient.falling_edges(time, transient.vector(waves, "v(p1e)"), vdd / 2)
    if releases.size < BRANCH_WARM_UP + BRANCH_BINS + 1:
        raise transient.WaveformError(f"only {releases.size} samples, {BRANCH_WARM_UP + BRANCH_BINS + 1} needed")
    charge = transient.sample(time, transient.vector(waves, "charge"), releases[BRANCH_WARM_UP : BRANCH_WARM_UP + BRANCH_BINS + 1])
    delivered = np.diff(charge)
    spectrum_ = np.fft.rfft(delivered - delivered.mean())
    harmonic = (3 * BRANCH_TONE_BIN) % BRANCH_BINS
    if harmonic > BRANCH_BINS // 2 or harmonic == BRANCH_TONE_BIN:
        raise ValueError("the branch tone must leave its third harmonic unfolded on its own bin")
    fundamental = spectrum_[BRANCH_TONE_BIN]
    third = spectrum_[harmonic]

    # For u = A sin(theta), k3 u^3 adds -(k3 A^3 / 4) sin(3 theta), so a harmonic in
    # phase with sin(3 theta) means a negative k3.
    relative = abs(third) / abs(fundamental)
    in_phase = math.cos(np.angle(third) + math.pi / 2 - 3 * (np.angle(fundamental) + math.pi / 2)) > 0
    k3 = (-1 if in_phase else 1) * 4 * relative / TEST_AMPLITUDE**2
    return {"hd3_dbc": 20 * math.log10(relative), "hd3_k3": k3}


def parameters_from(caps, noise_budget, ota, resonator, resonator2, branch, comparator, vref):
    """The model's parameters from the block figures, and the figures they were derived from."""
    values = model.ideal_parameters()
    for stage in ("r1", "r2"):
        values[f"{stage}_ci_a"] = caps[f"{stage}cia"]
        values[f"{stage}_ci_b"] = caps[f"{stage}cib"]
        values[f"{stage}_c2_a"] = caps[f"{stage}c2a"]
        values[f"{stage}_c2_b"] = caps[f"{stage}c2b"]
        values[f"{stage}_dac"] = caps[f"{stage}dac"]
    values["r1_in"] = caps["r1in"]
    values.update(arraycaps.coupling_terms(caps))
    values["r2_r1"] = caps["r2r1"]
    values["r2_in_a"] = caps["r2ina"]
    values["r2_in_b"] = caps["r2inb"]

    gain_db, gain2_db = need(ota, "ota", "ota_gain_db", "ota_gain2_db")
    feeds = {"r1": ["r1c2a", "r1in", "r1dac", "r1sum"], "r2": ["r2c2a", "r2r1", "r2ina", "r2dac"]}
    leak = {}
    for stage, stage_gain_db in (("r1", gain_db), ("r2", gain2_db)):
        gain = 10 ** (stage_gain_db / 20)
        ci = caps[f"{stage}cia"]
        beta = ci / (ci + sum(caps[name] for name in feeds[stage]))
        leak[stage] = 1 / (1 + 1 / (beta * gain))
        values.update({f"{stage}_gain": gain, f"{stage}_beta": beta})

    # Each resonator's impulse fit holds everything that moves its poles. Its y(n-1)
    # term is the model's residual, and the part of its y(n-2) term that the
    # capacitors and the gain do not explain is the hold error.
    for stage, fit in (("r1", resonator), ("r2", resonator2)):
        residual = fit["alpha"]
        nominal = np.mean([(caps[f"{stage}ci{bank}"] - caps[f"{stage}c2{bank}"]) / caps[f"{stage}ci{bank}"] for bank in "ab"])
        values[f"{stage}_residual"] = residual
        values[f"{stage}_hold_error"] = fit["beta"] / ((1 - residual) * leak[stage]) - nominal
        values[f"{stage}_drive"] = fit["drive_mv"] * 1e-3 / vref
        values[f"{stage}_drive_parity"] = fit["drive_parity_mv"] * 1e-3 / vref

    # Noise per cycle on each state, from closed-loop .noise of both phases
    for stage in ("r1", "r2"):
        values[f"{stage}_noise"] = noise_budget[stage]["total"] / vref

    # linear range: the highest output level tried at which the gain holds (0.55 V, the
    # edge of the scaled swing, at least), less the CM error
    level = 0.55
    for name, candidate in SWING_LEVELS.items():
        if need(ota, "ota", name)[0] >= SWING_GAIN_DB:
            level = max(level, candidate)
    values["ota_swing"] = (level - 2 * abs(resonator["cm_error_v"])) / vref

    values["hd3_k3"] = branch["hd3_k3"]
    after_plus, after_minus = need(comparator, "comparator", "cmp_threshold_after_plus_v", "cmp_threshold_after_minus_v")
    values["cmp_offset"] = (after_plus + after_minus) / 2 / vref
    values["cmp_hysteresis"] = (after_minus - after_plus) / vref

    derived = {"r1_loop_leak": leak["r1"], "r2_loop_leak": leak["r2"]}
    for stage in ("r1", "r2"):
        derived.update({f"{stage}_noise_{name}_uv": value * 1e6 for name, value in noise_budget[stage].items()})
    raw = noise_budget["raw"]
    derived.update(
        switch_kt_ratio=raw["switch_kt_ratio"],
        switch_kt_300=raw["switch_kt_300"],
        noise_band_convergence=raw["band_convergence"],
        ota_white_density_f0=raw["white_density_f0"],
        ota_flicker_density_f0=raw["flicker_density"],
    )
    return values, derived


def noise_terms(folder, header, netlist, temperature, caps):
    """Per-state noise of both resonators in V rms by source, and resonator 1's raw run."""
    from . import noise

    r1 = (caps["r1cia"], caps["r1c2a"], [caps["r1in"], caps["r1dac"]])
    r2 = (caps["r2cia"], caps["r2c2a"], [caps["r2r1"], caps["r2ina"], caps["r2dac"]])
    raw = noise.state_noise(folder, header, netlist, temperature, r1[0], r1[1], *r1[2])
    first = noise.corrected(raw)
    return {"r1": first, "r2": noise.resonator2_budget(first, r1, r2), "raw": raw}


def block_parameters(folder, header, netlist, vdd, vref, temperature):
    """Every block run of the model, and the parameters derived from them.

    The block decks are independent, each in its own folder with one ngspice thread, and
    run in LANES lanes: resonator 2's deck, the longest, in one, the others in turn in the
    other. Their figures do not depend on the order.
    """

    def capacitors_and_noise():
        # resonator 1 is drawn, so its capacitors and summing-node load come from the extraction
        capacitors, _ = simulate("capacitors", folder, header, netlist)
        caps = capacitor_figures(capacitors)
        caps.update(arraycaps.measure(folder, header, netlist))
        return caps, noise_terms(folder, header, netlist, temperature, caps)

    def figures(block):
        return simulate(block, folder, header, netlist)[0]

    def waveform(block, reader):
        return reader(simulate(block, folder, header, netlist)[1], vdd)

    with concurrent.futures.ThreadPoolExecutor(max_workers=LANES) as lanes:
        # submitted longest first, so that resonator 2's deck has a lane to itself
        runs = {
            "resonator2": lanes.submit(waveform, "resonator2", resonator2_figures),
            "resonator": lanes.submit(waveform, "resonator", resonator_figures),
            "branch": lanes.submit(waveform, "branch", branch_figures),
            "ota": lanes.submit(figures, "ota"),
            "comparator": lanes.submit(figures, "comparator"),
            "capacitors": lanes.submit(capacitors_and_noise),
        }
        # the first failure in the order of the decks is raised, after all have ended
        results = {name: run.result() for name, run in runs.items()}
    caps, noise_budget = results["capacitors"]
    ota, comparator, branch = results["ota"], results["comparator"], results["branch"]
    resonator, resonator2 = results["resonator"], results["resonator2"]
    values, derived = parameters_from(caps, noise_budget, ota, resonator, resonator2, branch, comparator, vref)
    blocks = {**ota, **comparator, **{f"res_{k}": v for k, v in resonator.items()},
              **{f"res2_{k}": v for k, v in resonator2.items()}, **branch}
    return values, derived, blocks


def notch_record(path, values, points, seed, compiled):
    """The -60 dBFS record that the notch is fitted on, with the model's noise off.

    Noise fills the notch without moving it, and one noisy record scatters the fitted
    centre by about 0.24 kHz.
    """
    return model.run(path, dict(values, r1_noise=0.0, r2_noise=0.0), amplitude=NOTCH_AMPLITUDE, points=points,
                     seed=seed, folder=compiled)


def print_parameters(values, derived, blocks):
    print("# block figures")
    for name, value in blocks.items():
        print(f"{name} = {value:.6g}")
    print("# model parameters (capacitors in pF, the rest in units of vref)")
    for name, value in values.items():
        print(f"param_{name} = {value:.6g}")
    print("# noise: an estimate from .noise, because ngspice has no periodic noise analysis")
    for name, value in derived.items():
        print(f"{name} = {value:.6g}")


def command_parser(description):
    """Arguments of a command bench, with signoff's environment as their defaults."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--vref", type=float, default=float(os.environ.get("SIGNOFF_VREF", "nan")))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 0))
    parser.add_argument("--temperature", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")),
                        help="the corner's temperature, deg C")
    return parser


def parse_command(parser, argv):
    args = parser.parse_args(argv)
    for name in ("folder", "header", "netlist"):
        if not getattr(args, name):
            parser.error(f"no {name}: run under signoff or give --{name}")
    if math.isnan(args.vdd) or math.isnan(args.vref) or math.isnan(args.temperature):
        parser.error("the supply, vref or temperature is unknown: run under signoff or give --vdd, --vref and --temperature")
    return args


def main(argv=None):
    parser = command_parser(__doc__.split("\n")[0])
    parser.add_argument("--points", type=int, default=POINTS)
    args = parse_command(parser, argv)
    folder = Path(args.folder)

    try:
        values, derived, blocks = block_parameters(folder, args.header, args.netlist, args.vdd, args.vref, args.temperature)
        compiled = folder / "model"
        tone = model.run(folder / "tone.bits", values, amplitude=TEST_AMPLITUDE, points=args.points, seed=args.seed, folder=compiled)
        quiet = notch_record(folder / "quiet.bits", values, args.points, args.seed, compiled)
    except (BlockError, transient.WaveformError, model.ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_parameters(values, derived, blocks)
    for stage in ("r1", "r2"):
        try:
            print(f"{stage}_zero_khz = {model.resonator_zero_khz(values, stage):.4f}")
        except ValueError as error:
            print(f"# {error}")
    print(f"snr_db = {spectrum.snr_db(tone, tone_bin=TONE_BIN):.4f}")
    fitted = notch.fit(quiet, tone_bin=TONE_BIN)
    print(f"notch_depth_db = {fitted.depth_db:.2f}")
    if not fitted.converged:
        print(f"error: the notch fit ended at the edge of its range ({fitted.centre_khz:.3f} kHz)", file=sys.stderr)
        return 1
    print(f"notch_khz = {fitted.centre_khz:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
