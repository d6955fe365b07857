"""Loop coefficients and capacitor unit counts of UMAREL.

The noise transfer function of UMAREL is taken from the scaled cascade-of-resonators
design in "A 4th-order bandpass sigma-delta modulator" (Jantzi, Snelgrove and
Ferguson, 1991), section Capacitor Sizes, table under Figure 3. Its figures are
lost in the copy we have, so the loop topology is rebuilt from the text:

* four integrators in a chain, integrators 0 and 1 forming resonator 1 and
  integrators 2 and 3 resonator 2, with X1, X2, X3 the gains from one
  integrator into the next;
* each resonator an LDI pair, R1 feeding integrator 1 back into integrator 0
  and R2 integrator 3 into integrator 2, so a resonator loop gain of R X = -2
  puts its poles exactly at +-j;
* A_k the input into integrator k and B_k the 1-bit output into integrator k.

The text says every integrator is of the delaying type, that the R feed-ins are
non-delaying (a z term cancels the delay), that the B feed-ins are also modified
by a z term which the latched comparator's z^-1 cancels, and that each integrator
feeds the next in a delayed fashion. Rather than trust one reading of that, we
build the linear loop as a state-space model for every combination of: R
delaying or not, X within a resonator delaying or not, X2 delaying or not, an
extra comparator delay or none, and the B signs as printed or inverted. A
reading is accepted when, with the table's own R values, the loop is of 4th
order, stable, and its NTF denominator is even in z^-1. Exactly one reading
passes, and it is the one the text describes: R non-delaying, all other feed-ins
delayed, and no extra comparator delay. Its signal transfer function then also
has the zeros the paper gives (z = -1, 1 and 0).

With both resonator loops forced to exactly -2 the denominator picks up an odd
term equal to -B1 z^-3 (0.018). The table's R1 and R2 sit symmetrically about
-2 and B1 balances that split, so the term is an artefact of forcing the zeros
together. We drop it, and D(z) is the even part.

The UMAREL taps follow from D(z) = 1 + d2 z^-2 + d4 z^-4 as b2 = 1 - d4, c = 1,
b1 = (2 - b2 - d2) / c, a1 = b1 and a2 = b2. They are then scaled to the
l-infinity swing with a 10% margin, as the paper's own design was.
"""

import argparse
import itertools
import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy import signal

from . import loop, spectrum
from .constants import (
    C2_UNITS,
    CI_UNITS,
    POINTS,
    SCALING_MARGIN,
    SWING_NORMALISED,
    TEST_AMPLITUDE,
    TONE_BIN,
    TONE_FREQUENCY,
    UNIT_L,
    UNIT_W,
)

NAMES = ("R1", "A0", "B0", "X1", "A1", "B1", "X2", "R2", "A2", "B2", "X3", "A3", "B3")

# The source prints R2 as "-20222". The text (R sets the notch at 455 kHz) and the
# symmetry with R1 = -1.9778 about -2 make it -2.0222, and the scaled row agrees.
INITIAL = dict(zip(NAMES, (
    -1.9778, -0.2974, -0.2755, 1.0000, -0.2942, 0.0183, 1.0000,
    -2.0222, 0.1504, 0.8254, 1.0000, 0.1471, 0.0000,
)))
SCALED = dict(zip(NAMES, (
    -1.3940, -0.1701, -0.1576, 1.4188, -0.2388, 0.0149, 0.3834,
    -1.4394, 0.0468, 0.2569, 1.4049, 0.0643, 0.0000,
)))

EVEN_TOLERANCE = 1e-3

REPOSITORY = Path(__file__).resolve().parent.parent
SPICE_PATH = REPOSITORY / "cells" / "capacitors.spice"
ARRAY_PATH = REPOSITORY / "cells" / "res1_array.spice"
JSON_PATH = REPOSITORY / "umarel" / "capacitor_units.json"

