#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py  datasheet figures from sweeps and sign-off values
# ============================================================================
"""Writes the datasheet's PNG figures from the model sweeps and a sign-off values.csv."""

import argparse
import collections
import csv
import dataclasses
import math
import os
import re
import sys

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# the model package and these scripts are imported from the project's root
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import sweeps  # noqa: E402
from model.loop import FS  # noqa: E402
from model.spectrum import BAND_FIRST, BAND_LAST  # noqa: E402
from scripts.sweep_summary import LIMITS, ROOT, BadInput, read_limits, read_sweeps  # noqa: E402

SEQUENCER = os.path.join(ROOT, "rtl", "sequencer.sv")
TYPICAL   = "tt"
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")

SIZE_INCHES = (6.0, 3.5)
DPI = 100
BAND_MHZ = (sweeps.megahertz(BAND_FIRST), sweeps.megahertz(BAND_LAST))
LIMIT_STYLE = {"color": "tab:red", "linestyle": "--", "linewidth": 1.0}

# A corner alone, or a corner and a sample number after a separator. The
# sign-off writes "ss_cold sample 28"; "ss_cold, sample 28", "ss_cold#28" and
# "ss_cold_28" are read the same way.
WHERE = re.compile(r"(?P<corner>[A-Za-z]\w*?)(?:(?:\s*[,;:#/]\s*|\s+|[_-])(?:sample[\s_#-]*)?(?P<sample>\d+))?")


@dataclasses.dataclass(frozen=True)
class Value:
    corner:  str
    sample:  int
    value:   float
    unit:    str
    netlist: str


# -- values ------------------------------------------------------------------

def parse_where(text):
    """Corner and sample number of a values.csv place, sample None for a plain corner."""
    match = WHERE.fullmatch(text.strip())
    if not match:
        raise BadInput(f"place {text!r} is neither a corner nor a corner and a sample number")
    sample = match.group("sample")
    return match.group("corner"), None if sample is None else int(sample)


