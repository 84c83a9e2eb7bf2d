# ============================================================================
# mode_plots.py  datasheet curves of the fourth-order mode
# ============================================================================
"""Writes the fourth-order mode's spectrum and SNDR-against-level curves from
the cascade parameters that the model4 bench leaves (parameters4.json)."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# the model package is imported from the project's root
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import cascade, figures, loop, parameters, spectrum, sweeps  # noqa: E402
from scripts.datasheet_plots import save_figure  # noqa: E402

LEVELS_DBFS  = tuple(range(-90, 1, 3))
TONE_BIN     = sweeps.SPECTRUM_BIN
SEEDS        = (1, 2, 3)
SIZE_INCHES  = (6.4, 3.6)
BAND_MHZ     = (sweeps.megahertz(spectrum.BAND_FIRST), sweeps.megahertz(spectrum.BAND_LAST))


class PlotError(Exception):
    pass


def load(path):
    try:
        params = parameters.load(path)
    except (OSError, parameters.ParameterError) as error:
        raise PlotError(f"{path}: {error}") from None
    if not params.fourth_order:
        raise PlotError(f"{path}: the parameter set has no resonator 2")
    return params


# -- curves ------------------------------------------------------------------

def level_curve(params, levels_dbfs=LEVELS_DBFS, tone_bin=TONE_BIN, seeds=SEEDS):
    """Least SNDR over the seeds at each level, and the 0 dB crossing."""
    cases = [(tone_bin, seed) for _ in levels_dbfs for seed in seeds]
    shares = np.repeat(10.0 ** (np.asarray(levels_dbfs, dtype=float) / 20.0), len(seeds))
    results = cascade.run_cases(params, cases, amplitude_fs=shares)
    least = [min(results[number * len(seeds):(number + 1) * len(seeds)], key=lambda result: result.sndr_db).sndr_db
             for number in range(len(levels_dbfs))]
    return np.asarray(least), cascade.zero_db_level(levels_dbfs, least)


def spectrum_curve(params, tone_bin=TONE_BIN, seed=SEEDS[0]):
    """Level of every bin to fs/2 of one run at -6 dBFS, and its SNDR."""
    inputs = figures.tone_inputs(params, [(tone_bin, seed)], cascade.AMPLITUDE_FS)
    cells = loop.run(params, inputs, [figures.run_seed(tone_bin, seed, 0)])
    bits = cells.decisions[0, cascade.WARM_UP:]
    return spectrum.level_dbfs(bits), spectrum.measure(bits, tone_bin).sndr_db


# -- plots -------------------------------------------------------------------

def spectrum_plot(levels, sndr_db, corner, path):
    frequency = np.arange(levels.size) * loop.FS / spectrum.POINTS / 1e6
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(frequency, levels, linewidth=0.4, color="tab:blue")
    axes.axvspan(*BAND_MHZ, color="tab:green", alpha=0.2, label="band")
    axes.set_xlim(0.0, loop.FS / 2e6)
    axes.set_ylim(max(-180.0, float(np.min(levels))), 5.0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_title(f"Fourth-order mode, model at {corner}, -6 dBFS at {sweeps.megahertz(TONE_BIN):.3f} MHz, "
                   f"SNDR {sndr_db:.1f} dB", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    save_figure(figure, path)


def level_plot(levels_dbfs, sndr_db, zero_db_dbfs, corner, path):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(levels_dbfs, sndr_db, marker="o", markersize=2.5, linewidth=1.0, label=corner)
    axes.axvline(zero_db_dbfs, color="tab:gray", linestyle=":",
                 label=f"0 dB at {zero_db_dbfs:.1f} dBFS, range {-zero_db_dbfs:.1f} dB")
    axes.set_ylim(bottom=-10.0)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("Least SNDR of 3 seeds (dB)")
    axes.set_title(f"Fourth-order mode, SNDR against level at {sweeps.megahertz(TONE_BIN):.3f} MHz", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save_figure(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters4.json of a model4 run")
    parser.add_argument("out", help="folder of the PNG files")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)
    try:
        params = load(options.parameters)
        if not os.path.isdir(options.out):
            raise PlotError(f"{options.out} is not a folder")
        levels, sndr = spectrum_curve(params)
        spectrum_plot(levels, sndr, options.corner, os.path.join(options.out, "spectrum4.png"))
        least, zero_db = level_curve(params)
        level_plot(LEVELS_DBFS, least, zero_db, options.corner, os.path.join(options.out, "sndr_level4.png"))
    except (PlotError, cascade.CascadeError, spectrum.SpectrumError) as error:
        print(f"mode_plots.py: {error}", file=sys.stderr)
        return 1
    print(f"spectrum_sndr_db = {sndr:.2f}")
    print(f"zero_db_dbfs = {zero_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