# scaling runs: input amplitudes (0.5 is -6 dBFS), tone frequencies and phases, cycles per run
SCALING_AMPLITUDES = (0.01, 0.1, 0.25, 0.5)
SCALING_FREQUENCIES = (450e3, 452.5e3, 455e3, 457.5e3, 460e3)
SCALING_PHASES = (0.0, 1.3)
SCALING_CYCLES = 32768


# Linear model of the cascade of resonators

@dataclass(frozen=True)
class Reading:
    """One reading of the lost figure: which feed-ins act within the same cycle."""

    resonator_feedback_delayed: bool
    resonator_pair_delayed: bool
    interstage_delayed: bool
    comparator_delays: int
    feedback_sign: float


READINGS = tuple(
    Reading(*combination)
    for combination in itertools.product((False, True), (False, True), (False, True), (0, 1), (1.0, -1.0))
)


class AlgebraicLoop(ValueError):
    pass


def state_space(table, reading: Reading, resonator_loop=None, quantizer_gain=1.0):
    """Closed loop x(n+1) = A x(n) + b u(n), v(n) = c x(n) of the linearised loop.

    The state holds the four integrator outputs and, with an extra comparator
    delay, the delayed quantizer output. The quantizer is a gain. With
    resonator_loop given, R1 and R2 are replaced so that R X equals it.
    """
    table = dict(table)
    if resonator_loop is not None:
        table["R1"] = resonator_loop / table["X1"]
        table["R2"] = resonator_loop / table["X3"]

    couplings = [
        (0, 1, table["R1"], reading.resonator_feedback_delayed),
        (1, 0, table["X1"], reading.resonator_pair_delayed),
        (2, 1, table["X2"], reading.interstage_delayed),
        (2, 3, table["R2"], reading.resonator_feedback_delayed),
        (3, 2, table["X3"], reading.resonator_pair_delayed),
    ]
    size = 4 + reading.comparator_delays
    old = np.eye(size + 1)[:size]
    source_u = np.eye(size + 1)[size]

    # quantizer output at cycle n, as a row over (state, u)
    quantizer = quantizer_gain * old[size - 1 if reading.comparator_delays else 3]

    new = [None] * 4
    while any(row is None for row in new):
        progressed = False
        for k in range(4):
            if new[k] is not None:
                continue
            terms = [term for term in couplings if term[0] == k]
            if any(not delayed and new[source] is None for _, source, _, delayed in terms):
                continue
            row = old[k] + table[f"A{k}"] * source_u
            row = row + reading.feedback_sign * table[f"B{k}"] * quantizer
            for _, source, gain, delayed in terms:
                row = row + gain * (old[source] if delayed else new[source])
            new[k] = row
            progressed = True
        if not progressed:
            raise AlgebraicLoop("a same-cycle path closes on itself")

    rows = list(new)
    if reading.comparator_delays:
        rows.append(old[3])
    matrix = np.array(rows)
    output = np.zeros(size)
    output[size - 1 if reading.comparator_delays else 3] = quantizer_gain
    return matrix[:, :size], matrix[:, size], output


def denominator(table, reading: Reading, resonator_loop=None, quantizer_gain=1.0) -> np.ndarray:
    """NTF denominator in powers of z^-1, leading 1, trailing zeros removed."""
    a, _, _ = state_space(table, reading, resonator_loop, quantizer_gain)
    coefficients = np.real(np.poly(np.linalg.eigvals(a)))
    coefficients[np.abs(coefficients) < 1e-12] = 0.0
    return np.trim_zeros(coefficients, "b")


def signal_transfer(table, reading: Reading, resonator_loop=None, quantizer_gain=1.0):
    """STF numerator and denominator, both in powers of z^-1."""
    a, b, c = state_space(table, reading, resonator_loop, quantizer_gain)
    numerator, den = signal.ss2tf(a, b.reshape(-1, 1), c.reshape(1, -1), np.zeros((1, 1)))
    return numerator[0], den


def accepted(table, reading: Reading) -> bool:
    try:
        d = denominator(table, reading)
    except AlgebraicLoop:
        return False
    if d.size != 5:
        return False
    odd = np.abs(d[1::2]).max()
    stable = np.all(np.abs(np.roots(d)) < 1.0)
    return bool(odd < EVEN_TOLERANCE and stable)


