# ============================================================================
# cascade.py  figures of the fourth-order cascade
# ============================================================================

import argparse
import dataclasses
import sys

import numpy as np

from model import figures, loop, parameters, spectrum
from model.parameters import Resonator, peak_state_v

# -- planned cascade ---------------------------------------------------------
K1 = 0.3
K2 = 0.5

# -- least SNDR over the band ---------------------------------------------------
BAND_BINS    = tuple(range(spectrum.BAND_FIRST + 1, spectrum.BAND_LAST, 2))    # 256 odd bins
SEEDS        = (1, 2, 3)
AMPLITUDE_FS = 0.5
WARM_UP      = figures.WARM_UP
CHUNK        = 256

# -- dynamic range -----------------------------------------------------------------
# Every odd bin with one seed on a 4 dB grid. Each tone's 0 dB level is
# interpolated in dB between the highest grid level that reads at most 0 dB
# and the level above it.
RANGE_LEVELS_DBFS = tuple(range(-84, -47, 4))
RANGE_SEED        = 1

# -- overload -----------------------------------------------------------------------
OVERLOAD_FS       = 1.0
OVERLOAD_SAMPLES  = 1000
RECOVERY_LIMIT    = 500
RECOVERY_WINDOW   = 2000
OVERLOAD_BINS     = figures.TONE_BINS
OVERLOAD_SEED     = 1

# The undisturbed peak is the extreme of one record, and another trajectory
# under the same noise passes it by a few percent now and then (1.5% at
# ff_hot, 1,860 samples after the return), so the bound is 10% above it.
RECOVERY_MARGIN = 1.1

# A run whose states sit at the clip for this share of its samples has run
# away; in normal operation at -6 dBFS no sample reaches the clip.
RAILED_SHARE = 0.1


class CascadeError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Result:
    tone_bin:     int
    seed:         int
    level_dbfs:   float
    sndr_db:      float
    peak_v1:      float
    peak_v2:      float
    railed_share: float


def planned(params, k1=K1, k2=K2):
    """The cascade at k1 and k2, resonator 2 a copy of resonator 1's blocks.

    params is a second-order set from the block benches. Each resonator
    keeps the measured leak, carried share, gain curve and clip, and the
    input-referred noise noise_v / k. Comparator 2 is a copy of comparator 1,
    so its offset and dither keep their value in volts.
    """
    if params.fourth_order:
        raise CascadeError("the parameter set already holds resonator 2")
    input_noise = params.noise_v / params.k
    dither_v = params.dither_fraction * params.peak_state_v
    source = (f"{params.source}; cascade at k1 = {k1:g}, k2 = {k2:g}, resonator 2 a copy of resonator 1's "
              f"blocks (leak, carried share, gain curve, swing, input-referred noise, comparator), "
              f"its DAC at k1 VFS")
    second = Resonator(k=k2, dac_v=k1 * params.vfs, gain_a=params.gain_a, gain_b=params.gain_b,
                       cross=params.cross, gain_state_v=params.gain_state_v, swing_v=params.swing_v,
                       offset_v=params.offset_v, noise_v=k2 * input_noise, source=source,
                       gain_curve=params.gain_curve, clip_v=params.clip_v,
                       dither_fraction=dither_v / peak_state_v(k2, params.vfs))
    return dataclasses.replace(params, k=k1, noise_v=k1 * input_noise, source=source,
                               dither_fraction=dither_v / peak_state_v(k1, params.vfs), resonator2=second)


