#!/usr/bin/env python3
# ============================================================================
# sweep_summary.py  datasheet record of the model's corner sweeps
# ============================================================================
"""Writes a reStructuredText record of the model sweeps in build/sweeps."""

import argparse
import csv
import dataclasses
import math
import os
import sys
import tomllib

import numpy as np

# the model package and these scripts are imported from the project's root
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import sweeps  # noqa: E402
from model.spectrum import BAND_FIRST, BAND_LAST  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "guarel.limits.toml")

COLUMNS = {
    "level":     ("level_dbfs", "sndr_db", "tone_dbfs"),
    "frequency": ("tone_bin", "frequency_mhz", "sndr_db", "image_dbfs"),
    "spectrum":  ("bin", "frequency_mhz", "level_dbfs"),
    "mismatch":  ("gain_difference_pct", "image_dbfs", "sndr_db"),
}

# The image of a tone at exactly fs/4 falls on the tone, so the model
# writes nan for it.
MAY_BE_NAN = {("frequency", "image_dbfs")}

LIMIT_LEVEL_DBFS      = -6.0
IMAGE_DIFFERENCES_PCT = (0.1, 0.3)


class BadInput(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Limits:
    corners:           tuple
    sndr_db:           float
    path_gain_pct:     float
    path_gain_corners: tuple
    wakeup_us:         float


# -- limits ------------------------------------------------------------------

def read_limits(path=LIMITS):
    """Corners and the specification's limits that the sweeps and plots are held to."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BadInput(f"{path}: {error}") from None
    rows = {entry.get("name"): entry for entry in limits.get("spec", [])}

    def bound(name, key):
        if not isinstance(rows.get(name, {}).get(key), (int, float)):
            raise BadInput(f"{path}: no {key} for row {name}")
        return float(rows[name][key])

    corners = tuple(entry.get("name") for entry in limits.get("corner", []))
    if not corners or not all(corners):
        raise BadInput(f"{path}: no named corners")
    mismatch_corners = tuple(rows.get("path_gain", {}).get("corners", ()))
    if not mismatch_corners:
        raise BadInput(f"{path}: no corners for row path_gain")
    return Limits(corners, bound("sndr", "min"), bound("path_gain", "max"), mismatch_corners,
                  bound("wakeup_time", "max"))


# -- reading -----------------------------------------------------------------

def read_table(path, names, may_be_nan=()):
    """Columns of a CSV file as arrays, every value a number."""
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if not header:
            raise BadInput(f"{path}: empty")
        header = [name.strip() for name in header]
        missing = [name for name in names if name not in header]
        if missing:
            raise BadInput(f"{path}: missing column {', '.join(missing)}")
        rows = []
        for row in reader:
            if not any(field.strip() for field in row):
                continue
            if len(row) != len(header):
                raise BadInput(f"{path}:{reader.line_num}: {len(row)} fields, header has {len(header)}")
            values = []
            for name, field in zip(header, row):
                try:
                    value = float(field)
                except ValueError:
                    raise BadInput(f"{path}:{reader.line_num}: {name} {field!r} is not a number") from None
                if not math.isfinite(value) and not (name in may_be_nan and math.isnan(value)):
                    raise BadInput(f"{path}:{reader.line_num}: {name} {field!r} is not finite")
                values.append(value)
            rows.append(values)
    if not rows:
        raise BadInput(f"{path}: no data")
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in names}


def read_corner(folder):
    tables = {}
    for sweep, names in COLUMNS.items():
        may_be_nan = [name for name in names if (sweep, name) in MAY_BE_NAN]
        tables[sweep] = read_table(os.path.join(folder, f"{sweep}.csv"), names, may_be_nan)
    return tables


def corner_names(root, corners):
    """The given corners in order, then any other folder found."""
    if not os.path.isdir(root):
        raise BadInput(f"{root}: no such folder")
    missing = [corner for corner in corners if not os.path.isdir(os.path.join(root, corner))]
    if missing:
        raise BadInput(f"{root}: no folder for corner {', '.join(missing)}")
    others = sorted(name for name in os.listdir(root)
                    if name not in corners and os.path.isdir(os.path.join(root, name)))
    return list(corners) + others


def read_sweeps(root, corners):
    return {corner: read_corner(os.path.join(root, corner)) for corner in corner_names(root, corners)}


# -- figures -----------------------------------------------------------------

def peak_sndr(level):
    """Highest SNDR over the level sweep and the level where it falls."""
    index = int(np.argmax(level["sndr_db"]))
    return level["sndr_db"][index], level["level_dbfs"][index]


def least_working_level(level, floor_db=0.0):
    """Least level from which SNDR stays at or above floor_db up to the top level.

    A stray reading at or above the floor further down, below a level that
    misses it, is not counted.
    """
    order = np.argsort(level["level_dbfs"])[::-1]
    least = None
    for index in order:
        if level["sndr_db"][index] < floor_db:
            break
        least = level["level_dbfs"][index]
    return least


def worst_in_band(frequency):
    """Least SNDR over the tones of the band and the tone's frequency."""
    index = int(np.argmin(frequency["sndr_db"]))
    return frequency["sndr_db"][index], frequency["frequency_mhz"][index]


def image_at(mismatch, difference_pct):
    """Path image at one gain difference, linear between the sweep's points."""
    differences = mismatch["gain_difference_pct"]
    if np.any(np.diff(differences) <= 0):
        raise BadInput("mismatch sweep: gain differences do not rise")
    if not differences[0] <= difference_pct <= differences[-1]:
        raise BadInput(f"mismatch sweep: {difference_pct}% lies outside {differences[0]}% to {differences[-1]}%")
    return float(np.interp(difference_pct, differences, mismatch["image_dbfs"]))


def misses(tables, limit_db, path_gain_pct):
    """Every -6 dBFS point of one corner whose SNDR is below the limit, as (sweep, point, SNDR)."""
    level = tables["level"]
    at_limit = np.flatnonzero(np.isclose(level["level_dbfs"], LIMIT_LEVEL_DBFS))
    if not at_limit.size:
        raise BadInput(f"level sweep: no point at {LIMIT_LEVEL_DBFS:g} dBFS")

    found = []
    for index in at_limit:
        if level["sndr_db"][index] < limit_db:
            found.append(("level", f"{LIMIT_LEVEL_DBFS:g} dBFS", level["sndr_db"][index]))
    frequency = tables["frequency"]
    for mhz, sndr in zip(frequency["frequency_mhz"], frequency["sndr_db"]):
        if sndr < limit_db:
            found.append(("band", f"{mhz:.4f} MHz", sndr))
    mismatch = tables["mismatch"]
    for difference, sndr in zip(mismatch["gain_difference_pct"], mismatch["sndr_db"]):
        if difference <= path_gain_pct + 1e-9 and sndr < limit_db:
            found.append(("mismatch", f"{difference:g}% gain difference", sndr))
    return found


def summary(tables):
    peak, peak_level = peak_sndr(tables["level"])
    least = least_working_level(tables["level"])
    worst, worst_mhz = worst_in_band(tables["frequency"])
    images = [image_at(tables["mismatch"], difference) for difference in IMAGE_DIFFERENCES_PCT]
    return {
        "peak_sndr_db":     peak,
        "peak_level_dbfs":  peak_level,
        "least_level_dbfs": least,
        "range_db":         None if least is None else -least,
        "worst_sndr_db":    worst,
        "worst_mhz":        worst_mhz,
        "images_dbfs":      images,
    }


# -- record ------------------------------------------------------------------

def table(header, rows):
    """A simple reStructuredText table with its columns aligned."""
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def number(value, digits=1):
    return "none" if value is None else f"{value:.{digits}f}"


def record(results, found, limits):
    band = (sweeps.megahertz(BAND_FIRST), sweeps.megahertz(BAND_LAST))
    tone_mhz = sweeps.megahertz(sweeps.SPECTRUM_BIN)
    seeds = len(sweeps.SWEEP_SEEDS)
    lines = [
        ".. Generated by scripts/sweep_summary.py from the output of ``make sweeps``, not edited by hand.",
        "",
        "Model sweeps",
        "============",
        "",
        "1. Method",
        "---------",
        "",
        "The behavioural model is run at each corner with the parameters taken from",
        "the block simulations at that corner. Every point is the least SNDR, or the",
        f"largest image, over {seeds} seeds of noise and tone phase. The level and",
        f"mismatch sweeps place the tone at {tone_mhz:.4f} MHz, and the band sweep puts",
        f"a -6 dBFS tone on every odd bin of the band from {band[0]:.4f} to {band[1]:.4f} MHz,",
        "the tones of the sndr row.",
        "",
        "The 0 dB level is the least input level at which SNDR is at least 0 dB and",
        "stays so at every higher level. The dynamic range runs from that level to",
        "0 dBFS. The path image at a given gain difference is interpolated linearly",
        "between the points of the mismatch sweep, which keeps the mean of the two",
        "path gains.",
        "",
        "2. Results",
        "----------",
        "",
        "The figures of each corner are listed in the following table.",
        "",
    ]
    header = ["Corner", "Peak SNDR (dB)", "at (dBFS)", "0 dB level (dBFS)", "Range (dB)",
              "Least band SNDR (dB)", "at (MHz)"]
    header += [f"Image {difference:g}% (dBFS)" for difference in IMAGE_DIFFERENCES_PCT]
    rows = []
    for corner, figures in results.items():
        rows.append([corner, number(figures["peak_sndr_db"]), number(figures["peak_level_dbfs"], 0),
                     number(figures["least_level_dbfs"], 0), number(figures["range_db"], 0),
                     number(figures["worst_sndr_db"]), number(figures["worst_mhz"], 4)]
                    + [number(image) for image in figures["images_dbfs"]])
    lines += table(header, rows)

    lines += [
        "",
        "3. Misses",
        "---------",
        "",
        f"The specification's least SNDR of {limits.sndr_db:g} dB at {LIMIT_LEVEL_DBFS:g} dBFS is applied to the",
        "point of the level sweep at that level, to every tone of the band sweep and",
        "to every point of the mismatch sweep up to the specification's path gain",
        f"difference of {limits.path_gain_pct:g}%.",
        "",
    ]
    rows = [[corner, sweep, point, number(sndr), "miss"]
            for corner, points in found.items() for sweep, point, sndr in points]
    if rows:
        count = "One point misses" if len(rows) == 1 else f"{len(rows)} points miss"
        lines += [f"{count} the limit, as listed in the following table.", ""]
        lines += table(["Corner", "Sweep", "Point", "SNDR (dB)", "Status"], rows)
    else:
        lines.append("No point misses the limit.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="reStructuredText file to write, e.g. doc/sweeps.rst")
    parser.add_argument("--sweeps", default="build/sweeps", help="folder with one folder of CSV files for each corner")
    parser.add_argument("--limits", default=LIMITS, help="limits file that names the corners and the specification's limits")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        tables = read_sweeps(args.sweeps, limits.corners)
        results = {corner: summary(corner_tables) for corner, corner_tables in tables.items()}
        found = {corner: misses(corner_tables, limits.sndr_db, limits.path_gain_pct)
                 for corner, corner_tables in tables.items()}
    except BadInput as error:
        print(f"sweep_summary.py: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(record(results, found, limits))
    count = sum(len(points) for points in found.values())
    print(f"{args.output}: {len(tables)} corners, points below {limits.sndr_db:g} dB: {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