@dataclass
class Derivation:
    reading: Reading
    full: np.ndarray
    d2: float
    d4: float

    @property
    def coefficients(self):
        return np.array([1.0, 0.0, self.d2, 0.0, self.d4])


def derive(table=INITIAL) -> Derivation:
    """D(z) of the table's loop with both resonator loops at exactly -2."""
    readings = [reading for reading in READINGS if accepted(table, reading)]
    if len(readings) != 1:
        raise ValueError(f"{len(readings)} readings of the coefficient table pass, expected exactly one")
    full = denominator(table, readings[0], resonator_loop=-2.0)
    # Six decimals are far below the table's four, and they keep the last bits
    # of the eigenvalue solver out of the loop runs that follow.
    return Derivation(reading=readings[0], full=full, d2=round(float(full[2]), 6), d4=round(float(full[4]), 6))


def state_scales(initial=INITIAL, scaled=SCALED) -> np.ndarray:
    """Scale factor of each integrator that turns the initial row into the scaled one."""
    first = scaled["A0"] / initial["A0"]
    second = first * scaled["X1"] / initial["X1"]
    third = second * scaled["X2"] / initial["X2"]
    fourth = third * scaled["X3"] / initial["X3"]
    return np.array([first, second, third, fourth])


def denominator_polynomial(taps: loop.Taps, quantizer_gain: float = 1.0) -> np.ndarray:
    """D(z) of the UMAREL loop for given taps, in powers of z^-1."""
    cb1 = quantizer_gain * taps.c * taps.b1
    b2 = quantizer_gain * taps.b2
    return np.array([1.0, 0.0, 2.0 - cb1 - b2, 0.0, 1.0 - b2])


def taps_from(d2: float, d4: float) -> loop.Taps:
    b2 = 1.0 - d4
    c = 1.0
    b1 = (2.0 - b2 - d2) / c
    return loop.Taps(a1=b1, b1=b1, c=c, a2=b2, b2=b2)


def pole_radius(d) -> float:
    return float(np.abs(np.roots(d)).max())


def peak_ntf_gain(d, points: int = 4096) -> float:
    w = np.exp(-1j * np.linspace(0, np.pi, points))
    numerator = (1 + w**2) ** 2
    return float(np.abs(numerator / np.polyval(np.asarray(d)[::-1], w)).max())


# Scaling

def scaling_inputs():
    for amplitude in SCALING_AMPLITUDES:
        for frequency in SCALING_FREQUENCIES:
            for phase in SCALING_PHASES:
                yield loop.tone(amplitude, frequency, SCALING_CYCLES, phase)


def worst_peak(states) -> float:
    """Largest magnitude over a set of state records, either sign."""
    return max(float(np.max(np.abs(state))) for state in states)


def scale_factor(peak: float) -> float:
    return SWING_NORMALISED / (SCALING_MARGIN * peak)


def state_peaks(taps: loop.Taps):
    runs = [loop.run(u, taps) for u in scaling_inputs()]
    return worst_peak(run.y1 for run in runs), worst_peak(run.y2 for run in runs)


# Capacitor units

ARRAYS = ("r1_ci", "r1_c2", "r1_in", "r1_dac", "r2_ci", "r2_c2", "r2_r1", "r2_in", "r2_dac")


def unit_counts(first: int, interstage: int, second: int) -> dict:
    # a1 = b1 and a2 = b2 by design, and equal counts keep the in-band cancellation
    return {
        "r1_ci": CI_UNITS,
        "r1_c2": C2_UNITS,
        "r1_in": first,
        "r1_dac": first,
        "r2_ci": CI_UNITS,
        "r2_c2": C2_UNITS,
        "r2_r1": interstage,
        "r2_in": second,
        "r2_dac": second,
    }


def candidate_units(scaled: loop.Taps):
    """Every choice of rounding the three scaled taps down or up to whole units."""
    choices = [
        sorted({int(np.floor(value * CI_UNITS)), int(np.ceil(value * CI_UNITS))})
        for value in (scaled.a1, scaled.c, scaled.a2)
    ]
    return [unit_counts(*counts) for counts in itertools.product(*choices) if min(counts) > 0]


