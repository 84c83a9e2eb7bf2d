#!/usr/bin/env python3
# ============================================================================
# modulator_post.py  wake-up, tone and power figures from waves
# ============================================================================

import argparse
import os
import sys

import numpy as np

# the model package is imported from the project's root
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import spectrum  # noqa: E402

REQUIRED_COLUMNS = ("time", "clk", "en", "valid", "dout", "mode", "vin", "power")
SETTLE_PREFIX = "s_"
QUIET_BEFORE_EDGE = 3e-9
QUIET_CYCLES = 32
REFERENCE_CYCLES = 64
RECOVERY_MARGIN = 1.1
# a state above this is an overload, not a -6 dBFS peak
STATE_LIMIT = 0.5


class WavesError(Exception):
    pass


# -- reading -----------------------------------------------------------------

def read_table(path, required):
    """Columns of a wrdata table with a header of names, by name.

    Every row must hold one finite number a column, and time must not run
    backwards."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WavesError(f"cannot read {path}: {error.strerror}")

    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise WavesError(f"{path} is empty")

    names = lines[0][1].split()
    if len(set(names)) != len(names):
        raise WavesError(f"{path}: a column name is repeated in the header")
    for name in required:
        if name not in names:
            raise WavesError(f"{path}: no column '{name}'")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WavesError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
        if len(row) != len(names) or not np.all(np.isfinite(row)):
            raise WavesError(f"{path}:{number}: expected {len(names)} finite numbers, got: {line.strip()[:60]}")
        rows.append(row)
    if len(rows) < 2:
        raise WavesError(f"{path}: fewer than two rows of data")

    table = np.array(rows)
    waves = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(waves["time"]) < 0):
        raise WavesError(f"{path}: time runs backwards")
    return waves


def read_waves(path):
    waves = read_table(path, REQUIRED_COLUMNS)
    if not any(name.startswith(SETTLE_PREFIX) for name in waves):
        raise WavesError(f"{path}: no column starting with '{SETTLE_PREFIX}'")
    return waves


# -- edges -------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Interpolated times at which value passes level in one direction."""
    if rising:
        index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        index = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise WavesError(f"{what} never rises")
    return later[0]


# -- figures -----------------------------------------------------------------

def wake_up(waves):
    time = waves["time"]
    enable = crossings(time, waves["en"], 0.5 * np.max(waves["en"]))
    if enable.size == 0:
        raise WavesError("en never rises")
    valid = crossings(time, waves["valid"], 0.5 * np.max(waves["valid"]))
    return enable[0], first_after(valid, enable[0], "valid")


def clock_edges(waves):
    threshold = 0.5 * np.max(waves["clk"])
    time, clock = waves["time"], waves["clk"]
    return crossings(time, clock, threshold), crossings(time, clock, threshold, rising=False), threshold


def fourth_order(waves, valid_time, threshold):
    """True when the latched mode is high over the whole record after valid."""
    after = waves["mode"][waves["time"] > valid_time]
    if after.size == 0:
        raise WavesError("the record ends at valid")
    high = after > threshold
    if not (np.all(high) or not np.any(high)):
        raise WavesError("mode changes after valid")
    return bool(high[0])


def valid_cycle(rising_edges, valid_time):
    """Index of the clock rising edge at or just before valid rises."""
    started = np.nonzero(rising_edges <= valid_time)[0]
    if started.size == 0:
        raise WavesError("valid rises before the first clock edge")
    return started[-1]


def sample_times(valid_time, edges, points):
    times = edges[edges > valid_time][:points]
    if times.size < points:
        raise WavesError(f"only {times.size} of {points} clock samples follow valid")
    return times


def read_bits(waves, times, threshold):
    return np.where(np.interp(times, waves["time"], waves["dout"]) > threshold, 1.0, -1.0)


def tone_error_db(waves, valid_time, edges, threshold, amplitude, tone_bin, points):
    bits = read_bits(waves, sample_times(valid_time, edges, points), threshold)
    try:
        return spectrum.tone_error_db(bits, amplitude, tone_bin)
    except spectrum.SpectrumError as error:
        raise WavesError(f"tone: {error}") from None


def tone_phase_deg(waves, times, bits, tone_bin):
    """Phase of the bitstream's tone less that of the input, read at the same edges."""
    samples = np.interp(times, waves["time"], waves["vin"])
    window = np.exp(-2j * np.pi * tone_bin * np.arange(times.size) / times.size)
    tone, source = np.sum(bits * window), np.sum(samples * window)
    if not abs(source) > 1e-3 * np.max(np.abs(samples)) * times.size or abs(tone) == 0:
        raise WavesError("no tone on the input or in the bits at the tone bin")
    return float(np.degrees(np.angle(tone / source)))