def measured(params, second, dac_ratio):
    """The cascade with resonator 2 from its own block benches.

    params is the second-order set of resonator 1, taken as it was measured.
    second holds resonator 2's k, path gains, carried share, the state of
    its gain reading and its state noise. Its OTA and comparator are the
    cells of resonator 1, so the gain curve, swing, offset and dither in
    volts are shared. Its DAC level at its input is dac_ratio VFS, the
    drawn ratio Cdac2/Ci2.
    """
    if params.fourth_order:
        raise CascadeError("the parameter set already holds resonator 2")
    missing = [name for name in ("k", "gain_a", "gain_b", "cross", "gain_state_v", "noise_v") if name not in second]
    if missing:
        raise CascadeError(f"resonator 2: no {', '.join(missing)}")
    dither_v = params.dither_fraction * params.peak_state_v
    source = (f"{params.source}; resonator 2 from its own path and noise runs, k1 = {params.k:.4g}, "
              f"k2 = {second['k']:.4g}, OTA and comparator shared with resonator 1, its DAC at {dac_ratio:.4g} VFS")
    resonator2 = Resonator(k=second["k"], dac_v=dac_ratio * params.vfs, gain_a=second["gain_a"],
                           gain_b=second["gain_b"], cross=second["cross"], gain_state_v=second["gain_state_v"],
                           swing_v=params.swing_v, offset_v=params.offset_v, noise_v=second["noise_v"],
                           source=source, gain_curve=params.gain_curve, clip_v=params.clip_v,
                           dither_fraction=dither_v / peak_state_v(second["k"], params.vfs))
    return dataclasses.replace(params, source=source, resonator2=resonator2)


def with_input_noise(params, noise_v):
    """The set with resonator 1's input-referred noise a sample set to noise_v."""
    return dataclasses.replace(params, noise_v=params.k * noise_v)


def railed_share(v1, v2, clip1, clip2):
    """Share of the samples of each run at which either state sits at its clip."""
    at_clip = np.abs(v1) >= clip1
    if v2 is not None:
        at_clip |= np.abs(v2) >= clip2
    return np.mean(at_clip, axis=-1)


# -- runs --------------------------------------------------------------------------

def run_cases(params, cases, amplitude_fs=AMPLITUDE_FS):
    """One Result a (tone_bin, seed) case, in chunks of CHUNK runs."""
    if not params.fourth_order:
        raise CascadeError("the parameter set has no resonator 2")
    amplitudes = np.broadcast_to(np.asarray(amplitude_fs, dtype=float), (len(cases),))
    results = []
    for start in range(0, len(cases), CHUNK):
        chunk = cases[start:start + CHUNK]
        shares = amplitudes[start:start + CHUNK]
        inputs = figures.tone_inputs(params, chunk, shares)
        cells = loop.run(params, inputs, [figures.run_seed(tone_bin, seed, 0) for tone_bin, seed in chunk])
        railed = railed_share(cells.v1, cells.v2, params.clip, params.resonator2.clip)
        for index, ((tone_bin, seed), share) in enumerate(zip(chunk, shares)):
            reading = spectrum.measure(cells.decisions[index, WARM_UP:], tone_bin)
            results.append(Result(tone_bin, seed, 20.0 * np.log10(share), reading.sndr_db,
                                  float(np.max(np.abs(cells.v1[index]))), float(np.max(np.abs(cells.v2[index]))),
                                  float(railed[index])))
    return results


def band_cases(seeds=SEEDS):
    return [(tone_bin, seed) for tone_bin in BAND_BINS for seed in seeds]


def band_figures(params, seeds=SEEDS):
    """Least and median SNDR at -6 dBFS over every odd bin, peak states and their margins."""
    results = run_cases(params, band_cases(seeds))
    return summary(results, params.swing_v, params.resonator2.swing_v)


def summary(results, swing1, swing2):
    if not results:
        raise CascadeError("no runs to judge")
    least = min(results, key=lambda result: result.sndr_db)
    peak1 = max(result.peak_v1 for result in results)
    peak2 = max(result.peak_v2 for result in results)
    railed = sum(result.railed_share > RAILED_SHARE for result in results)
    return {
        "sndr_db":          least.sndr_db,
        "sndr_median_db":   float(np.median([result.sndr_db for result in results])),
        "sndr_worst_bin":   least.tone_bin,
        "peak_v1_mv":       1e3 * peak1,
        "peak_v2_mv":       1e3 * peak2,
        "swing_margin_mv":  1e3 * min(swing1 - peak1, swing2 - peak2),
        "railed_runs":      railed,
        "unstable":         int(railed > 0),
    }


# -- dynamic range -----------------------------------------------------------------

