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

REQUIRED_COLUMNS = ("time", "clk", "en", "valid", "dout", "power")
SETTLE_PREFIX = "s_"
QUIET_BEFORE_EDGE = 3e-9
QUIET_CYCLES = 32


class WavesError(Exception):
    pass


# -- reading -----------------------------------------------------------------

def read_waves(path):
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
    for name in REQUIRED_COLUMNS:
        if name not in names:
            raise WavesError(f"{path}: no column '{name}'")
    if not any(name.startswith(SETTLE_PREFIX) for name in names):
        raise WavesError(f"{path}: no column starting with '{SETTLE_PREFIX}'")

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


def valid_cycle(rising_edges, valid_time):
    """Index of the clock rising edge at or just before valid rises."""
    started = np.nonzero(rising_edges <= valid_time)[0]
    if started.size == 0:
        raise WavesError("valid rises before the first clock edge")
    return started[-1]


def tone_error_db(waves, valid_time, falling_edges, threshold, amplitude, tone_bin, points):
    sample_times = falling_edges[falling_edges > valid_time][:points]
    if sample_times.size < points:
        raise WavesError(f"only {sample_times.size} of {points} clock samples follow valid")
    bits = np.where(np.interp(sample_times, waves["time"], waves["dout"]) > threshold, 1.0, -1.0)
    try:
        return spectrum.tone_error_db(bits, amplitude, tone_bin)
    except spectrum.SpectrumError as error:
        raise WavesError(f"tone: {error}") from None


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


def figures(waves, amplitude, tone_bin, points):
    enable_time, valid_time = wake_up(waves)
    rising_edges, falling_edges, threshold = clock_edges(waves)
    first = valid_cycle(rising_edges, valid_time)
    return {
        "valid_us":        1e6 * (valid_time - enable_time),
        "tone_error_db":   tone_error_db(waves, valid_time, falling_edges, threshold, amplitude, tone_bin, points),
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
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