def settle_error_mv(waves, rising_edges, first):
    complete = rising_edges.size - 1 - first
    if complete < 1 + QUIET_CYCLES:
        raise WavesError(f"only {max(complete - 1, 0)} of {QUIET_CYCLES} quiet cycles follow valid")
    quiet_valid = rising_edges[first + 1] - QUIET_BEFORE_EDGE
    quiet_final = rising_edges[-QUIET_CYCLES:] - QUIET_BEFORE_EDGE

    worst = 0.0
    for name, value in waves.items():
        if name.startswith(SETTLE_PREFIX):
            at_valid = np.interp(quiet_valid, waves["time"], value)
            final = np.mean(np.interp(quiet_final, waves["time"], value))
            worst = max(worst, abs(at_valid - final))
    return 1e3 * worst


def power_mw(waves, rising_edges, first, cycles):
    if rising_edges.size <= first + cycles:
        raise WavesError(f"the run ends before {cycles} cycles follow valid")
    start, stop = rising_edges[first], rising_edges[first + cycles]
    time, power = waves["time"], waves["power"]

    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.interp(window_time, time, power)
    energy = np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time))
    return 1e3 * energy / (stop - start)


def recovery(waves, rising_edges):
    """Cycles after the burst until both states stay within 10% of their later peaks."""
    for name in ("v1", "v2"):
        if name not in waves:
            raise WavesError(f"no column '{name}' beside the overload column")
    time, burst = waves["time"], np.abs(waves["overload"])
    if not np.max(burst) > 0:
        raise WavesError("the overload burst is silent")
    return_time = time[np.nonzero(burst > 1e-3 * np.max(burst))[0][-1]]

    edges = rising_edges[rising_edges > return_time]
    if edges.size < 2 * REFERENCE_CYCLES + 1:
        raise WavesError(f"only {max(edges.size - 1, 0)} cycles follow the burst, "
                         f"fewer than {2 * REFERENCE_CYCLES}")
    starts = np.searchsorted(time, edges)
    peaks = [np.maximum.reduceat(np.abs(waves[name]), starts)[:-1] for name in ("v1", "v2")]

    # The reference is the -6 dBFS peak, taken over the last cycles of the
    # record. A state still in overload there would make its own reference,
    # so a reference above STATE_LIMIT counts as no recovery.
    settled = np.ones(peaks[0].size, dtype=bool)
    references = []
    for peak in peaks:
        reference = np.max(peak[-REFERENCE_CYCLES:])
        references.append(reference)
        settled &= peak <= RECOVERY_MARGIN * reference
    outside = np.nonzero(~settled)[0]
    cycles = 0 if outside.size == 0 else outside[-1] + 1
    return {
        "recovery_samples": cycles,
        "recovered":        int(cycles <= peaks[0].size - REFERENCE_CYCLES
                                and max(references) <= STATE_LIMIT),
        "peak_v1_mv":       1e3 * references[0],
        "peak_v2_mv":       1e3 * references[1],
    }


def figures(waves, amplitude, tone_bin, points):
    enable_time, valid_time = wake_up(waves)
    rising_edges, falling_edges, threshold = clock_edges(waves)
    first = valid_cycle(rising_edges, valid_time)
    if "overload" in waves:
        return {"valid_us": 1e6 * (valid_time - enable_time), **recovery(waves, rising_edges)}

    # The bit register takes phi1 in the second-order mode and phi2 in the
    # fourth-order mode, so the bits are read at the opposite clock edge.
    edges = rising_edges if fourth_order(waves, valid_time, threshold) else falling_edges
    times = sample_times(valid_time, edges, points)
    bits = read_bits(waves, times, threshold)
    return {
        "valid_us":        1e6 * (valid_time - enable_time),
        "tone_error_db":   tone_error_db(waves, valid_time, edges, threshold, amplitude, tone_bin, points),
        "tone_phase_deg":  tone_phase_deg(waves, times, bits, tone_bin),
        "settle_error_mv": settle_error_mv(waves, rising_edges, first),
        "power_mw":        power_mw(waves, rising_edges, first, points),
    }


# -- command line ------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of the modulator bench from its waves file.")
    default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    parser.add_argument("waves", nargs="?", default=default, help="waves file (default: %(default)s)")
    parser.add_argument("--amplitude", type=float, default=0.5, help="input amplitude, fraction of full scale")
    parser.add_argument("--bin", type=int, default=65, dest="tone_bin", help="DFT bin of the input tone")
    parser.add_argument("--points", type=int, default=256, help="samples after valid in the DFT")
    options = parser.parse_args(arguments)

    if not 0 < options.tone_bin < options.points // 2 or options.amplitude <= 0:
        parser.error("need 0 < bin < points/2 and a positive amplitude")

    try:
        results = figures(read_waves(options.waves), options.amplitude, options.tone_bin, options.points)
    except WavesError as error:
        print(f"modulator_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
