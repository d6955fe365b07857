"""Agreement of the model with the transistors: the same stimulus, start-up and 256-cycle window.

signoff runs this at the typical corner. The whole IP is simulated through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST with the co-simulated sequencer, then the
model, with parameters from its own block runs, is started on the same cycle
after reset with the same input phase. The tone fitted in each 256-cycle window
is compared.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model, model_bench, tonefit, transient
from .constants import FS, POINTS, TEST_AMPLITUDE, TONE_BIN, TONE_FREQUENCY

REPOSITORY = Path(__file__).resolve().parent.parent
CELLS = REPOSITORY / "cells"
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


def transistor_window(folder, vdd):
    """Decisions of the 256-cycle window, the cycles from the release of rst to it, and the input phase there."""
    waves = transient.read_waveforms(Path(folder) / "ip.txt")
    time = transient.vector(waves, "time")
    edges = transient.rising_edges(time, transient.vector(waves, "v(clk)"), vdd / 2)
    valid = transient.rising_edges(time, transient.vector(waves, "v(valid)"), vdd / 2)
    released = transient.falling_edges(time, transient.vector(waves, "v(xip.rst)"), vdd / 2)
    if valid.size == 0 or released.size == 0:
        raise transient.WaveformError("rst never fell or valid never rose, so the core did not come out of reset")

    # as in the mod bench: the first edge after VALID still reads the cycle VALID rose in
    first = int(np.searchsorted(edges, valid[0], side="right")) + 1
    window = edges[first : first + transient.RECORD_CYCLES]
    if window.size < transient.RECORD_CYCLES:
        raise transient.WaveformError(f"only {window.size} clock edges after VALID, {transient.RECORD_CYCLES} needed")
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
    phase = 2 * math.pi * TONE_FREQUENCY * frozen
    return bits, settle, phase


def main(argv=None):
    parser = model_bench.command_parser(__doc__.split("\n")[0])
    args = model_bench.parse_command(parser, argv)
    folder = Path(args.folder)

    try:
        levels = ip_levels(folder, args.netlist)
        _, run = model_bench.simulate("ip", folder, args.header, args.netlist, levels=levels)
        bits, settle, phase = transistor_window(run, args.vdd)
        transistors = tonefit.fit(bits, TONE_FREQUENCY, FS)

        values, derived, blocks = model_bench.block_parameters(folder, args.header, args.netlist, args.vdd, args.vref)
        decisions = model.run(
            folder / "agree.bits", values, amplitude=TEST_AMPLITUDE, points=POINTS, seed=args.seed,
            folder=folder / "model", settle=settle, tone_bin=TONE_BIN, phase=phase,
        )
        modelled = tonefit.fit(decisions[: transient.RECORD_CYCLES], TONE_FREQUENCY, FS)
    except (model_bench.BlockError, transient.WaveformError, model.ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    model_bench.print_parameters(values, derived, blocks)
    print(f"cycles_after_reset = {settle}")
    print(f"input_phase_rad = {math.remainder(phase, 2 * math.pi):.6g}")
    print(f"transistor_tone_error_db = {transistors.error_db(TEST_AMPLITUDE):.4f}")
    print(f"model_tone_error_db = {modelled.error_db(TEST_AMPLITUDE):.4f}")
    print(f"tone_delta_db = {20 * math.log10(modelled.amplitude / transistors.amplitude):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
