"""In-band SNR of a bitstream from a Hann-windowed FFT."""

from dataclasses import dataclass

import numpy as np

from .constants import BAND, FS


@dataclass
class BandPowers:
    signal: float
    noise: float
    tone_bin: int

    @property
    def snr_db(self) -> float:
        return 10 * np.log10(self.signal / self.noise)


def band_bins(points: int, fs: float = FS, band=BAND) -> np.ndarray:
    low = int(np.ceil(band[0] * points / fs))
    high = int(np.floor(band[1] * points / fs))
    return np.arange(low, high + 1)


def band_powers(samples, fs: float = FS, band=BAND, tone_bin=None, halfwidth: int = 3) -> BandPowers:
    """Tone and noise power in the band, in units of the samples squared.

    The tone is taken from its bin and halfwidth bins either side. When
    tone_bin is None the largest bin in the band is used. The noise is the mean
    of the other band bins times the number of bins in the band, so the bins
    given to the tone still count as noise bandwidth, and their share of noise
    is taken out of the tone.
    """
    x = np.asarray(samples, dtype=float)
    points = x.size
    window = np.hanning(points + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(x * window)) ** 2
    # one-sided, so a sine of amplitude A sums to A^2 / 2 over its bins
    spectrum *= 2.0 / (points * np.sum(window**2))

    bins = band_bins(points, fs, band)
    if tone_bin is None:
        tone_bin = int(bins[np.argmax(spectrum[bins])])
    if not bins[0] + halfwidth <= tone_bin <= bins[-1] - halfwidth:
        raise ValueError(f"tone bin {tone_bin} is not inside the band bins {bins[0]} to {bins[-1]}")

    is_tone = np.abs(bins - tone_bin) <= halfwidth
    noise_density = np.mean(spectrum[bins[~is_tone]])
    noise = noise_density * bins.size
    signal = np.sum(spectrum[bins[is_tone]]) - noise_density * np.count_nonzero(is_tone)
    return BandPowers(signal=float(signal), noise=float(noise), tone_bin=tone_bin)


def snr_db(samples, fs: float = FS, band=BAND, tone_bin=None, halfwidth: int = 3) -> float:
    return band_powers(samples, fs, band, tone_bin, halfwidth).snr_db


def main(argv=None):
    from . import bitstream

    bitstream.measure_command(argv, "In-band SNR of a bitstream file", "snr_db", snr_db, digits=3)


if __name__ == "__main__":
    main()
