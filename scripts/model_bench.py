#!/usr/bin/env python3
# ============================================================================
# model_bench.py  block runs at one corner, then the model
# ============================================================================
"""Runs the model's block benches through signoff's header and netlist.

The same blocks serve the model bench at each corner and each mismatch
sample: the round trip of both paths, the OTA transfer, the comparator trip
point and the noise estimate. The agreement bench adds the whole modulator.
"""

import argparse
import dataclasses
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

# the model package and these scripts are imported from the project's root
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from scripts import modulator_post, path_gain, settle  # noqa: E402

# -- bench constants -----------------------------------------------------------
# These follow the decks: mismatch.sp puts 0.3 V of input and the full DAC
# step into a path at the first visit of each segment, 0.9 V times k in all.
VFS           = 0.6
PACKET_V      = 0.9
PACKET_STATE  = 0.36
PATH_SEGMENTS = (1.03e-6, 1.48e-6)
PATH_VISITS   = 5
PATH_PACKETS  = {0}
PATH_GUARD    = 1e-9

# RST is released at cycle 16 and VALID rises at cycle 30
SETTLE_SAMPLES = 14

# -- second resonator's blocks ----------------------------------------------------
# mismatch.sp and noise.sp at stage = 2 run the second resonator's cell. Its
# release comes half a period later and its input is scaled by the drawn
# DAC ratio Cdac2/Ci2, so its packet is a third of the first one's.
SECOND_STAGE    = {"stage": 2}
DAC2_RATIO      = 1 / 3
SECOND_SEGMENTS = tuple(start + 25e-9 for start in PATH_SEGMENTS)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
FAILURE_LINES = re.compile(r"^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|"
                           r"simulation interrupted|singular matrix", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


# -- decks -----------------------------------------------------------------------

def subckt_names(text):
    return {match.group(1).lower()
            for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def resolve(path, root):
    path = path.strip().strip("'\"")
    path = path.replace("$ROOT", root).replace("${ROOT}", root)
    path = os.path.expandvars(path)
    if "$" in path:
        raise BenchError(f"unresolved variable in include {path}")
    return path if os.path.isabs(path) else os.path.join(root, path)


def expand(path, root, defined, depth=0):
    """Lines of a file with its includes inlined and signoff's cells left out."""
    if depth > 8:
        raise BenchError(f"includes nest too deep at {path}")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None

    kept, skipping = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping:
            skipping = keyword != ".ends"
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in defined:
            skipping = True
            continue
        if keyword in (".include", ".inc") and len(words) > 1:
            kept.extend(expand(resolve(line.split(None, 1)[1], root), root, defined, depth + 1))
            continue
        kept.append(line.replace("$ROOT", root))
    if skipping:
        raise BenchError(f"{path}: .subckt without .ends")
    return kept


def compose(deck, header, netlist, root, settings=None):
    """A deck with signoff's header and cells in place of its own copies.

    settings are .param lines placed after the deck's own, ahead of its
    final .end, so that they take precedence.
    """
    try:
        with open(netlist) as handle:
            defined = subckt_names(handle.read())
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}") from None
    if not defined:
        raise BenchError(f"{netlist} defines no subcircuit")
    if not os.path.isfile(header):
        raise BenchError(f"no header {header}")

    lines = expand(resolve(deck, root), root, defined)
    if not lines:
        raise BenchError(f"{deck} is empty")
    body = lines[1:]
    if settings:
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
        if not ends:
            raise BenchError(f"{deck} has no .end to place its settings before")
        extra = [f".param {name}={value}" for name, value in settings.items()]
        body = body[:ends[-1]] + extra + body[ends[-1]:]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


# -- runs ----------------------------------------------------------------------------

def figures_of(output):
    values = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def failed(output):
    match = FAILURE_LINES.search(output)
    return match.group(0).strip() if match else None


def run_deck(name, deck, folder, environment, raw=False, settings=None):
    root = os.getcwd()
    text = compose(deck, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], root, settings)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)

    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    reason = failed(output)
    if result.returncode != 0 or reason:
        raise BenchError(f"{name}: ngspice {'exit ' + str(result.returncode) if result.returncode else reason}; see {name}.log")
    return output if raw else figures_of(output)


