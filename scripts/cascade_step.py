#!/usr/bin/env python3
# ============================================================================
# cascade_step.py  gains and sign of the cascade from held-bit steps
# ============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from scripts.modulator_post import WavesError, crossings, read_table  # noqa: E402

REQUIRED_COLUMNS = ("time", "p1", "p2", "rst", "x", "v1", "v2", "dec2", "din1", "din2")
PERIOD = 50e-9
READ_BEFORE = 1e-9
DECIDE_AFTER = 3e-9
# a decision is judged only where the state is clear of the comparator's
# offset and the dither it would have
CLEAR_STATE = 0.02
MIN_CLEAN = 3


class StepError(Exception):
    pass


# -- reading -----------------------------------------------------------------

def read_steps(path):
    try:
        return read_table(path, REQUIRED_COLUMNS)
    except WavesError as error:
        raise StepError(str(error)) from None


# -- samples -----------------------------------------------------------------

def samples(waves):
    """One row for each sample n after reset: V1 at the end of phi1, V2 at the end of the next phi2."""
    time = waves["time"]
    threshold = 0.5 * np.max(waves["p1"])
    release = crossings(time, waves["rst"], threshold, rising=False)
    if release.size == 0:
        raise StepError("reset is never released")
    phi1_ends = crossings(time, waves["p1"], threshold, rising=False)
    phi2_ends = crossings(time, waves["p2"], threshold, rising=False)
    phi1_ends = phi1_ends[phi1_ends > release[0]]

    rows = []
    for phi1_end in phi1_ends:
        later = phi2_ends[(phi2_ends > phi1_end) & (phi2_ends < phi1_end + PERIOD)]
        if later.size == 0:
            break
        phi2_end = later[0]
        window = (time >= phi1_end - 2 * PERIOD) & (time <= phi2_end)
        held = all(np.ptp(waves[name][window]) < 0.1 * max(np.max(np.abs(waves[name])), 1e-3)
                   for name in ("x", "din1", "din2")) and phi1_end - 2 * PERIOD > release[0]
        rows.append({
            "v1":    np.interp(phi1_end - READ_BEFORE, time, waves["v1"]),
            "v2":    np.interp(phi2_end - READ_BEFORE, time, waves["v2"]),
            "x":     np.interp(phi1_end, time, waves["x"]),
            "bit1":  np.interp(phi1_end, time, waves["din1"]) > threshold,
            "bit2":  np.interp(phi2_end, time, waves["din2"]) > threshold,
            "dec2":  np.interp(phi2_end + DECIDE_AFTER, time, waves["dec2"]) > threshold,
            "held":  held,
        })
    if len(rows) < 8:
        raise StepError(f"only {len(rows)} samples follow reset")
    return rows


# -- figures -----------------------------------------------------------------

def slope(inputs, outputs, what):
    inputs, outputs = np.asarray(inputs), np.asarray(outputs)
    if inputs.size < MIN_CLEAN or np.ptp(inputs) < 1e-3:
        raise StepError(f"{what}: too few held samples or no step")
    return np.polyfit(inputs, outputs, 1)[0]


def mean_step(values, selector, what):
    values, selector = np.asarray(values), np.asarray(selector)
    if np.count_nonzero(selector) < MIN_CLEAN or np.count_nonzero(~selector) < MIN_CLEAN:
        raise StepError(f"{what}: too few held samples on each side of the bit step")
    return np.mean(values[selector]) - np.mean(values[~selector])


def figures(rows, k1, k2, vfs):
    # sums of two visits of one path remove the state carried between them
    clean = [n for n in range(2, len(rows)) if rows[n]["held"]]
    sum1 = {n: rows[n]["v1"] + rows[n - 2]["v1"] for n in clean}
    sum2 = {n: rows[n]["v2"] + rows[n - 2]["v2"] for n in clean}

    first_bit1 = [n for n in clean if rows[n]["bit1"] == rows[clean[0]]["bit1"]] if clean else []
    first_bit2 = [n for n in clean if rows[n]["bit2"] == rows[clean[0]]["bit2"]] if clean else []
    input_slope = slope([rows[n]["x"] for n in first_bit1], [sum1[n] for n in first_bit1], "input step")
    link = slope([rows[n]["v1"] for n in first_bit2], [sum2[n] for n in first_bit2], "link")

    # the bit steps: what remains after the input's or the link's share, per unit of d
    same_x = [n for n in clean if abs(rows[n]["x"] - rows[clean[-1]]["x"]) < 1e-3]
    dac1 = mean_step([sum1[n] - input_slope * rows[n]["x"] for n in same_x],
                     [rows[n]["bit1"] for n in same_x], "resonator 1's bit") / 2
    dac2 = mean_step([sum2[n] - link * rows[n]["v1"] for n in clean],
                     [rows[n]["bit2"] for n in clean], "resonator 2's bit") / 2

    judged = [row for row in rows if abs(row["v2"]) > CLEAR_STATE]
    if not any(row["v2"] > 0 for row in judged) or not any(row["v2"] < 0 for row in judged):
        raise StepError("resonator 2's state never takes both signs, so comparator 2 is not judged")
    agree = [row["dec2"] == (row["v2"] > 0) for row in judged]
    comparator = 1 if all(agree) else -1 if not any(agree) else 0

    results = {
        "input_gain":      input_slope / k1,
        "dac1_gain":       dac1 / (k1 * vfs),
        "link_gain":       link,
        "dac2_gain":       dac2 / (k1 * k2 * vfs),
        "comparator_sign": comparator,
    }
    signs = [results[name] > 0 for name in ("input_gain", "dac1_gain", "link_gain", "dac2_gain")]
    results["cascade_sign"] = 1 if all(signs) and comparator == 1 else -1
    return results


# -- command line ------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Gains and sign of the cascade from the step bench's waves.")
    default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "steps.txt")
    parser.add_argument("steps", nargs="?", default=default, help="waves file (default: %(default)s)")
    parser.add_argument("--k1", type=float, default=1 / 3, help="resonator 1's gain Ci1/CF1")
    parser.add_argument("--k2", type=float, default=0.5, help="resonator 2's gain Ci2/CF2")
    parser.add_argument("--vfs", type=float, default=0.6, help="full scale, VREFP - VREFN")
    options = parser.parse_args(arguments)
    if min(options.k1, options.k2, options.vfs) <= 0:
        parser.error("k1, k2 and vfs must be positive")

    try:
        results = figures(samples(read_steps(options.steps)), options.k1, options.k2, options.vfs)
    except StepError as error:
        print(f"cascade_step: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