def zero_db_level(levels_dbfs, sndr_db):
    """Input level of one tone at which its SNDR reaches 0 dB.

    The highest level that reads at most 0 dB and the level above it bound
    the crossing, which is interpolated linearly in dB between them.
    """
    levels = np.asarray(levels_dbfs, dtype=float)
    sndr = np.asarray(sndr_db, dtype=float)
    if levels.ndim != 1 or levels.shape != sndr.shape or levels.size < 2:
        raise CascadeError("need one SNDR for each of at least two levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(sndr))):
        raise CascadeError("levels and SNDR must be finite")
    order = np.argsort(levels)
    levels, sndr = levels[order], sndr[order]
    if np.any(np.diff(levels) == 0):
        raise CascadeError("a level is given twice")
    below = np.nonzero(sndr <= 0.0)[0]
    if below.size == 0:
        raise CascadeError(f"SNDR is above 0 dB already at {levels[0]:g} dBFS")
    last = below[-1]
    if last == levels.size - 1:
        raise CascadeError(f"SNDR is still at most 0 dB at {levels[-1]:g} dBFS")
    low, high = sndr[last], sndr[last + 1]
    return float(levels[last] + (0.0 - low) / (high - low) * (levels[last + 1] - levels[last]))


def range_of(results, levels_dbfs):
    """Least dynamic range over the tones, from one Result a tone and level."""
    by_tone = {}
    for result in results:
        by_tone.setdefault(result.tone_bin, {})[round(result.level_dbfs, 6)] = result.sndr_db
    if not by_tone:
        raise CascadeError("no runs to judge")
    wanted = [round(level, 6) for level in levels_dbfs]
    ranges = {}
    for tone_bin, readings in by_tone.items():
        if sorted(readings) != sorted(wanted):
            raise CascadeError(f"bin {tone_bin}: SNDR at {len(readings)} of {len(wanted)} levels")
        ranges[tone_bin] = -zero_db_level(wanted, [readings[level] for level in wanted])
    worst = min(ranges, key=ranges.get)
    return {"dynamic_range_db": ranges[worst], "dynamic_range_worst_bin": worst,
            "dynamic_range_median_db": float(np.median(list(ranges.values())))}


def dynamic_range(params, levels_dbfs=RANGE_LEVELS_DBFS, tone_bins=BAND_BINS, seed=RANGE_SEED):
    cases = [(tone_bin, seed) for _ in levels_dbfs for tone_bin in tone_bins]
    shares = np.repeat(10.0 ** (np.asarray(levels_dbfs, dtype=float) / 20.0), len(tone_bins))
    return range_of(run_cases(params, cases, shares), levels_dbfs)


# -- overload ----------------------------------------------------------------------

def recovery_samples(v1, v2, peak1, peak2, start, window=RECOVERY_WINDOW):
    """Samples from start until both states stay within peak1 and peak2.

    The states are judged over window samples from start; a run that never
    settles inside them reads window.
    """
    v1 = np.asarray(v1, dtype=float)
    v2 = np.asarray(v2, dtype=float)
    if v1.ndim != 1 or v1.shape != v2.shape:
        raise CascadeError("need one row of each state, of equal length")
    if not 0 <= start or start + window > v1.size:
        raise CascadeError(f"the states end before sample {start + window}")
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(v2)) and np.isfinite(peak1) and np.isfinite(peak2)):
        raise CascadeError("states and peaks must be finite")
    if peak1 <= 0 or peak2 <= 0:
        raise CascadeError("the bounds must be positive")
    outside = (np.abs(v1[start:start + window]) > peak1) | (np.abs(v2[start:start + window]) > peak2)
    hits = np.nonzero(outside)[0]
    return 0 if hits.size == 0 else int(hits[-1] + 1)


def overload_inputs(params, cases, overload_samples=OVERLOAD_SAMPLES, level_fs=OVERLOAD_FS, after=None):
    """Tones at level_fs for overload_samples, then at -6 dBFS, each with its row phase."""
    after = RECOVERY_LIMIT + spectrum.POINTS if after is None else after
    n = np.arange(overload_samples + after)
    amplitude = np.where(n < overload_samples, level_fs, AMPLITUDE_FS) * params.vfs
    rows = []
    for tone_bin, seed in cases:
        phase = np.random.default_rng(figures.run_seed(tone_bin, seed, 1)).uniform(0.0, 2.0 * np.pi)
        rows.append(amplitude * np.sin(2.0 * np.pi * tone_bin * n / spectrum.POINTS + phase))
    return np.array(rows)