def denominator_error(units: dict, target, k2: float) -> float:
    realised = denominator_polynomial(realised_taps(units), 1.0 / k2)
    return float(np.abs(realised - np.asarray(target)).max())


def within_swing(peaks) -> bool:
    return max(peaks) * SCALING_MARGIN <= SWING_NORMALISED


def choose_units(scaled: loop.Taps, target, k2: float) -> dict:
    """Unit counts closest to the target D(z) whose states stay inside the scaled swing.

    Rounding each tap to the nearest unit is not enough. The nearest counts
    (15, 11 and 10 units) round both taps into resonator 2 up, and its peak plus
    10% ends 2% over the swing. So the candidates are tried in order of their
    D(z) error and the first one whose realised peaks plus 10% fit is taken.
    """
    candidates = sorted(
        candidate_units(scaled),
        key=lambda units: (denominator_error(units, target, k2), sorted(units.items())),
    )
    for units in candidates:
        if within_swing(state_peaks(realised_taps(units))):
            return units
    raise ValueError("no rounding of the scaled taps keeps both states inside the scaled swing")


def realised_taps(units: dict) -> loop.Taps:
    return loop.Taps(
        a1=units["r1_in"] / units["r1_ci"],
        b1=units["r1_dac"] / units["r1_ci"],
        c=units["r2_r1"] / units["r2_ci"],
        a2=units["r2_in"] / units["r2_ci"],
        b2=units["r2_dac"] / units["r2_ci"],
    )


def standard_tone(points: int = POINTS, phase: float = 0.0) -> np.ndarray:
    return loop.tone(TEST_AMPLITUDE, TONE_FREQUENCY, points, phase)


@dataclass
class Design:
    derivation: Derivation
    taps: loop.Taps
    peaks: tuple
    k1: float
    k2: float
    units: dict
    realised: loop.Taps
    realised_denominator: np.ndarray
    realised_peaks: tuple
    tone_peaks: tuple
    snr_db: float


def design() -> Design:
    derivation = derive()
    taps = taps_from(derivation.d2, derivation.d4)
    peaks = state_peaks(taps)
    k1, k2 = scale_factor(peaks[0]), scale_factor(peaks[1])
    units = choose_units(taps.scaled(k1, k2), derivation.coefficients, k2)
    realised = realised_taps(units)

    # The comparator only sees the sign of y2, so the realised D(z) is stated
    # with the quantizer gain 1/k2 that the unscaled design assumed.
    realised_denominator = denominator_polynomial(realised, 1.0 / k2)

    run = loop.run(standard_tone(), realised)
    return Design(
        derivation=derivation,
        taps=taps,
        peaks=peaks,
        k1=k1,
        k2=k2,
        units=units,
        realised=realised,
        realised_denominator=realised_denominator,
        realised_peaks=state_peaks(realised),
        tone_peaks=(float(np.abs(run.y1).max()), float(np.abs(run.y2).max())),
        snr_db=spectrum.snr_db(run.v, tone_bin=TONE_BIN),
    )


# Generated files

def spice_text(units: dict) -> str:
    lines = [
        "* UMAREL capacitor unit arrays",
        "* Generated by `python3 -m umarel.coefficients --write`. Do not edit by hand.",
        "* Port a is the MIM top plate (c0, summing-node side), b the bottom plate (c1).",
        "",
    ]
    for name in ARRAYS:
        lines.append(f".subckt umarel_{name} a b")
        for k in range(1, units[name] + 1):
            lines.append(f"XU{k} a b sky130_fd_pr__cap_mim_m3_1 w={UNIT_W:g} l={UNIT_L:g}")
        lines.append(".ends")
        lines.append("")
    return "\n".join(lines)


# Resonator 1's switches and capacitors, flat so that the drawn cell's extraction
# matches it device for device. The input sampling switch is left to the level above.

