# ============================================================================
# plots.py  plots of the model's sweeps
# ============================================================================

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from model import spectrum
from model.loop import FS

SIZE_INCHES = (6.0, 4.0)
DPI = 100
BAND_MHZ = (spectrum.BAND_FIRST * FS / spectrum.POINTS / 1e6, spectrum.BAND_LAST * FS / spectrum.POINTS / 1e6)


def _save(figure, axes, path):
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def level(columns, path):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(columns["level_dbfs"], columns["sndr_db"], marker="o", markersize=3)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("Least SNDR (dB)")
    _save(figure, axes, path)


def frequency(columns, path):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(columns["frequency_mhz"], columns["sndr_db"], marker="o", markersize=3)
    axes.set_xlabel("Tone frequency (MHz)")
    axes.set_ylabel("Least SNDR at -6 dBFS (dB)")
    _save(figure, axes, path)


def spectrum_plot(columns, path):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(columns["frequency_mhz"], columns["level_dbfs"], linewidth=0.5)
    axes.axvspan(*BAND_MHZ, color="tab:green", alpha=0.15, label="band")
    axes.set_xlim(0.0, FS / 2e6)
    axes.set_ylim(max(-160.0, np.min(columns["level_dbfs"])), 5.0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBFS, Hann peak bin)")
    axes.legend(loc="lower right")
    _save(figure, axes, path)


def mismatch(columns, path):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(columns["gain_difference_pct"], columns["image_dbfs"], marker="o", markersize=3)
    axes.set_xlabel("Path gain difference |gain_a - gain_b| (%)")
    axes.set_ylabel("Path image (dBFS)")
    _save(figure, axes, path)


PLOTS = {
    "level":     level,
    "frequency": frequency,
    "spectrum":  spectrum_plot,
    "mismatch":  mismatch,
}