def overload(params, tone_bins=OVERLOAD_BINS, seed=OVERLOAD_SEED):
    """Worst recovery after OVERLOAD_SAMPLES at 0 dBFS, and the SNDR it leaves.

    Each tone runs twice with the same seeds, once overloaded and once at
    -6 dBFS throughout. The undisturbed run's peaks, RECOVERY_MARGIN above,
    bound the states of the overloaded one, and both are read over the same
    2^16 samples, RECOVERY_LIMIT samples after the input's return.
    """
    cases = [(tone_bin, seed) for tone_bin in tone_bins]
    overloaded = overload_inputs(params, cases)
    steady = overload_inputs(params, cases, level_fs=AMPLITUDE_FS)
    seeds = [figures.run_seed(tone_bin, seed, 0) for tone_bin, seed in cases]
    cells = loop.run(params, np.vstack([overloaded, steady]), seeds + seeds)
    count = len(cases)
    first = OVERLOAD_SAMPLES + RECOVERY_LIMIT
    worst_samples, worst_delta, worst_bin = -1, np.inf, None
    for index, (tone_bin, _) in enumerate(cases):
        bound1 = RECOVERY_MARGIN * np.max(np.abs(cells.v1[count + index, WARM_UP:]))
        bound2 = RECOVERY_MARGIN * np.max(np.abs(cells.v2[count + index, WARM_UP:]))
        samples = recovery_samples(cells.v1[index], cells.v2[index], bound1, bound2, OVERLOAD_SAMPLES)
        after = spectrum.measure(cells.decisions[index, first:first + spectrum.POINTS], tone_bin).sndr_db
        before = spectrum.measure(cells.decisions[count + index, first:first + spectrum.POINTS], tone_bin).sndr_db
        if samples > worst_samples:
            worst_samples, worst_bin = samples, tone_bin
        worst_delta = min(worst_delta, after - before)
    return {
        "overload_recovery_samples": worst_samples,
        "overload_worst_bin":        worst_bin,
        "overload_sndr_delta_db":    worst_delta,
        "overload_peak_v1_mv":       1e3 * float(np.max(np.abs(cells.v1[:count]))),
        "overload_peak_v2_mv":       1e3 * float(np.max(np.abs(cells.v2[:count]))),
    }


# -- figures -----------------------------------------------------------------------

def all_figures(params):
    found = band_figures(params)
    found.update(dynamic_range(params))
    found.update(overload(params))
    return found


def noise_study(params, input_noise_v, seeds=SEEDS):
    """Least SNDR at -6 dBFS over the band and dynamic range at each input-referred noise of resonator 1."""
    rows = []
    for noise_v in input_noise_v:
        varied = with_input_noise(params, noise_v)
        row = {"input_noise_uv": 1e6 * noise_v}
        row.update(band_figures(varied, seeds))
        row.update(dynamic_range(varied))
        rows.append(row)
    return rows


FORMATS = {"sndr_worst_bin": "{:d}", "railed_runs": "{:d}", "unstable": "{:d}", "dynamic_range_worst_bin": "{:d}",
           "overload_recovery_samples": "{:d}", "overload_worst_bin": "{:d}"}


def lines_of(found):
    return [f"{name} = {FORMATS.get(name, '{:.3f}').format(value)}" for name, value in found.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.cascade",
                                     description="Figures of the fourth-order cascade for one parameter set.")
    parser.add_argument("params", help="JSON parameter file, with or without resonator 2")
    parser.add_argument("--noise-uv", type=float, nargs="+", metavar="UV",
                        help="only the noise study at these input-referred noises of resonator 1, uV a sample")
    args = parser.parse_args(argv)

    try:
        params = parameters.load(args.params)
        if not params.fourth_order:
            params = planned(params)
        if args.noise_uv:
            for row in noise_study(params, [1e-6 * value for value in args.noise_uv]):
                print(" ".join(f"{name}={FORMATS.get(name, '{:.3f}').format(value)}" for name, value in row.items()))
            return 0
        found = all_figures(params)
    except (parameters.ParameterError, ValueError) as error:
        print(f"cascade: {args.params}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines_of(found)))
    if found["unstable"]:
        print(f"cascade: {found['railed_runs']} runs railed, the loop is unstable", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
