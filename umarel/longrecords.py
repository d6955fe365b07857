"""Long transistor records at several tone phases against the model on the same records.

Each folder is one `make long PHASE=P` run (benches/long.toml). The transistors'
decisions are read back from the run's ip.txt, and the noiseless model's decisions on
the same record (the same cycle after reset and input phase, the run's own block
parameters) from its agree_noiseless.bits. A 2048-cycle record has 8 noise bins in the
band, so its in-band noise scatters by about 1.5 dB from record to record; the records
are therefore combined by summing tone and noise powers over them. The model's own
expectation over the same parameters comes from EXPECTATION_RECORDS further noiseless
records at evenly spaced input phases, and the scatter of a combined figure of as many
records as the transistors' (or --set-records) from SETS sets drawn from them.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import agree, bitstream, model, spectrum, transient
from .constants import FS, TEST_AMPLITUDE

CYCLES = 2048
TONE_BIN = 513
# a coherent tone fills three bins of the Hann spectrum, as in the long record itself
HALFWIDTH = 1
EXPECTATION_RECORDS = 256
# sets of as many records as the transistors' (or --set-records), drawn from the expectation's
# records with a fixed seed, give the scatter of a combined figure of that many records
SETS = 4000
SET_SEED = 1
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_folder(folder):
    runs = sorted(Path(folder).glob("spec/long/*/command.log"))
    if len(runs) != 1:
        raise ValueError(f"{folder}: expected one long run, found {len(runs)}")
    return runs[0].parent


def waveform_folder(run):
    """The run's own ip folder, or the earlier run's that it analysed again with --record."""
    command = (run / "command.log.cmd").read_text() if (run / "command.log.cmd").exists() else ""
    match = re.search(r"--record (\S+?)'?(\s|$)", command)
    return Path(match.group(1)) if match else run / "ip"


def figures_of(run):
    figures = {}
    for line in (run / "command.log").read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    for name in ("cycles_after_reset", "input_phase_rad", "transistor_snr_db", "model_snr_db"):
        if name not in figures:
            raise ValueError(f"{run}: the run printed no {name}, so it did not finish")
    return figures


# bins of the plain spectrum about the tone whose median is the floor under the image
FLOOR_BINS = 16


def floor_dbc(bits, tone_bin=TONE_BIN):
    """Median bin of the plain spectrum within FLOOR_BINS of the tone, tone and image left
    out, against the tone. A record that starts on the loop's start-up transient leaks it
    flat over the plain spectrum, and an image bin at this floor is not resolved."""
    x = np.asarray(bits, dtype=float)
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    image_bin = x.size // 2 - tone_bin
    near = [k for k in range(tone_bin - FLOOR_BINS, tone_bin + FLOOR_BINS + 1) if k not in (tone_bin, image_bin)]
    return 10 * math.log10(np.median(power[near]) / power[tone_bin])


def powers(bits):
    """Tone, in-band noise, image and plain-spectrum floor power of one record."""
    band = spectrum.band_powers(bits, tone_bin=TONE_BIN, halfwidth=HALFWIDTH)
    image = 10 ** (agree.image_dbc(bits, TONE_BIN) / 10)
    floor = 10 ** (floor_dbc(bits) / 10)
    return np.array([band.signal, band.noise, image * band.signal, floor * band.signal])


def combined(rows):
    """SNR, image and floor of records taken together, as sums of their powers."""
    signal, noise, image, floor = np.sum(rows, axis=0)
    return 10 * math.log10(signal / noise), 10 * math.log10(image / signal), 10 * math.log10(floor / signal)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folders", nargs="+", help="build/long-P folders of make long")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--set-records", type=int, default=None,
                        help="records in a set for the scatter (default: as many as the folders)")
    args = parser.parse_args(argv)

    frequency = TONE_BIN * FS / CYCLES
    transistors, models, first = [], [], None
    try:
        for folder in args.folders:
            run = run_folder(folder)
            figures = figures_of(run)
            bits, _, _ = agree.transistor_window(waveform_folder(run), args.vdd, CYCLES, frequency)
            modelled, _ = bitstream.read(run / "agree_noiseless.bits")
            transistors.append(powers(bits))
            models.append(powers(modelled[:CYCLES]))
            t_snr, t_image, t_floor = combined([transistors[-1]])
            m_snr, m_image, m_floor = combined([models[-1]])
            print(f"# {folder}: input phase {figures['input_phase_rad']:.4f} rad, transistors {t_snr:.2f} dB "
                  f"(image {t_image:.1f} dBc on a floor of {t_floor:.1f}), model {m_snr:.2f} dB "
                  f"(image {m_image:.1f} dBc on {m_floor:.1f})")
            first = first or (run, figures)
    except (ValueError, OSError, model.ModelError, transient.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    t_snr, t_image, t_floor = combined(transistors)
    m_snr, m_image, m_floor = combined(models)

    # the model's expectation: the first run's parameters, noiseless, at evenly spaced phases
    run, figures = first
    expectation = []
    for k in range(EXPECTATION_RECORDS):
        bits = model.run(run / "expectation" / f"phase{k}.bits", run / "agree_noiseless.params", points=CYCLES,
                         folder=run / "model", amplitude=TEST_AMPLITUDE, settle=int(figures["cycles_after_reset"]),
                         tone_bin=TONE_BIN, phase=2 * math.pi * k / EXPECTATION_RECORDS)
        expectation.append(powers(bits[:CYCLES]))
    e_snr, _, _ = combined(expectation)
    single = [combined([row])[0] for row in expectation]
    set_records = args.set_records or len(transistors)
    if not 0 < set_records <= EXPECTATION_RECORDS:
        print(f"error: --set-records must lie in 1 to {EXPECTATION_RECORDS}", file=sys.stderr)
        return 1
    rng = np.random.default_rng(SET_SEED)
    expectation = np.array(expectation)
    sets = np.array([combined(expectation[rng.choice(len(expectation), set_records, replace=False)])[0]
                     for _ in range(SETS)])

    print(f"records = {len(transistors)}")
    print(f"transistor_snr_db = {t_snr:.3f}")
    print(f"model_snr_db = {m_snr:.3f}")
    print(f"snr_delta_db = {m_snr - t_snr:.3f}")
    print(f"transistor_image_dbc = {t_image:.2f}")
    print(f"model_image_dbc = {m_image:.2f}")
    print(f"transistor_floor_dbc = {t_floor:.2f}")
    print(f"model_floor_dbc = {m_floor:.2f}")
    print(f"model_expectation_snr_db = {e_snr:.3f}")
    print(f"model_expectation_delta_db = {e_snr - t_snr:.3f}")
    print(f"model_record_snr_min_db = {min(single):.2f}")
    print(f"model_record_snr_max_db = {max(single):.2f}")
    print(f"model_set_records = {set_records}")
    print(f"model_set_sigma_db = {sets.std():.3f}")
    print(f"model_sets_below_transistors = {np.mean(sets < t_snr):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
