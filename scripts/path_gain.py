#!/usr/bin/env python3
# ============================================================================
# path_gain.py  round-trip gain of each resonator path
# ============================================================================
"""Prints path_gain_pct, gain_a, gain_b and cross_pct from a mismatch run."""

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


def path_gains(states, packets):
    """Round-trip gain of each path and the share of state that crosses paths.

    Between packets each visit obeys s[j] = -g s[j-2] + c s[j-1] + r, where g
    is the round-trip gain of the visit's own path, c the charge that CF
    carries over from the other path and r the input residue. The two paths
    get their packets at different visits, so a least-squares fit over the
    other visits tells g from c. The second visit is left out, since the
    state its path kept through reset is not known.
    """
    values = [state for _, _, state in states]
    owners = [path for _, path, _ in states]
    if set(owners[:2]) != {"A", "B"}:
        raise BadInput("the paths do not alternate")
    rows, targets = [], []
    for index in range(2, len(values)):
        if index in packets:
            continue
        before = values[index - 2]
        rows.append([-before if owners[index] == "A" else 0.0,
                     -before if owners[index] == "B" else 0.0,
                     values[index - 1], 1.0])
        targets.append(values[index])
    matrix = np.array(rows)
    if len(rows) < 6 or np.linalg.matrix_rank(matrix) < 4:
        raise BadInput(f"{len(values)} visits do not tell the two gains apart")
    (gain_a, gain_b, cross, residue), *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
    return gain_a, gain_b, cross, residue


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", nargs="?", default="integrator.txt", help="relative to $SIGNOFF_DIR when set")
    parser.add_argument("--guard", type=float, default=1e-9, help="state taken this long before phi1 ends, ahead of the early phase")
    parser.add_argument("--after", type=float, default=0.0, help="ignore phi1 windows that end before this time")
    parser.add_argument("--packets", default="0,5", help="visits, counted from 0 after --after, that take a charge packet")
    args = parser.parse_args(argv)
    args.path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.path)
    try:
        time, phase1, path_a, output = read_columns(args.path, ["time", "p1", "a1", "vod"])
        states = [item for item in held_states(time, phase1, path_a, output, args.guard) if item[0] >= args.after]
        try:
            packets = {int(item) for item in args.packets.split(",")}
        except ValueError:
            raise BadInput(f"--packets {args.packets}: not a list of whole numbers") from None
        gain_a, gain_b, cross, residue = path_gains(states, packets)
    except BadInput as error:
        print(f"path_gain.py: {error}", file=sys.stderr)
        return 1
    print(f"gain_a = {gain_a:.6f}")
    print(f"gain_b = {gain_b:.6f}")
    print(f"cross_pct = {100 * cross:.4f}")
    print(f"residue_mv = {1000 * residue:.4f}")
    print(f"path_gain_pct = {100 * abs(gain_a - gain_b) / (0.5 * (abs(gain_a) + abs(gain_b))):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