ARRAY_PORTS = (
    "vdd vss outp outn sump sumn inbp inbn dac1p dac1n vcm vcmi p1 p1b p1e p2 p2b p2e"
    " pa pab pb pbb pas pbs sa sab sea da dab dea sb sbb seb db dbb deb rst rstb"
)


def mosfet(name, drain, gate, source, bulk, model, length, width):
    junction = f"{width * 0.29:g}"
    perimeter = f"{2 * (width + 0.29):g}"
    return (
        f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} L={length:g} W={width:g} nf=1"
        f" ad={junction} as={junction} pd={perimeter} ps={perimeter}"
    )


def transmission_gate(name, a, b, on, onb, wn, wp):
    return [
        mosfet(f"{name}N", a, on, b, "vss", "nfet_01v8_lvt", 0.35, wn),
        mosfet(f"{name}P", a, onb, b, "vdd", "pfet_01v8_lvt", 0.35, wp),
    ]


def vcmi_switch(name, a, b, on, width):
    return [mosfet(name, a, on, b, "vss", "nfet_01v8", 0.15, width)]


def unit_array(name, top, bottom, count):
    return [f"X{name}{k} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={UNIT_W:g} l={UNIT_L:g}" for k in range(1, count + 1)]


def feed_in(name, source, bottom, top, side, phases, wn=8, wp=8, wns=4):
    """Switches of a feed-in branch (bottom plate driven, top plate on the summing side).

    Without a source the sampling switch is left out.
    """
    sample_on, sample_onb, sample_early, dump_on, dump_onb, dump_early = phases
    lines = []
    if source:
        lines += transmission_gate(f"{name}S1", source, bottom, sample_on, sample_onb, wn, wp)
    lines += vcmi_switch(f"{name}S2", top, "vcmi", sample_early, wns)
    lines += transmission_gate(f"{name}S3", bottom, "vcm", dump_on, dump_onb, wn, wp)
    lines += vcmi_switch(f"{name}S4", top, f"sum{side}", dump_early, wns)
    return lines


def array_half(side: str, units: dict) -> list:
    other = "n" if side == "p" else "p"
    out, sum_node = f"out{side}", f"sum{side}"
    tag = side.upper()

    def node(name):
        return f"{name}_{side}"

    lines = [f"* side {side}: banks A and B"]
    for bank, select, selectb, summing in (("A", "pa", "pab", "pas"), ("B", "pb", "pbb", "pbs")):
        bottom, top = node(f"ci{bank.lower()}_b"), node(f"ci{bank.lower()}_t")
        lines += transmission_gate(f"B{bank}{tag}S1", out, bottom, select, selectb, 12, 12)
        lines += vcmi_switch(f"B{bank}{tag}S2", top, sum_node, summing, 8)
        lines += unit_array(f"CI{bank}{tag}U", top, bottom, units["r1_ci"])

    lines += ["", f"* side {side}: double-delay taps from out{other}, each returning -2 y(n-2)"]
    taps = (("A", ("sa", "sab", "sea", "da", "dab", "dea")), ("B", ("sb", "sbb", "seb", "db", "dbb", "deb")))
    for tap, phases in taps:
        bottom, top = node(f"c2{tap.lower()}_b"), node(f"c2{tap.lower()}_t")
        lines += feed_in(f"T{tap}{tag}", f"out{other}", bottom, top, side, phases, wn=20, wp=20, wns=12)
        lines += unit_array(f"C2{tap}{tag}U", top, bottom, units["r1_c2"])

    undelayed = ("p1", "p1b", "p1e", "p2", "p2b", "p2e")
    lines += ["", f"* side {side}: input and DAC feed-ins"]
    lines += feed_in(f"I{tag}", None, f"inb{side}", node("in_t"), side, undelayed)
    lines += unit_array(f"CIN{tag}U", node("in_t"), f"inb{side}", units["r1_in"])
    lines += feed_in(f"D{tag}", f"dac1{side}", node("da_b"), node("da_t"), side, undelayed)
    lines += unit_array(f"CD{tag}U", node("da_t"), node("da_b"), units["r1_dac"])

    lines += ["", f"* side {side}: reset to the common modes"]
    lines += transmission_gate(f"R{tag}O", out, "vcm", "rst", "rstb", 4, 8)
    lines += vcmi_switch(f"R{tag}S", sum_node, "vcmi", "rst", 2)

    return lines