def need(values, names, block):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{block}: no figure {', '.join(missing)}")
    return [values[name] for name in names]


# -- blocks --------------------------------------------------------------------------

def packet_state(segments, packets):
    """Mean state that each packet visit leaves in an empty path."""
    packet_states = [abs(segment[index][2]) for segment in segments for index in packets if index < len(segment)]
    if not packet_states:
        raise BenchError("no packet visit was read")
    return float(np.mean(packet_states))


def input_gain(segments, packets, packet_v=PACKET_V):
    """k from the state that each packet visit leaves in an empty path."""
    return packet_state(segments, packets) / packet_v


def read_paths(folder, name, starts):
    try:
        time, phase1, path_a, output = settle.read_columns(os.path.join(folder, "integrator.txt"),
                                                           ["time", "p1", "a1", "vod"])
        states = path_gain.held_states(time, phase1, path_a, output, PATH_GUARD)
        segments = path_gain.split(states, list(starts), PATH_VISITS)
        gain_a, gain_b, cross, _ = path_gain.path_gains(segments, PATH_PACKETS)
    except settle.BadInput as error:
        raise BenchError(f"{name}: {error}") from None
    return segments, {"gain_a": float(gain_a), "gain_b": float(gain_b), "cross": float(cross)}


def path_block(folder, environment):
    run_deck("path", "benches/mismatch.sp", folder, environment)
    segments, values = read_paths(folder, "path", PATH_SEGMENTS)
    values["k"] = input_gain(segments, PATH_PACKETS)
    return values


def second_path_block(folder, environment):
    """Round trip of both paths of the second resonator, and its k2."""
    run_deck("path2", "benches/mismatch.sp", folder, environment, settings=SECOND_STAGE)
    segments, values = read_paths(folder, "path2", SECOND_SEGMENTS)
    values["k"] = input_gain(segments, PATH_PACKETS, PACKET_V * DAC2_RATIO)
    values["gain_state_v"] = packet_state(segments, PATH_PACKETS)
    return values


def ota_block(folder, environment):
    values = run_deck("ota", "benches/ota_dc.sp", folder, environment)
    gain_db, peak_db, swing_mv = need(values, ["gain_db", "gain_peak_db", "swing_mv"], "ota")
    swing = 1e-3 * swing_mv
    if not 0 < PACKET_STATE < swing:
        raise BenchError(f"ota: swing {swing_mv} mV is below the packet state")
    gain, peak = 10 ** (gain_db / 20), 10 ** (peak_db / 20)
    return {"swing_v": swing, "clip_v": swing,
            "gain_curve": [[0.0, gain], [PACKET_STATE, peak], [swing, 0.5 * gain]]}


DITHER_LEVELS = ("p", "n")


