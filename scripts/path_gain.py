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


def path_gains(segments, packets):
    """Round-trip gain of each path and the share of state that crosses paths.

    Between packets each visit obeys s[j] = -g s[j-2] + c s[j-1] + r, where g
    is the round-trip gain of the visit's own path, c the charge that CF
    carries over from the other path and r the input residue. Visits are
    counted from the start of each segment (a reset release), and the packets
    fall on the same visits of every segment. A least-squares fit over all
    other visits tells g from c. The second visit of a segment is left out,
    since the state its path kept through reset is not known.
    """
    rows, targets, loaded = [], [], set()
    for states in segments:
        values = [state for _, _, state in states]
        owners = [path for _, path, _ in states]
        if set(owners[:2]) != {"A", "B"}:
            raise BadInput("the paths do not alternate")
        loaded |= {owners[index] for index in packets if index < len(owners)}
        for index in range(2, len(values)):
            if index in packets:
                continue
            before = values[index - 2]
            rows.append([-before if owners[index] == "A" else 0.0,
                         -before if owners[index] == "B" else 0.0,
                         values[index - 1], 1.0])
            targets.append(values[index])
    matrix = np.array(rows)
    if loaded != {"A", "B"}:
        raise BadInput(f"only path {''.join(sorted(loaded))} takes a packet")
    if len(rows) < 6 or np.linalg.matrix_rank(matrix) < 4:
        raise BadInput(f"{len(rows)} visits do not tell the two gains apart")
    (gain_a, gain_b, cross, residue), *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
    return gain_a, gain_b, cross, residue


def split(states, starts, visits):
    """The visits of each segment, from each start time on, at most visits of them."""
    segments = []
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else np.inf
        inside = [item for item in states if start <= item[0] < end]
        segments.append(inside[:visits] if visits else inside)
    return segments


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", nargs="?", default="integrator.txt", help="relative to $SIGNOFF_DIR when set")
    parser.add_argument("--guard", type=float, default=1e-9, help="state taken this long before phi1 ends, ahead of the early phase")
    parser.add_argument("--after", default="0", help="times, with commas between them, that start a segment; phi1 windows that end before the first are ignored")
    parser.add_argument("--visits", type=int, default=0, help="phi1 windows read in each segment, all when 0")
    parser.add_argument("--packets", default="0,5", help="visits, counted from 0 in each segment, that take a charge packet")
    args = parser.parse_args(argv)
    args.path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.path)
    try:
        try:
            packets = {int(item) for item in args.packets.split(",")}
            starts = [float(item) for item in args.after.split(",")]
        except ValueError:
            raise BadInput(f"--packets {args.packets} --after {args.after}: not lists of numbers") from None
        if starts != sorted(starts) or args.visits < 0:
            raise BadInput(f"--after {args.after} --visits {args.visits}: segments out of order")
        time, phase1, path_a, output = read_columns(args.path, ["time", "p1", "a1", "vod"])
        states = held_states(time, phase1, path_a, output, args.guard)
        gain_a, gain_b, cross, residue = path_gains(split(states, starts, args.visits), packets)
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