def array_text(units: dict) -> str:
    lines = [
        "* Resonator 1 switches and capacitors, both sides",
        "* Generated by `python3 -m umarel.coefficients --write`. Do not edit by hand.",
        "* Sizes as in the switched-capacitor parts: lvt gates at L 0.35 um for signal levels,",
        "* minimum-L NMOS on VCMI nodes, and 20 um taps for the 4.5 pF double-delay arrays.",
        "",
        f".subckt res1_array {ARRAY_PORTS}",
    ]
    for side in ("p", "n"):
        lines += array_half(side, units)
        lines.append("")
    lines.append(".ends res1_array")
    lines.append("")
    return "\n".join(lines)


def json_text(result: Design) -> str:
    def rounded(value):
        return round(float(value), 4)

    content = {
        "generated_by": "python3 -m umarel.coefficients --write",
        "unit": {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": UNIT_W, "l_um": UNIT_L},
        "units": result.units,
        "k1": rounded(result.k1),
        "k2": rounded(result.k2),
        "taps": {key: rounded(value) for key, value in asdict(result.realised).items()},
        "denominator": [rounded(value) for value in result.realised_denominator],
    }
    return json.dumps(content, indent=2) + "\n"


def report(result: Design) -> str:
    derivation = result.derivation
    d = derivation.coefficients
    lines = [
        f"reading = {derivation.reading}",
        "derived_denominator = " + " ".join(f"{value:.4f}" for value in derivation.full),
        f"d2 = {derivation.d2:.4f}",
        f"d4 = {derivation.d4:.4f}",
        f"pole_radius = {pole_radius(d):.4f}",
        f"peak_ntf_gain = {peak_ntf_gain(d):.4f}",
        "taps = " + " ".join(f"{key}={value:.4f}" for key, value in asdict(result.taps).items()),
        f"peak_y1 = {result.peaks[0]:.4f}",
        f"peak_y2 = {result.peaks[1]:.4f}",
        f"k1 = {result.k1:.4f}",
        f"k2 = {result.k2:.4f}",
        "units = " + " ".join(f"{key}={value}" for key, value in result.units.items()),
        "realised_taps = " + " ".join(f"{key}={value:.4f}" for key, value in asdict(result.realised).items()),
        "realised_denominator = " + " ".join(f"{value:.4f}" for value in result.realised_denominator),
        f"realised_pole_radius = {pole_radius(result.realised_denominator):.4f}",
        f"realised_peak_y1 = {result.realised_peaks[0]:.4f}",
        f"realised_peak_y2 = {result.realised_peaks[1]:.4f}",
        f"swing_limit = {SWING_NORMALISED / SCALING_MARGIN:.4f}",
        f"standard_tone_peak_y1 = {result.tone_peaks[0]:.4f}",
        f"standard_tone_peak_y2 = {result.tone_peaks[1]:.4f}",
        f"realised_snr_db = {result.snr_db:.2f}",
    ]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Derive the UMAREL taps and capacitor unit counts")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--write", action="store_true", help="write the generated files")
    action.add_argument("--check", action="store_true", help="fail if the generated files are stale")
    args = parser.parse_args(argv)

    result = design()
    print(report(result))
    expected = {
        SPICE_PATH: spice_text(result.units),
        ARRAY_PATH: array_text(result.units),
        JSON_PATH: json_text(result),
    }

    if args.write:
        for path, text in expected.items():
            path.write_text(text)
        return 0

    if args.check:
        stale = [path for path, text in expected.items() if not path.exists() or path.read_text() != text]
        for path in stale:
            print(f"stale: {path.relative_to(REPOSITORY)}", file=sys.stderr)
        return 1 if stale else 0

    return 0


if __name__ == "__main__":
    sys.exit(main())
