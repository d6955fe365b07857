"""Bitstream files shared by the model, the benches and the spectrum scripts.

A file is one header line followed by the samples as the characters 0 and 1,
64 to a line, 1 standing for v = +1:

    umarel-bitstream samples=65536 fs=1820000
    0110100101...
"""

import re
from pathlib import Path

import numpy as np

MAGIC = "umarel-bitstream"
LINE = 64
HEADER = re.compile(rb"umarel-bitstream samples=(\d+) fs=([0-9.eE+]+)")


class BitstreamError(ValueError):
    """A bitstream file that is truncated, garbled or has a bad header."""


def write(path, bits, fs: float) -> None:
    values = np.asarray(bits)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("a bitstream is a non-empty 1-D sequence")
    if not np.all((values == 1) | (values == -1)):
        raise ValueError("bitstream samples must be +1 or -1")
    characters = np.where(values > 0, "1", "0")
    lines = ["".join(characters[k : k + LINE]) for k in range(0, values.size, LINE)]
    header = f"{MAGIC} samples={values.size} fs={fs:.10g}"
    Path(path).write_text("\n".join([header, *lines]) + "\n")


def read(path):
    """Samples (+1 and -1, int8) and fs of a bitstream file.

    Any fault raises BitstreamError naming it. A partial result is never returned.
    """
    data = Path(path).read_bytes()
    if not data:
        raise BitstreamError(f"{path}: empty file, no header")

    header, newline, body = data.partition(b"\n")
    match = HEADER.fullmatch(header)
    if not newline or match is None:
        shown = header[:60].decode("ascii", "replace")
        raise BitstreamError(f"{path}: bad header {shown!r}, expected '{MAGIC} samples=N fs=F'")
    samples = int(match.group(1))
    try:
        fs = float(match.group(2))
    except ValueError:
        raise BitstreamError(f"{path}: bad sample rate {match.group(2).decode()!r} in the header") from None
    if samples == 0 or not np.isfinite(fs) or fs <= 0:
        raise BitstreamError(f"{path}: header states {samples} samples at fs = {fs:g}, both must be positive")

    raw = np.frombuffer(body, dtype=np.uint8)
    is_newline = raw == ord("\n")
    is_bad = ~is_newline & (raw != ord("0")) & (raw != ord("1"))
    if is_bad.any():
        first = int(np.argmax(is_bad))
        line = 2 + int(np.count_nonzero(is_newline[:first]))
        previous = np.flatnonzero(is_newline[:first])
        column = first - (int(previous[-1]) + 1 if previous.size else 0) + 1
        raise BitstreamError(
            f"{path}: line {line}, column {column}: character {bytes([raw[first]])!r} is not 0 or 1"
        )

    digits = raw[~is_newline]
    if digits.size < samples:
        raise BitstreamError(f"{path}: truncated, the header states {samples} samples but the file holds {digits.size}")
    if digits.size > samples:
        raise BitstreamError(f"{path}: the file holds {digits.size} samples, more than the {samples} its header states")

    return np.where(digits == ord("1"), 1, -1).astype(np.int8), fs


def read_for_command(path):
    """read() for the command lines: a fault ends the program with its message and status 1."""
    try:
        return read(path)
    except (BitstreamError, OSError) as error:
        raise SystemExit(f"error: {error}") from None


def measure_command(argv, description, figure, measure, digits=4):
    """Command line of a bitstream measurement: FILE [--tone-bin N], printing 'figure = value'."""
    import argparse

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("path")
    parser.add_argument("--tone-bin", type=int, default=None)
    args = parser.parse_args(argv)
    bits, fs = read_for_command(args.path)
    print(f"{figure} = {measure(bits, fs=fs, tone_bin=args.tone_bin):.{digits}f}")
