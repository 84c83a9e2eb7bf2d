#!/usr/bin/env python3
# ============================================================================
# path_gain.py  round-trip gain of each resonator path
# ============================================================================
"""Prints path_gain_pct, gain_a and gain_b from a mismatch run."""

import argparse
import os
import sys

import numpy as np

try:
    from scripts.settle import BadInput, crossings, read_columns
except ImportError:
    from settle import BadInput, crossings, read_columns


def held_states(time, phase1, path_a, output, guard):
    """State at the end of every phi1 window, with the path that owns it."""
    level = 0.5 * (phase1.max() + phase1.min())
    ends = crossings(time, phase1, level, rising=False)
    owner_level = 0.5 * (path_a.max() + path_a.min())
    states = []
    for end in ends:
        at = end - guard
        owner = "A" if np.interp(at, time, path_a) > owner_level else "B"
        states.append((end, owner, np.interp(at, time, output)))
    return states


def path_gains(states):
    """Round-trip gain of each path from its first three visits.

    With a constant input each visit obeys s[i+1] = -g s[i] + r, so
    g = -(s3 - s2)/(s2 - s1) holds whatever the input residue r and the
    state left by reset.
    """
    visits = {"A": [], "B": []}
    for _, path, state in states:
        visits[path].append(state)
    gains = {}
    for path, values in visits.items():
        if len(values) < 3:
            raise BadInput(f"path {path} has {len(values)} visits, needs 3")
        first, second, third = values[:3]
        if abs(second - first) < 1e-3:
            raise BadInput(f"path {path} got no charge packet")
        gains[path] = -(third - second) / (second - first)
    return gains["A"], gains["B"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", nargs="?", default="integrator.txt", help="relative to $SIGNOFF_DIR when set")
    parser.add_argument("--guard", type=float, default=1e-9, help="state taken this long before phi1 ends, ahead of the early phase")
    parser.add_argument("--after", type=float, default=0.0, help="ignore phi1 windows that end before this time")
    args = parser.parse_args(argv)
    args.path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.path)
    try:
        time, phase1, path_a, output = read_columns(args.path, ["time", "p1", "a1", "vod"])
        states = [item for item in held_states(time, phase1, path_a, output, args.guard) if item[0] >= args.after]
        gain_a, gain_b = path_gains(states)
    except BadInput as error:
        print(f"path_gain.py: {error}", file=sys.stderr)
        return 1
    print(f"gain_a = {gain_a:.6f}")
    print(f"gain_b = {gain_b:.6f}")
    print(f"path_gain_pct = {100 * abs(gain_a - gain_b) / (0.5 * (abs(gain_a) + abs(gain_b))):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
