"""Behavioural model of the UMAREL loop: two double-delay resonators and a 1-bit quantizer.

Values are normalised to vref, so the comparator output v is +-1 and a full-scale
sine has amplitude 1. One call runs the difference equations cycle by cycle:

    y1(n) = -y1(n-2) + a1 u(n) + b1 v(n-1)
    y2(n) = -y2(n-2) + c y1(n-1) + a2 u(n-1) + b2 v(n-2)
    v(n)  = sign(y2(n))
"""

import math
from dataclasses import dataclass, replace

import numpy as np

from .constants import FS


@dataclass(frozen=True)
class Taps:
    """Feed-in coefficients of the loop, in units of the integrating capacitor CI."""

    a1: float
    b1: float
    c: float
    a2: float
    b2: float

    def scaled(self, k1: float, k2: float) -> "Taps":
        """Taps after resonator 1's state is multiplied by k1 and resonator 2's by k2."""
        return Taps(
            a1=self.a1 * k1,
            b1=self.b1 * k1,
            c=self.c * k2 / k1,
            a2=self.a2 * k2,
            b2=self.b2 * k2,
        )


@dataclass(frozen=True)
class Resonator:
    """Non-ideal parts of one double-delay resonator.

    ci and c2 hold the integrating and tap banks (A for even cycles, B for odd
    ones) relative to the nominal CI, so (1, 1) and (2, 2) is ideal. feed_pair
    scales the input tap on even and odd cycles, for a feed-in made of two
    alternating capacitors.

    residual is the fraction r of the step that is left unsettled at the end of
    the transfer. It pulls y(n) toward y(n-1), the output the OTA held before
    the transfer, so it moves the notch down by about r fs / 4 pi. coupling is a fixed capacitance x (relative to CI) from
    the OTA output to its own summing node, (1 + x) y(n) = -y(n-2) + x y(n-1) +
    inputs, which also moves the notch down by about x fs / 4 pi.

    gain is the OTA DC gain and beta the feedback factor during the transfer.
    detune rotates the resonator pole to f0 + detune (Hz). It does not occur in
    the circuit and is there to place a notch at a known offset.
    """

    ci: tuple[float, float] = (1.0, 1.0)
    c2: tuple[float, float] = (2.0, 2.0)
    feed_pair: tuple[float, float] = (1.0, 1.0)
    residual: float = 0.0
    coupling: float = 0.0
    gain: float = math.inf
    beta: float = 0.25
    detune: float = 0.0

    def with_bank_difference(self, difference: float) -> "Resonator":
        """Same resonator with bank B's CI larger than bank A's by the given fraction."""
        return replace(self, ci=(self.ci[0], self.ci[0] * (1.0 + difference)))


IDEAL = Resonator()


@dataclass
class LoopResult:
    v: np.ndarray
    y1: np.ndarray
    y2: np.ndarray


def _coefficients(resonator: Resonator):
    # factors on y(n-2) and on the inputs for each parity
    hold = [1.0 - c2 / ci for ci, c2 in zip(resonator.ci, resonator.c2)]
    charge = [1.0 / ci for ci in resonator.ci]
    # 2 cos(pi/2 + delta), written so that no detune gives exactly zero
    rotation = -2.0 * math.sin(2 * math.pi * resonator.detune / FS)
    if math.isinf(resonator.gain):
        leak = 1.0
    else:
        leak = 1.0 / (1.0 + 1.0 / (resonator.beta * resonator.gain))
    return hold, charge, rotation, leak


def run(
    u,
    taps: Taps,
    first: Resonator = IDEAL,
    second: Resonator = IDEAL,
    offset: float = 0.0,
    noise: float = 0.0,
    seed: int = 0,
) -> LoopResult:
    """Run the loop on the input samples u (normalised, one per cycle).

    offset is the comparator offset and noise the rms of a white noise added to
    the input, both normalised to vref. The noise is drawn from a generator
    seeded with seed, so a run is repeatable.
    """
    u = np.asarray(u, dtype=float)
    if noise:
        u = u + noise * np.random.default_rng(seed).standard_normal(u.size)

    # input contributions, computed ahead of the recursion
    feed1 = (taps.a1 * u).tolist()
    feed2 = np.concatenate(([0.0], taps.a2 * u[:-1])).tolist()

    hold1, charge1, rotation1, leak1 = _coefficients(first)
    hold2, charge2, rotation2, leak2 = _coefficients(second)
    pair2 = second.feed_pair
    pair1 = first.feed_pair
    r1, x1 = first.residual, first.coupling
    r2, x2 = second.residual, second.coupling
    b1, c, b2 = taps.b1, taps.c, taps.b2

    y1_prev = y1_prev2 = 0.0
    y2_prev = y2_prev2 = 0.0
    v_prev = v_prev2 = 1.0
    out_v = [0] * u.size
    out_y1 = [0.0] * u.size
    out_y2 = [0.0] * u.size

    for n in range(u.size):
        p = n & 1

        # resonator 1
        y1 = hold1[p] * y1_prev2 + rotation1 * y1_prev
        y1 += charge1[p] * (pair1[p] * feed1[n] + b1 * v_prev)
        y1 = (leak1 * y1 + x1 * y1_prev) / (1.0 + x1)
        y1 += r1 * (y1_prev - y1)

        # resonator 2
        y2 = hold2[p] * y2_prev2 + rotation2 * y2_prev
        y2 += charge2[p] * (c * y1_prev + pair2[p] * feed2[n] + b2 * v_prev2)
        y2 = (leak2 * y2 + x2 * y2_prev) / (1.0 + x2)
        y2 += r2 * (y2_prev - y2)

        v = 1.0 if y2 > offset else -1.0

        out_v[n] = v
        out_y1[n] = y1
        out_y2[n] = y2
        y1_prev2, y1_prev = y1_prev, y1
        y2_prev2, y2_prev = y2_prev, y2
        v_prev2, v_prev = v_prev, v

    return LoopResult(
        v=np.array(out_v, dtype=np.int8),
        y1=np.array(out_y1),
        y2=np.array(out_y2),
    )


TONE_GRID = 2.0**-20


def tone(amplitude: float, frequency: float, points: int, phase: float = 0.0) -> np.ndarray:
    """Sampled sine input, one sample a cycle.

    The samples are rounded to a grid of 2^-20 (-120 dBFS). Each comparator
    decision hangs on the last bits of y2, so a sine that differs by one ulp
    between maths libraries would give a different bitstream and different
    state peaks. On the grid the runs repeat exactly, which the --check of the
    generated capacitor files relies on.
    """
    n = np.arange(points)
    samples = amplitude * np.sin(2 * np.pi * frequency / FS * n + phase)
    return np.round(samples / TONE_GRID) * TONE_GRID


def stf(taps: Taps, frequency: float, quantizer_gain: float = 1.0) -> complex:
    """Linear signal transfer function of the loop at one frequency.

    quantizer_gain is the gain assumed for the comparator, 1 for unscaled taps
    and 1/k2 once resonator 2 is scaled by k2.
    """
    w = np.exp(-2j * np.pi * frequency / FS)
    g = quantizer_gain
    numerator = w * g * (taps.c * taps.a1 + taps.a2 * (1 + w**2))
    denominator = (1 + w**2) ** 2 - w**2 * g * (taps.c * taps.b1 + taps.b2 * (1 + w**2))
    return complex(numerator / denominator)
