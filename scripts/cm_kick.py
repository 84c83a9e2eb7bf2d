#!/usr/bin/env python3
# ============================================================================
# cm_kick.py  output common-mode recovery after a kick
# ============================================================================
"""Prints recovery_cycles, overshoot_mv and kick_mv from a cmfb run.

The run is made twice, with the kick and without it; the common mode of the
second, sampled at the same instants, is taken from the first, so that what
remains is the kick's own response.
"""

import argparse
import os
import sys

import numpy as np

try:
    from scripts.settle import BadInput, crossings, read_columns
except ImportError:
    from settle import BadInput, crossings, read_columns


def cycle_samples(time, phase1, wave, guard):
    """The wave once a cycle, guard before phi1 ends."""
    level = 0.5 * (phase1.max() + phase1.min())
    ends = crossings(time, phase1, level, rising=False)
    at = ends - guard
    return at, np.interp(at, time, wave)


def recovery(at, samples, kick_time, tolerance):
    """Cycles after the kick until the common mode stays within tolerance.

    The reference is the last sample before the kick. Returns the number of
    cycles, the largest excursion against the kick's sign and the largest in
    its sign, both in volts and both positive.
    """
    before = np.flatnonzero(at < kick_time)
    after = np.flatnonzero(at >= kick_time)
    if len(before) < 2 or len(after) < 4:
        raise BadInput(f"{len(before)} cycles before and {len(after)} after the kick")
    reference = samples[before[-1]]
    error = samples[after] - reference
    peak = error[np.argmax(np.abs(error))]
    if peak == 0:
        raise BadInput("the kick did not move the common mode")
    sign = np.sign(peak)
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if len(outside) and outside[-1] == len(error) - 1:
        raise BadInput(f"the common mode is still {1e3 * abs(error[-1]):.3f} mV off at the end of the run")
    cycles = 0 if not len(outside) else outside[-1] + 1
    overshoot = max(0.0, float(np.max(-sign * error)))
    return cycles, overshoot, float(abs(peak))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", nargs="?", default="cmfb.txt", help="run with the kick, relative to $SIGNOFF_DIR when set")
    parser.add_argument("quiet", nargs="?", default="cmfb_quiet.txt", help="the same run without the kick")
    parser.add_argument("--kick", type=float, required=True, help="time of the kick")
    parser.add_argument("--guard", type=float, default=1e-9, help="sample this long before phi1 ends")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="recovered within this, in volts")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, phase1, vocm = read_columns(os.path.join(folder, args.path), ["time", "p1", "vocm"])
        quiet_time, quiet_phase1, quiet_vocm = read_columns(os.path.join(folder, args.quiet), ["time", "p1", "vocm"])
        at, samples = cycle_samples(time, phase1, vocm, args.guard)
        quiet_at, quiet_samples = cycle_samples(quiet_time, quiet_phase1, quiet_vocm, args.guard)
        if len(quiet_at) != len(at) or np.max(np.abs(quiet_at - at)) > 0.1e-9:
            raise BadInput("the two runs do not sample the same instants")
        samples = samples - quiet_samples
        cycles, overshoot, kick = recovery(at, samples, args.kick, args.tolerance)
    except BadInput as error:
        print(f"cm_kick.py: {error}", file=sys.stderr)
        return 1
    print(f"recovery_cycles = {cycles}")
    print(f"overshoot_mv = {1e3 * overshoot:.4f}")
    print(f"kick_mv = {1e3 * kick:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
