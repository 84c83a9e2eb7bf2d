# ============================================================================
# sweeps.py  SNDR and image curves of one parameter set
# ============================================================================
"""Writes the model's sweeps of one parameter set as CSV files and plots."""

import argparse
import csv
import os
import sys
import time

import numpy as np

from model import figures, loop, parameters, spectrum

LEVELS_DBFS = np.arange(-70, 1, 2)
SWEEP_SEEDS = (1, 2, 3)
SPECTRUM_BIN = 16639
FREQUENCY_BINS = figures.TONE_BINS
GAIN_DIFFERENCES = np.linspace(0.0, 0.01, 21)


def megahertz(tone_bin):
    return tone_bin * loop.FS / spectrum.POINTS / 1e6


# -- sweeps ------------------------------------------------------------------

def level_sweep(params, levels_dbfs=LEVELS_DBFS, tone_bin=SPECTRUM_BIN, seeds=SWEEP_SEEDS):
    """Least SNDR over the seeds at each input level."""
    cases = [(tone_bin, seed) for _ in levels_dbfs for seed in seeds]
    amplitudes = np.repeat(10.0 ** (np.asarray(levels_dbfs, dtype=float) / 20.0), len(seeds))
    results = figures.run_cases(params, cases, amplitude_fs=amplitudes)
    columns = {"level_dbfs": [], "sndr_db": [], "tone_dbfs": []}
    for number, level in enumerate(levels_dbfs):
        chunk = results[number * len(seeds):(number + 1) * len(seeds)]
        least = min(chunk, key=lambda result: result.sndr_db)
        columns["level_dbfs"].append(float(level))
        columns["sndr_db"].append(least.sndr_db)
        columns["tone_dbfs"].append(least.tone_dbfs)
    return columns


def frequency_sweep(params, tone_bins=FREQUENCY_BINS, seeds=SWEEP_SEEDS):
    """Least SNDR and largest image over the seeds at each tone, -6 dBFS."""
    cases = [(tone_bin, seed) for tone_bin in tone_bins for seed in seeds]
    results = figures.run_cases(params, cases)
    columns = {"tone_bin": [], "frequency_mhz": [], "sndr_db": [], "image_dbfs": []}
    for number, tone_bin in enumerate(tone_bins):
        chunk = results[number * len(seeds):(number + 1) * len(seeds)]
        images = [result.image_dbfs for result in chunk if np.isfinite(result.image_dbfs)]
        columns["tone_bin"].append(tone_bin)
        columns["frequency_mhz"].append(megahertz(tone_bin))
        columns["sndr_db"].append(min(result.sndr_db for result in chunk))
        columns["image_dbfs"].append(max(images) if images else np.nan)
    return columns


def spectrum_at(params, tone_bin=SPECTRUM_BIN, seed=SWEEP_SEEDS[0]):
    """Level of every bin up to fs/2 of one run at -6 dBFS."""
    case = [(tone_bin, seed)]
    inputs = figures.tone_inputs(params, case)
    run = loop.simulate(params, inputs, [figures.run_seed(tone_bin, seed, 0)])
    levels = spectrum.level_dbfs(run.bits[0, figures.WARM_UP:])
    bins = np.arange(levels.size)
    return {"bin": bins.tolist(), "frequency_mhz": megahertz(bins).tolist(), "level_dbfs": levels.tolist()}


def mismatch_sweep(params, differences=GAIN_DIFFERENCES, tone_bin=SPECTRUM_BIN, seeds=SWEEP_SEEDS):
    """Largest image and least SNDR over the seeds at each gain difference, mean gain kept."""
    mean = 0.5 * (params.gain_a + params.gain_b)
    cases = [(tone_bin, seed) for _ in differences for seed in seeds]
    spread = np.repeat(differences, len(seeds))
    results = figures.run_cases(params, cases, gain_a=mean + spread / 2, gain_b=mean - spread / 2)
    columns = {"gain_difference_pct": [], "image_dbfs": [], "sndr_db": []}
    for number, difference in enumerate(differences):
        chunk = results[number * len(seeds):(number + 1) * len(seeds)]
        columns["gain_difference_pct"].append(100 * float(difference))
        columns["image_dbfs"].append(max(result.image_dbfs for result in chunk))
        columns["sndr_db"].append(min(result.sndr_db for result in chunk))
    return columns


SWEEPS = {
    "level":     level_sweep,
    "frequency": frequency_sweep,
    "spectrum":  spectrum_at,
    "mismatch":  mismatch_sweep,
}


# -- output ------------------------------------------------------------------

def write_csv(path, columns):
    names = list(columns)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in zip(*(columns[name] for name in names)):
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweeps", description=__doc__)
    parser.add_argument("params", help="JSON parameter file")
    parser.add_argument("folder", help="folder for the CSV files and plots, made if missing")
    parser.add_argument("--no-plots", action="store_true", help="CSV files only")
    args = parser.parse_args(argv)

    try:
        params = parameters.load(args.params)
    except parameters.ParameterError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.folder, exist_ok=True)

    for name, sweep in SWEEPS.items():
        started = time.process_time()
        columns = sweep(params)
        path = os.path.join(args.folder, f"{name}.csv")
        write_csv(path, columns)
        if not args.no_plots:
            from model import plots
            plots.PLOTS[name](columns, os.path.join(args.folder, f"{name}.png"))
        print(f"{name}_cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
