"""Agreement of the model with the transistors: the same stimulus, start-up and window.

signoff runs this at the typical corner. The whole IP is simulated through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST with the co-simulated sequencer, then the
model, with parameters from its own block runs, is started on the same cycle
after reset with the same input phase, and the tones fitted in the two windows
are compared. The model's resonators are also driven by the transistor run's own
input and decisions from the run's states at the start of the window, and follow
its sampled states. The long record (make long) runs the same with 2048 cycles.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model, model_bench, spectrum, statefit, tonefit, transient
from .constants import FS, POINTS, TEST_AMPLITUDE, TONE_BIN, TONE_FREQUENCY

REPOSITORY = Path(__file__).resolve().parent.parent
CELLS = REPOSITORY / "cells"
# cycles that the driven model runs from the record's states before it restarts
STATE_HORIZON = 4
LEVEL_FILES = ["umarel_core.spice", "resonator1.spice", "resonator2.spice", "sc_parts.spice", "capacitors.spice"]


STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def ip_levels(folder, netlist):
    """The IP's top level with the sequencer's compiled path filled in, and the core below it.

    The top drives the core through kit inverters that no listed cell uses, so
    signoff's netlist lacks them. Their subcircuits are copied from the kit into
    the run folder.
    """
    top = (CELLS / "umarel.spice").read_text()
    top = top.replace("$ROOT", str(REPOSITORY)).replace(".include umarel_core.spice", f".include {CELLS / 'umarel_core.spice'}")
    path = Path(folder) / "umarel.spice"
    path.write_text(top)

    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))
    levels = [top] + [(CELLS / name).read_text() for name in LEVEL_FILES]
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", "\n".join(levels)))
    missing = sorted(used - defined)
    library = STANDARD_CELLS.read_text()
    copies = []
    for name in missing:
        match = re.search(rf"^\.subckt {name} .*?^\.ends\b[^\n]*", library, re.MULTILINE | re.DOTALL)
        if match is None:
            raise ValueError(f"the kit's standard cells have no {name}")
        copies.append(match.group(0))
    kit = Path(folder) / "standard_cells.spice"
    kit.write_text("* copied at run time from the kit's sky130_fd_sc_hd.spice\n" + "\n\n".join(copies) + "\n")
    return [kit, path]


def transistor_window(folder, vdd, cycles=transient.RECORD_CYCLES, frequency=TONE_FREQUENCY, start_phase=0.0):
    """Decisions of the window, the cycles from the release of rst to it, and the input phase there.

    start_phase is the tone's phase at t = 0 in radians.
    """
    waves = transient.read_waveforms(Path(folder) / "ip.txt")
    time = transient.vector(waves, "time")
    edges = transient.rising_edges(time, transient.vector(waves, "v(clk)"), vdd / 2)
    valid = transient.rising_edges(time, transient.vector(waves, "v(valid)"), vdd / 2)
    released = transient.falling_edges(time, transient.vector(waves, "v(xip.rst)"), vdd / 2)
    if valid.size == 0 or released.size == 0:
        raise transient.WaveformError("rst never fell or valid never rose, so the core did not come out of reset")

    # as in the mod bench: the first edge after VALID still reads the cycle VALID rose in
    first = int(np.searchsorted(edges, valid[0], side="right")) + 1
    window = edges[first : first + cycles]
    if window.size < cycles:
        raise transient.WaveformError(f"only {window.size} clock edges after VALID, {cycles} needed")
    bits = np.where(transient.sample(time, transient.vector(waves, "v(dout)"), window - transient.SAMPLE_BEFORE_EDGE) > vdd / 2, 1, -1)

    # rst falls just after an edge; the phi2 that follows is the first transfer, the
    # model's cycle 0, and it takes the input frozen when p1e falls just after that edge
    release_edge = int(np.searchsorted(edges, released[0])) - 1
    settle = first - release_edge - 1
    falls = transient.falling_edges(time, transient.vector(waves, "v(xip.xcore.p1e)"), vdd / 2)
    index = int(np.searchsorted(falls, edges[release_edge]))
    if index >= falls.size or falls[index] - edges[release_edge] > 0.25 / FS:
        raise transient.WaveformError("p1e does not fall within a quarter cycle after the edge that releases rst")
    frozen = falls[index]
    phase = 2 * math.pi * frequency * frozen + start_phase
    return bits, settle, phase


def state_check(record, values, folder, horizon=STATE_HORIZON):
    """rms distance in units of vref between the driven model's states and the record's, each resonator.

    The model restarts from the record's states every horizon cycles, because a resonator
    whose poles sit on the unit circle keeps any difference ringing for the rest of the
    record, so a longer run measures its start more than its equations.
    """
    errors = {1: [], 2: []}
    cycles = record["y1"].size
    for first in range(1, cycles - 1, horizon):
        last = min(first + horizon, cycles - 1)
        start = [record["y1"][first - 1], record["y1"][first], record["y2"][first - 1], record["y2"][first],
                 record["u"][first - 1], record["v"][first - 1], int(record["bank_b"][first])]
        y1, y2 = model.run_driven(folder, start, record["u"][first:last], record["v"][first:last], values,
                                  compiled_folder=Path(folder).parent / "model")
        errors[1].append(y1 - record["y1"][first + 1 : last + 1])
        errors[2].append(y2 - record["y2"][first + 1 : last + 1])
    return {f"r{stage}_state_rms": float(np.sqrt(np.mean(np.concatenate(errors[stage]) ** 2))) for stage in (1, 2)}


def changed_models(values):
    """The derived model with one change in both resonators, each a slip that the state rows must see."""
    both = ("r1", "r2")
    return {
        "residual": {f"{stage}_residual": values[f"{stage}_residual"] + 0.01 for stage in both},
        "sign": {f"{stage}_residual": -values[f"{stage}_residual"] for stage in both},
        # a pole radius of 0.99 takes 0.0199 off the y(n-2) factor
        "radius": {f"{stage}_hold_error": values[f"{stage}_hold_error"] + 0.0199 for stage in both},
        "bank": {f"{stage}_ci_b": values[f"{stage}_ci_b"] * 1.001 for stage in both},
    }


def image_dbc(bits, tone_bin):
    """Level of the tone's image about fs/4, at fs/2 - f, against the tone.

    Tone and image both fall on bins of the record, so each is one bin of the plain
    spectrum without a window.
    """
    x = np.asarray(bits, dtype=float)
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    return 10 * math.log10(power[x.size // 2 - tone_bin] / power[tone_bin])


def main(argv=None):
    parser = model_bench.command_parser(__doc__.split("\n")[0])
    parser.add_argument("--cycles", type=int, default=transient.RECORD_CYCLES, help="cycles of the window")
    parser.add_argument("--tone-bin", type=int, default=TONE_BIN, help="tone bin of a record of --tone-points")
    parser.add_argument("--tone-points", type=int, default=POINTS)
    parser.add_argument("--tone-phase", type=float, default=0.0, help="the tone's phase at t = 0, degrees")
    parser.add_argument("--record", help="folder of an earlier run's ip.txt, whose record is taken in place of a new simulation")
    args = model_bench.parse_command(parser, argv)
    folder = Path(args.folder)
    frequency = args.tone_bin * FS / args.tone_points
    long_record = args.cycles == args.tone_points

    try:
        if args.record:
            run = Path(args.record)
        else:
            levels = ip_levels(folder, args.netlist)
            stimulus = {"ncycles": args.cycles, "tonebin": args.tone_bin, "tonepoints": args.tone_points,
                        "tonephase": args.tone_phase}
            _, run = model_bench.simulate("ip", folder, args.header, args.netlist, levels=levels, parameters=stimulus)
        bits, settle, phase = transistor_window(run, args.vdd, args.cycles, frequency, math.radians(args.tone_phase))
        transistors = tonefit.fit(bits, frequency, FS)
        record = statefit.loop_record(transient.read_waveforms(run / "ip.txt"), args.vdd, args.cycles)
        loop_fit = statefit.report(record)

        values, derived, blocks = model_bench.block_parameters(folder, args.header, args.netlist, args.vdd, args.vref, args.temperature)
        decisions = model.run(
            folder / "agree.bits", values, amplitude=TEST_AMPLITUDE, points=args.tone_points, seed=args.seed,
            folder=folder / "model", settle=settle, tone_bin=args.tone_bin, phase=phase,
        )[: args.cycles]
        modelled = tonefit.fit(decisions, frequency, FS)
        states = state_check(record, values, folder / "driven")
        for name, change in changed_models(values).items():
            changed = state_check(record, dict(values, **change), folder / f"driven_{name}")
            states.update({f"{key}_{name}": value for key, value in changed.items()})

        figures = {}
        if long_record:
            quiet = dict(values, r1_noise=0.0, r2_noise=0.0)
            noiseless = model.run(
                folder / "agree_noiseless.bits", quiet, amplitude=TEST_AMPLITUDE, points=args.tone_points,
                seed=args.seed, folder=folder / "model", settle=settle, tone_bin=args.tone_bin, phase=phase,
            )
            # a coherent tone fills exactly three bins of the Hann spectrum, and the image
            # lies two bins away in a 2048-point record, so only those three are the tone
            figures["transistor_snr_db"] = spectrum.snr_db(bits, tone_bin=args.tone_bin, halfwidth=1)
            figures["model_snr_db"] = spectrum.snr_db(noiseless, tone_bin=args.tone_bin, halfwidth=1)
            figures["model_noisy_snr_db"] = spectrum.snr_db(decisions, tone_bin=args.tone_bin, halfwidth=1)
            figures["snr_delta_db"] = figures["model_snr_db"] - figures["transistor_snr_db"]
            figures["transistor_image_dbc"] = image_dbc(bits, args.tone_bin)
            figures["model_image_dbc"] = image_dbc(noiseless, args.tone_bin)
    except (model_bench.BlockError, transient.WaveformError, model.ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    model_bench.print_parameters(values, derived, blocks)
    print("# both resonators fitted to the run's sampled states (units of vref), parity = (bank A - bank B) / 2")
    transient.print_figures({f"loop_{name}": value for name, value in loop_fit.items()})
    print(f"cycles_after_reset = {settle}")
    print(f"input_phase_rad = {math.remainder(phase, 2 * math.pi):.6g}")
    print(f"transistor_tone_error_db = {transistors.error_db(TEST_AMPLITUDE):.4f}")
    print(f"model_tone_error_db = {modelled.error_db(TEST_AMPLITUDE):.4f}")
    print(f"tone_delta_db = {20 * math.log10(modelled.amplitude / transistors.amplitude):.4f}")
    transient.print_figures(states)
    transient.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