def read_values(path, names):
    """Values of the named rows, a list for each row; every row must be present."""
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    found = collections.defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = [name.strip() for name in next(reader, [])]
        missing = [name for name in VALUE_COLUMNS if name not in header]
        if missing:
            raise BadInput(f"{path}: missing column {', '.join(missing)}")
        for line in reader:
            if not any(field.strip() for field in line):
                continue
            if len(line) != len(header):
                raise BadInput(f"{path}:{reader.line_num}: {len(line)} fields, header has {len(header)}")
            fields = dict(zip(header, (field.strip() for field in line)))
            if fields["row"] not in names:
                continue
            try:
                value = float(fields["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise BadInput(f"{path}:{reader.line_num}: {fields['row']} value {fields['value']!r} is not a number")
            try:
                corner, sample = parse_where(fields["where"])
            except BadInput as error:
                raise BadInput(f"{path}:{reader.line_num}: {error}") from None
            found[fields["row"]].append(Value(corner, sample, value, fields["unit"], fields["netlist"]))
    missing = [name for name in names if name not in found]
    if missing:
        raise BadInput(f"{path}: no row {', '.join(missing)}")
    return dict(found)


def per_corner(values, name, corners):
    """One value for each corner, of a row without samples."""
    result = {}
    for item in values:
        if item.sample is not None:
            raise BadInput(f"{name}: a sample number at {item.corner}, where one value a corner is expected")
        if item.corner in result:
            raise BadInput(f"{name}: {item.corner} appears twice")
        result[item.corner] = item.value
    missing = [corner for corner in corners if corner not in result]
    if missing:
        raise BadInput(f"{name}: no value at {', '.join(missing)}")
    return result


def samples(values, name, corners):
    """The sample values of each corner, at least two a corner."""
    result = collections.defaultdict(dict)
    for item in values:
        if item.sample is None:
            raise BadInput(f"{name}: {item.corner} has no sample number")
        if item.sample in result[item.corner]:
            raise BadInput(f"{name}: sample {item.sample} appears twice at {item.corner}")
        result[item.corner][item.sample] = item.value
    short = [corner for corner in corners if len(result.get(corner, {})) < 2]
    if short:
        raise BadInput(f"{name}: fewer than two samples at {', '.join(short)}")
    return {corner: np.array([result[corner][number] for number in sorted(result[corner])]) for corner in result}


# -- sequencer timing ----------------------------------------------------------

def sequencer_cycles(path=SEQUENCER):
    """Clock edges after EN rising at which PD falls, RST falls and VALID rises."""
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    cycles = {}
    for signal, name in (("PD", "SYNC_CYCLES"), ("RST", "RST_CYCLE"), ("VALID", "VALID_CYCLE")):
        match = re.search(rf"localparam\b[^;=]*\b{name}\s*=\s*(?:\d*'d)?(\d+)\s*;", text)
        if not match:
            raise BadInput(f"{path}: no localparam {name}")
        cycles[signal] = int(match.group(1))
    return cycles


# -- plots -------------------------------------------------------------------

def save_figure(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def spectrum_plot(columns, corner, path):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(columns["frequency_mhz"], columns["level_dbfs"], linewidth=0.4, color="tab:blue")
    axes.axvspan(*BAND_MHZ, color="tab:green", alpha=0.2, label="band")
    axes.set_xlim(0.0, FS / 2e6)
    axes.set_ylim(max(-160.0, float(np.min(columns["level_dbfs"]))), 5.0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_title(f"Output spectrum at {corner}, -6 dBFS tone at {sweeps.megahertz(sweeps.SPECTRUM_BIN):.3f} MHz",
                   fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    save_figure(figure, path)


def level_plot(tables, limits, path):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner, corner_tables in tables.items():
        level = corner_tables["level"]
        axes.plot(level["level_dbfs"], level["sndr_db"], marker="o", markersize=2.5, linewidth=1.0, label=corner)
    axes.plot([-6.0], [limits.sndr_db], marker="x", markersize=9, color="tab:red", linestyle="none",
              label=f"limit at -6 dBFS, {limits.sndr_db:g} dB")
    axes.set_ylim(bottom=-10.0)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("Least SNDR (dB)")
    axes.set_title("SNDR against input level", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save_figure(figure, path)


def band_plot(tables, limits, path):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner, corner_tables in tables.items():
        frequency = corner_tables["frequency"]
        axes.plot(frequency["frequency_mhz"], frequency["sndr_db"], marker="o", markersize=2.5, linewidth=1.0,
                  label=corner)
    axes.axhline(limits.sndr_db, label=f"limit, {limits.sndr_db:g} dB", **LIMIT_STYLE)
    highest = max(float(np.max(corner_tables["frequency"]["sndr_db"])) for corner_tables in tables.values())
    lowest = min(float(np.min(corner_tables["frequency"]["sndr_db"])) for corner_tables in tables.values())
    axes.set_ylim(min(lowest, limits.sndr_db) - 1.0, highest + 3.0)
    axes.set_xlim(*BAND_MHZ)
    axes.set_xlabel("Tone frequency (MHz)")
    axes.set_ylabel("Least SNDR (dB)")
    axes.set_title("SNDR across the band, -6 dBFS tone", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper center", fontsize=7, ncol=6)
    save_figure(figure, path)


def path_gain_plot(values, netlists, limits, path):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    corners = list(values)
    top = max(1.1 * limits.path_gain_pct, 1.05 * max(float(np.max(found)) for found in values.values()))
    edges = np.linspace(0.0, top, 45)
    axes.hist([values[corner] for corner in corners], bins=edges, stacked=True,
              label=[f"{corner} ({len(values[corner])} samples)" for corner in corners])
    axes.axvline(limits.path_gain_pct, label=f"limit, {limits.path_gain_pct:g}%", **LIMIT_STYLE)
    axes.set_xlim(0.0, top)
    axes.set_xlabel("Path gain difference (% of mean gain)")
    axes.set_ylabel("Samples")
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_title(f"Path gain mismatch, {', '.join(sorted(netlists))} netlist", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    save_figure(figure, path)


def wakeup_plot(valid_us, limits, cycles, path):
    figure, (times, timing) = plt.subplots(1, 2, figsize=SIZE_INCHES, gridspec_kw={"width_ratios": [1, 1.4]})

    # valid time at each corner
    corners = list(valid_us)
    times.plot(range(len(corners)), [valid_us[corner] for corner in corners], marker="o", linestyle="none")
    times.axhline(limits.wakeup_us, label=f"limit, {limits.wakeup_us:g} us", **LIMIT_STYLE)
    times.set_xticks(range(len(corners)), corners, rotation=45, fontsize=8)
    times.set_xlim(-0.5, len(corners) - 0.5)
    times.set_ylim(0.0, 1.2 * max(limits.wakeup_us, max(valid_us.values())))
    times.set_ylabel("EN to VALID (us)")
    times.set_title("Wake-up time", fontsize=10)
    times.grid(True, alpha=0.3)
    times.legend(loc="lower right", fontsize=8)

    # sequencer outputs against clock edges
    period_us = 1e6 / FS
    last = cycles["VALID"] + 2
    edges = np.arange(-2, last + 1)
    waves = {
        "EN":    edges >= 0,
        "PD":    edges < cycles["PD"],
        "RST":   edges < cycles["RST"],
        "VALID": edges >= cycles["VALID"],
    }
    for offset, (signal, wave) in enumerate(reversed(waves.items())):
        timing.step(edges, 1.5 * offset + 0.8 * wave, where="post", linewidth=1.2)
        timing.text(-2.5, 1.5 * offset + 0.3, signal, ha="right", va="center", fontsize=8)
    for signal in ("PD", "RST", "VALID"):
        timing.axvline(cycles[signal], color="0.6", linewidth=0.6, linestyle=":")
    timing.set_xticks([0, cycles["PD"], cycles["RST"], cycles["VALID"]])
    timing.set_xlim(-2, last)
    timing.set_yticks([])
    timing.set_xlabel(f"Clock edge after EN rises ({FS / 1e6:g} MHz)")
    timing.set_title("Sequencer outputs", fontsize=10)
    edge_axis = timing.secondary_xaxis("top", functions=(lambda edge: edge * period_us, lambda us: us / period_us))
    edge_axis.set_xlabel("Time (us)", fontsize=8)
    edge_axis.tick_params(labelsize=8)
    save_figure(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweeps", help="folder with one folder of sweep CSV files for each corner, e.g. build/sweeps")
    parser.add_argument("values", help="values.csv of a sign-off run")
    parser.add_argument("output", help="folder for the PNG files, made if missing")
    parser.add_argument("--limits", default=LIMITS, help="limits file that names the corners and the specification's limits")
    parser.add_argument("--sequencer", default=SEQUENCER, help="sequencer RTL that holds its cycle counts")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        cycles = sequencer_cycles(args.sequencer)
        values = read_values(args.values, ("path_gain", "wakeup_time"))
        path_gain = samples(values["path_gain"], "path_gain", limits.path_gain_corners)
        valid_us = per_corner(values["wakeup_time"], "wakeup_time", limits.corners)
        tables = read_sweeps(args.sweeps, limits.corners)
        if TYPICAL not in tables:
            raise BadInput(f"{args.sweeps}: no folder for corner {TYPICAL}")
    except BadInput as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.output, exist_ok=True)
    spectrum_plot(tables[TYPICAL]["spectrum"], TYPICAL, os.path.join(args.output, "spectrum.png"))
    level_plot(tables, limits, os.path.join(args.output, "sndr_level.png"))
    band_plot(tables, limits, os.path.join(args.output, "sndr_band.png"))
    netlists = {item.netlist for item in values["path_gain"]}
    path_gain_plot(path_gain, netlists, limits, os.path.join(args.output, "path_gain.png"))
    wakeup_plot(valid_us, limits, cycles, os.path.join(args.output, "wakeup.png"))
    print(f"{args.output}: 5 figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
