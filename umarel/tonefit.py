"""Amplitude and phase of a tone of known frequency in a short record."""

import argparse
from dataclasses import dataclass

import numpy as np

from .constants import FS


@dataclass
class ToneFit:
    amplitude: float
    phase: float
    offset: float

    def error_db(self, reference_amplitude: float) -> float:
        """Fitted amplitude relative to reference_amplitude, in dB."""
        return float(20 * np.log10(self.amplitude / reference_amplitude))


def fit(samples, frequency: float, fs: float = FS) -> ToneFit:
    """Fit offset + amplitude sin(2 pi f n / fs + phase), n counted from the first sample.

    The least-squares fit is weighted by a Hann window. An unweighted fit over a
    few hundred cycles of a bitstream picks up the large shaped noise outside the
    band through the rectangular window's sidelobes.
    """
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 16:
        raise ValueError(f"a tone fit needs a 1-D record of at least 16 samples, got shape {x.shape}")

    n = np.arange(x.size)
    angle = 2 * np.pi * frequency / fs * n
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(x.size)])
    # interior points of a Hann window of size + 2, so no sample gets zero weight
    weight = np.sqrt(np.hanning(x.size + 2)[1:-1])
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], x * weight, rcond=None)
    in_phase, quadrature, offset = solution
    return ToneFit(
        amplitude=float(np.hypot(in_phase, quadrature)),
        phase=float(np.arctan2(quadrature, in_phase)),
        offset=float(offset),
    )


def amplitude_db(samples, frequency: float, reference_amplitude: float, fs: float = FS) -> float:
    return fit(samples, frequency, fs).error_db(reference_amplitude)


def main(argv=None):
    from . import bitstream

    parser = argparse.ArgumentParser(description="Fit a tone of known frequency to part of a bitstream file")
    parser.add_argument("path")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--amplitude", type=float, required=True, help="input amplitude, normalised to vref")
    parser.add_argument("--start", type=int, default=0)
    parser.add_argument("--length", type=int, default=256)
    args = parser.parse_args(argv)

    bits, fs = bitstream.read_for_command(args.path)
    record = bits[args.start : args.start + args.length]
    if record.size != args.length:
        raise SystemExit(f"the file holds {bits.size} samples, fewer than start + length")
    print(f"tone_error_db = {amplitude_db(record, args.frequency, args.amplitude, fs):.4f}")


if __name__ == "__main__":
    main()
