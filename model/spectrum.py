# ============================================================================
# spectrum.py  SNDR, tone and path image of a bitstream
# ============================================================================
"""Prints sndr_db, tone_dbfs and image_dbfs of a bitstream file."""

import argparse
import dataclasses
import math
import numbers
import sys

import numpy as np
import scipy.fft
import scipy.signal

FS         = 20e6
POINTS     = 2 ** 16
BAND_FIRST = 16128    # 4.921875 MHz
BAND_LAST  = 16640    # 5.078125 MHz
LOBE       = 3
TINY       = 1e-300


class SpectrumError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Reading:
    sndr_db:    float
    tone_dbfs:  float
    image_dbfs: float    # nan where the image lobe meets the tone lobe
    tone_bin:   int
    image_bin:  int


# Periodic Hann window, so a coherent tone fills exactly three bins
WINDOW = scipy.signal.windows.hann(POINTS, sym=False)
WINDOW_POWER = POINTS * np.sum(WINDOW ** 2)


def image_bin(tone_bin):
    """Bin of the path image, the tone mirrored about fs/4."""
    return POINTS // 2 - tone_bin


def lobe(centre):
    return np.arange(centre - LOBE, centre + LOBE + 1)


def integer_bin(tone_bin):
    if isinstance(tone_bin, bool) or not isinstance(tone_bin, numbers.Integral):
        raise SpectrumError(f"tone bin {tone_bin!r} is not an integer")
    return tone_bin


def finite_row(values, what, size=None):
    """values as one row of finite floats, of the given size where one is given."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError(f"the {what} are not numbers") from None
    if values.ndim != 1:
        raise SpectrumError(f"expected one row of {what}, got shape {values.shape}")
    if size is not None and values.size != size:
        raise SpectrumError(f"expected {size} {what}, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise SpectrumError(f"the {what} are not all finite")
    return values


def check(samples, tone_bin):
    """The samples as a float array, after the checks the method needs."""
    integer_bin(tone_bin)
    if not BAND_FIRST <= tone_bin <= BAND_LAST:
        raise SpectrumError(f"tone bin {tone_bin} lies outside the band, bins {BAND_FIRST} to {BAND_LAST}")
    return finite_row(samples, "samples", POINTS)


def power_spectrum(samples):
    """|DFT|^2 of the Hann-windowed samples, bins 0 to POINTS/2."""
    return np.abs(scipy.fft.rfft(samples * WINDOW)) ** 2


def amplitude_dbfs(lobe_power):
    """Sine amplitude of a whole lobe's power, in dB against amplitude 1."""
    return 10.0 * np.log10(max(4.0 * lobe_power / WINDOW_POWER, TINY))


def measure(samples, tone_bin):
    samples = check(samples, tone_bin)
    power = power_spectrum(samples)
    mirror = image_bin(tone_bin)

    # The tone owns its whole lobe, also the part past the band edge. The
    # image lobe counts as distortion in full, past the edge too.
    tone = lobe(tone_bin)
    image = lobe(mirror)
    band = np.arange(BAND_FIRST, BAND_LAST + 1)
    noise = np.setdiff1d(np.union1d(band, image), tone)

    tone_power = np.sum(power[tone])
    noise_power = np.sum(power[noise])
    sndr = 10.0 * np.log10(max(tone_power, TINY) / max(noise_power, TINY))
    if np.intersect1d(tone, image).size:
        image_level = np.nan
    else:
        image_level = amplitude_dbfs(np.sum(power[image]))
    return Reading(sndr_db=sndr, tone_dbfs=amplitude_dbfs(tone_power), image_dbfs=image_level,
                   tone_bin=int(tone_bin), image_bin=int(mirror))


def tone_error_db(bits, amplitude, tone_bin):
    """Level of a coherent tone in a short record of bits, in dB against amplitude.

    The record holds a whole number of tone cycles and takes no window, so
    the tone is bin tone_bin of its DFT alone.
    """
    integer_bin(tone_bin)
    bits = finite_row(bits, "bits")
    if not 0 < tone_bin < bits.size / 2:
        raise SpectrumError(f"tone bin {tone_bin} is not between 0 and half of {bits.size} points")
    if isinstance(amplitude, bool) or not isinstance(amplitude, numbers.Real) \
            or not (math.isfinite(amplitude) and amplitude > 0):
        raise SpectrumError(f"amplitude {amplitude!r} is not a positive number")
    measured = 2.0 * np.abs(scipy.fft.fft(bits)[tone_bin]) / bits.size

    # A silent bitstream must still give a figure, so that it fails its row.
    measured = max(measured, np.finfo(float).tiny)
    return 20.0 * np.log10(measured / amplitude)


def level_dbfs(samples):
    """Level of every bin, 0 to POINTS/2, in dBFS of a coherent sine's peak bin."""
    peak = np.abs(scipy.fft.rfft(samples * WINDOW)) * 2.0 / np.sum(WINDOW)
    return 20.0 * np.log10(np.maximum(peak, TINY))


def read_samples(path):
    """Samples of a text file, one number a line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}") from None
    values = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            values.append(float(line))
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number: {line.strip()[:40]}") from None
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", help="bitstream, one sample a line")
    parser.add_argument("--bin", type=int, required=True, dest="tone_bin", help="DFT bin of the tone")
    args = parser.parse_args(argv)
    try:
        reading = measure(read_samples(args.path), args.tone_bin)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {reading.sndr_db:.3f}")
    print(f"tone_dbfs = {reading.tone_dbfs:.3f}")
    if np.isfinite(reading.image_dbfs):
        print(f"image_dbfs = {reading.image_dbfs:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
