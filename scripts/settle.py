#!/usr/bin/env python3
# ============================================================================
# settle.py  settling time of switched-capacitor phases
# ============================================================================
"""Prints settle_ns (phi1) and settle2_ns (phi2) from an integrator run."""

import argparse
import os
import sys

import numpy as np


class BadInput(Exception):
    pass


def read_columns(path, names):
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            if not line.strip():
                continue
            try:
                rows.append([float(field) for field in line.split()])
            except ValueError:
                raise BadInput(f"{path}:{number}: not a row of numbers") from None
            if len(rows[-1]) != len(header):
                raise BadInput(f"{path}:{number}: {len(rows[-1])} fields, header has {len(header)}")
    missing = [name for name in names if name not in header]
    if missing:
        raise BadInput(f"{path}: missing column {', '.join(missing)}")
    if len(rows) < 2:
        raise BadInput(f"{path}: no data")
    data = np.array(rows)
    return [data[:, header.index(name)] for name in names]


def crossings(time, wave, level, rising):
    above = wave > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settle_times(time, phase, output, tolerance, guard, least_step):
    """Settling time of every window in which the phase is high."""
    level = 0.5 * (phase.max() + phase.min())
    starts = crossings(time, phase, level, rising=True)
    ends = crossings(time, phase, level, rising=False)
    results = []
    for start in starts:
        later = ends[ends > start]
        if not len(later):
            break
        end = later[0] - guard
        final = np.interp(end, time, output)
        if abs(final) < least_step:
            continue
        inside = (time > start) & (time <= end)
        outside = np.abs(output[inside] - final) > tolerance * abs(final)
        if not outside.any():
            results.append(0.0)
            continue
        last = np.flatnonzero(outside)[-1]
        results.append(time[inside][last] - start)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", nargs="?", default="integrator.txt", help="relative to $SIGNOFF_DIR when set")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="share of the final output")
    parser.add_argument("--guard", type=float, default=1e-9, help="final value taken this long before the phase ends, ahead of the early phase")
    parser.add_argument("--least-step", type=float, default=0.1, help="phases that end nearer zero are not judged (V)")
    args = parser.parse_args(argv)
    args.path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.path)
    try:
        time, phase1, phase2, output = read_columns(args.path, ["time", "p1", "p2", "vod"])
        figures = {}
        for name, phase in (("settle_ns", phase1), ("settle2_ns", phase2)):
            times = settle_times(time, phase, output, args.tolerance, args.guard, args.least_step)
            if not times:
                raise BadInput(f"{args.path}: no {name[:-3]} window ends {args.least_step} V from zero")
            figures[name] = max(times) * 1e9
    except BadInput as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