def decisions_of(output):
    """Pairs of input and decision of each dither level, from the lines 'decision LEVEL VD BIT'."""
    levels = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "decision":
            continue
        try:
            level, vd, bit = words[1], float(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise BenchError(f"offset: unreadable line '{line.strip()[:60]}'") from None
        if len(words) != 4 or level not in DITHER_LEVELS or not math.isfinite(vd) or bit not in (0.0, 1.0):
            raise BenchError(f"offset: unreadable line '{line.strip()[:60]}'")
        levels.setdefault(level, []).append((vd, int(bit)))
    return levels


def trip_point(pairs):
    """Input at which the decisions turn from 0 to 1.

    The threshold is the one that the fewest decisions disagree with, the
    middle of all such gaps between inputs, so that flicker near it moves the
    estimate by no more than its width.
    """
    if len(pairs) < 4:
        raise BenchError(f"offset: {len(pairs)} decisions")
    inputs = np.array(sorted(vd for vd, _ in pairs))
    bits = np.array([bit for _, bit in sorted(pairs)])
    # disagreements with a threshold just below input j, j = 0 to n
    ones_below = np.concatenate(([0], np.cumsum(bits)))
    zeros_from = np.concatenate(([0], np.cumsum((1 - bits)[::-1])))[::-1]
    errors = ones_below + zeros_from
    best = np.nonzero(errors == errors.min())[0]
    if best[0] == 0 or best[-1] == len(inputs) or errors.min() >= 0.25 * len(pairs):
        raise BenchError("offset: the trip point is outside the ramp")
    middles = 0.5 * (inputs[best - 1] + inputs[best])
    return 0.5 * (middles[0] + middles[-1])


def comparator_shift(levels):
    """Offset and dither amplitude (V) from the trip points of both dither levels.

    The comparator says 1 above a trip point, so the offset that the model
    adds to the state is the negative of their mean; the dither is half
    their distance.
    """
    missing = [level for level in DITHER_LEVELS if level not in levels]
    if missing:
        raise BenchError(f"offset: no decisions at dither level {', '.join(missing)}")
    trips = [trip_point(levels[level]) for level in DITHER_LEVELS]
    return -0.5 * (trips[0] + trips[1]), 0.5 * abs(trips[0] - trips[1])


def offset_block(folder, environment):
    output = run_deck("offset", "benches/offset.sp", folder, environment, raw=True)
    offset, dither = comparator_shift(decisions_of(output))
    return {"offset_v": offset, "dither_v": dither}


def noise_block(folder, environment, name="noise", settings=None):
    values = run_deck(name, "benches/noise.sp", folder, environment, settings=settings)
    (noise_uv,) = need(values, ["state_noise_uv"], name)
    if noise_uv <= 0:
        raise BenchError(f"{name}: state noise {noise_uv} uV")
    return {"noise_v": 1e-6 * noise_uv}


def second_parameters(folder, environment):
    """The second resonator's own terms: both paths and its state noise.

    Its OTA and comparator are the cells of the first resonator, so their
    gain curve, swing, offset and dither are taken from those runs.
    """
    values = second_path_block(folder, environment)
    values.update(noise_block(folder, environment, "noise2", SECOND_STAGE))
    with open(os.path.join(folder, "parameters2.json"), "w") as handle:
        json.dump(values, handle, indent=1)
    return values


def parameters(folder, environment):
    values = {"vfs": VFS, "gain_state_v": PACKET_STATE}
    for block in (path_block, ota_block, offset_block, noise_block):
        values.update(block(folder, environment))

    # The model scales its dither to its nominal peak state.
    from model.parameters import peak_state_v
    values["dither_fraction"] = values.pop("dither_v") / peak_state_v(values["k"], VFS)
    values["source"] = (f"block benches at {environment.get('SIGNOFF_CORNER', '?')}"
                        f", seed {environment.get('SIGNOFF_SEED') or 'nominal'}")
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump(values, handle, indent=1)
    return values


# -- figures -------------------------------------------------------------------------

def transistor_tone(folder, environment, mode=0):
    """Figures of the whole-circuit run in the given mode (modulator_post's names)."""
    run_deck("modulator", "benches/modulator.sp", folder, environment, settings={"m4": mode})
    try:
        waves = modulator_post.read_waves(os.path.join(folder, "waves.txt"))
        return modulator_post.figures(waves, 0.5, 65, 256)
    except modulator_post.WavesError as error:
        raise BenchError(f"modulator: {error}") from None


def mode_of(environment):
    """0 for the second-order mode, 1 for the fourth-order one (SIGNOFF_M4)."""
    text = environment.get("SIGNOFF_M4", "0")
    try:
        mode = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_M4 is {text!r}, not 0 or 1") from None
    if mode not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_M4 is {text!r}, not 0 or 1")
    return int(mode)


def path_figures(gain_a, gain_b):
    """Gain difference of the paths and the round-trip loss of the worse one, in %."""
    gains = np.array([gain_a, gain_b], dtype=float)
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise BenchError(f"path gains {gain_a}, {gain_b} are not positive numbers")
    return {"path_gain_pct": 100 * abs(gains[0] - gains[1]) / np.mean(gains),
            "leak_pct": 100 * (1 - gains.min())}


def report(values, names, prefix=""):
    lines = []
    for name in names:
        value = values.get(name)
        if value is None or not math.isfinite(value):
            raise BenchError(f"model gave no finite {name}")
        lines.append(f"{prefix}{name} = {value:.6g}")
    print("\n".join(lines))


# -- fourth-order cascade --------------------------------------------------------------

# sndr_db, sndr_median_db, sndr_worst_bin   least and median SNDR at -6 dBFS over the band's odd bins, 3 seeds
# dynamic_range_db, _median_db, _worst_bin  0 dB SNDR level to 0 dBFS, least and median over the tones
# peak_v1_mv, peak_v2_mv                    largest state of each resonator at -6 dBFS
# swing_margin_mv                           least OTA swing less peak state, of both resonators
# overload_recovery_samples                 samples after 0 dBFS until both states are back near their peaks
# overload_sndr_delta_db                    SNDR after overload less the undisturbed one, least over tones
# overload_peak_v1_mv, overload_peak_v2_mv  largest states during the overload
# railed_runs, unstable                     runs at -6 dBFS held at the clip, and 1 if any
# k1, k2, dac2_mv                           measured gains, resonator 2's DAC level at its input
# noise1_input_uv, noise1_uv, noise2_uv     state noise a sample, resonator 1 also referred to its input
# dither2_mv, ota_swing_mv, cpu_s           comparator 2's dither, OTA swing, CPU of the whole bench
CASCADE_NAMES = ["sndr_db", "sndr_median_db", "sndr_worst_bin", "dynamic_range_db", "dynamic_range_median_db",
                 "dynamic_range_worst_bin", "peak_v1_mv", "peak_v2_mv", "swing_margin_mv", "overload_recovery_samples",
                 "overload_sndr_delta_db", "overload_peak_v1_mv", "overload_peak_v2_mv", "railed_runs", "unstable",
                 "k1", "k2", "dac2_mv", "noise1_input_uv", "noise1_uv", "noise2_uv", "dither2_mv", "ota_swing_mv",
                 "cpu_s"]


def cpu_seconds():
    """User and system time of this process and of the ngspice runs it waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def cascade_figures(params, second, folder, prefix="", strict=True):
    """Figures of the cascade built from both resonators' blocks, after its parameter file.

    The model bench prints them with the prefix cascade_ beside the
    second-order figures, and leaves an unstable loop to its row.
    """
    from model import cascade
    from model import parameters as model_parameters

    try:
        built = cascade.measured(params, second, DAC2_RATIO)
    except ValueError as error:
        raise BenchError(f"cascade parameters: {error}") from None
    path = os.path.join(folder, "parameters4.json")
    with open(path, "w") as handle:
        json.dump(dataclasses.asdict(built), handle, indent=1)
    try:
        planned = model_parameters.load(path)
    except model_parameters.ParameterError as error:
        raise BenchError(f"cascade parameters: {error}") from None
    print(f"source: {planned.source}")

    try:
        found = cascade.all_figures(planned)
    except ValueError as error:
        raise BenchError(f"cascade: {error}") from None
    second = planned.resonator2
    found.update({"k1": planned.k, "k2": second.k, "dac2_mv": 1e3 * second.dac_v,
                  "noise1_input_uv": 1e6 * planned.noise_v / planned.k, "noise1_uv": 1e6 * planned.noise_v,
                  "noise2_uv": 1e6 * second.noise_v,
                  "dither2_mv": 1e3 * second.dither_fraction * model_parameters.peak_state_v(second.k, planned.vfs),
                  "ota_swing_mv": 1e3 * planned.swing_v, "cpu_s": cpu_seconds()})
    report(found, CASCADE_NAMES, prefix)
    if strict and found["unstable"]:
        raise BenchError(f"cascade: {found['railed_runs']} runs railed at -6 dBFS, the loop is unstable")


def run_folder(environment):
    """The run folder, once signoff's folder, header and netlist are all given."""
    folder = environment.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise BenchError("SIGNOFF_DIR is not a folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name):
            raise BenchError(f"{name} is not set")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "mismatch", "agreement", "model4"])
    options = parser.parse_args(argv)

    environment = os.environ
    try:
        folder = run_folder(environment)

        from model import figures as model_figures
        from model import parameters as model_parameters

        values = parameters(folder, environment)
        try:
            params = model_parameters.from_mapping(values)
        except model_parameters.ParameterError as error:
            raise BenchError(f"parameters: {error}") from None

        if options.bench == "model4":
            cascade_figures(params, second_parameters(folder, environment), folder)
            return 0

        if options.bench == "agreement":
            mode = mode_of(environment)
            transistor = transistor_tone(folder, environment, mode)
            if mode:
                from model import cascade
                try:
                    params = cascade.measured(params, second_parameters(folder, environment), DAC2_RATIO)
                except ValueError as error:
                    raise BenchError(f"cascade parameters: {error}") from None
            model_tone, model_phase = model_figures.agreement_tone(params, SETTLE_SAMPLES)
            found = {"transistor_tone_error_db": transistor["tone_error_db"], "model_tone_error_db": model_tone,
                     "tone_delta_db": model_tone - transistor["tone_error_db"],
                     "transistor_tone_phase_deg": transistor["tone_phase_deg"],
                     "model_tone_phase_deg": model_phase,
                     "power_mw": transistor["power_mw"], "valid_us": transistor["valid_us"],
                     "settle_error_mv": transistor["settle_error_mv"]}
            report(found, list(found))
            return 0

        # One seed a tone in a mismatch sample keeps the sample short
        seeds = model_figures.MISMATCH_SEEDS if options.bench == "mismatch" else model_figures.TONE_SEEDS
        result = model_figures.figures(params, seeds)
        result.update(path_figures(values["gain_a"], values["gain_b"]))
        result.update({"gain_a": values["gain_a"], "gain_b": values["gain_b"],
                       "cross_pct": 100 * values["cross"], "k": values["k"],
                       "offset_mv": 1e3 * values["offset_v"], "noise_uv": 1e6 * values["noise_v"],
                       "dither_mv": 1e3 * params.dither_fraction * params.peak_state_v,
                       "ota_swing_mv": 1e3 * values["swing_v"]})
        report(result, ["sndr_db", "sndr_median_db", "sndr_worst_bin", "sndr_5mhz_db", "image_dbfs",
                        "image_worst_bin", "image_median_dbfs", "peak_state_mv", "swing_margin_mv",
                        "path_gain_pct", "leak_pct", "gain_a", "gain_b", "cross_pct", "k", "offset_mv", "dither_mv",
                        "noise_uv", "ota_swing_mv"])

        # The cascade shares resonator 1's block runs with the second-order
        # figures, which saves those runs a corner in CI. A cascade whose
        # figures cannot be formed (a loop broken by a fault) prints none of
        # them, so that its rows fail without voiding the second-order ones.
        if options.bench == "model":
            try:
                cascade_figures(params, second_parameters(folder, environment), folder, "cascade_", strict=False)
            except BenchError as error:
                print(f"model_bench.py: {error}", file=sys.stderr)
    except BenchError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
