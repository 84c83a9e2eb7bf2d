# ============================================================================
# figures.py  SNDR, image and swing figures of one parameter set
# ============================================================================

import argparse
import dataclasses
import sys

import numpy as np

from model import loop, parameters, spectrum

# -- runs of the row's figure ------------------------------------------------
# Every odd bin of the band, so each tone is coprime with the record
TONE_BINS = tuple(range(spectrum.BAND_FIRST + 1, spectrum.BAND_LAST, 2))
TONE_SEEDS = (1, 2, 3)
MISMATCH_SEEDS = (1,)
CENTRE_BIN = 16384
CENTRE_SEEDS = (1, 2, 3, 4)
AMPLITUDE_FS = 0.5
WARM_UP = 512

# Most runs simulated together, about 6 MB each
BATCH = 256

# -- agreement case, the modulator bench's own tone ----------------------------
AGREEMENT_BIN = 65
AGREEMENT_POINTS = 256

DITHER_FRACTIONS = (0.0, 0.02, 0.04, 0.06, 0.08, 0.1)


@dataclasses.dataclass(frozen=True)
class Result:
    tone_bin:     int
    seed:         int
    sndr_db:      float
    tone_dbfs:    float
    image_dbfs:   float
    peak_state_v: float


def run_seed(tone_bin, seed, stream):
    """Seed of one run: stream 0 draws the loop's noise and dither, stream 1 the tone phase."""
    return [seed, tone_bin, stream]


def tone_inputs(params, cases, amplitude_fs=AMPLITUDE_FS, warm_up=WARM_UP, points=spectrum.POINTS):
    """Coherent tones, one row a (tone_bin, seed) case, each with its own seeded phase.

    amplitude_fs is a share of full scale, one for all cases or one a case.
    """
    n = np.arange(warm_up + points) - warm_up
    amplitudes = np.broadcast_to(np.asarray(amplitude_fs, dtype=float), (len(cases),))
    rows = []
    for (tone_bin, seed), amplitude in zip(cases, amplitudes):
        phase = np.random.default_rng(run_seed(tone_bin, seed, 1)).uniform(0.0, 2.0 * np.pi)
        rows.append(amplitude * params.vfs * np.sin(2.0 * np.pi * tone_bin * n / points + phase))
    return np.array(rows)


def run_cases(params, cases, amplitude_fs=AMPLITUDE_FS, **overrides):
    """One Result a (tone_bin, seed) case, simulated in equal batches of at most BATCH cases.

    amplitude_fs and the overrides of loop.simulate take one value for all
    cases or one a case.
    """
    count = len(cases)
    amplitudes = np.broadcast_to(np.asarray(amplitude_fs, dtype=float), (count,))
    columns = {name: np.broadcast_to(np.asarray(value, dtype=float), (count,))
               for name, value in overrides.items()}
    size = -(-count // -(-count // BATCH))
    results = []
    for start in range(0, count, size):
        chunk = slice(start, min(start + size, count))
        batch = cases[chunk]
        inputs = tone_inputs(params, batch, amplitudes[chunk])
        seeds = [run_seed(tone_bin, seed, 0) for tone_bin, seed in batch]
        run = loop.simulate(params, inputs, seeds, **{name: value[chunk] for name, value in columns.items()})
        for index, (tone_bin, seed) in enumerate(batch):
            reading = spectrum.measure(run.bits[index, WARM_UP:], tone_bin)
            results.append(Result(tone_bin, seed, reading.sndr_db, reading.tone_dbfs, reading.image_dbfs,
                                  float(np.max(np.abs(run.state[index])))))
    return results


def row_cases(seeds=TONE_SEEDS):
    return [(tone_bin, seed) for tone_bin in TONE_BINS for seed in seeds]


def centre_cases():
    return [(CENTRE_BIN, seed) for seed in CENTRE_SEEDS]


# -- figures -----------------------------------------------------------------

def worst(tone_results, centre_results, swing_v):
    """Printed figures of a parameter set from its row runs and 5 MHz runs.

    The path image is the loudest over the row runs whose image lobe stands
    clear of the tone's.
    """
    if not tone_results or not centre_results:
        raise ValueError("no runs to judge")
    readings = [result.sndr_db for result in tone_results + centre_results]
    if not np.all(np.isfinite(readings)):
        raise ValueError("a run gave no finite SNDR")
    least = min(tone_results, key=lambda result: result.sndr_db)
    images = [result for result in tone_results if np.isfinite(result.image_dbfs)]
    if not images:
        raise ValueError("no run reads the path image")
    loudest = max(images, key=lambda result: result.image_dbfs)
    peak = max(result.peak_state_v for result in tone_results + centre_results)
    return {
        "sndr_db":           least.sndr_db,
        "sndr_median_db":    float(np.median([result.sndr_db for result in tone_results])),
        "sndr_worst_bin":    least.tone_bin,
        "sndr_5mhz_db":      min(result.sndr_db for result in centre_results),
        "image_dbfs":        loudest.image_dbfs,
        "image_worst_bin":   loudest.tone_bin,
        "image_median_dbfs": float(np.median([result.image_dbfs for result in images])),
        "peak_state_mv":     1e3 * peak,
        "swing_margin_mv":   1e3 * (swing_v - peak),
    }


def figures(params, seeds=TONE_SEEDS, **overrides):
    tones, centre = row_cases(seeds), centre_cases()
    results = run_cases(params, tones + centre, **overrides)
    return worst(results[:len(tones)], results[len(tones):], params.swing_v)


def dither_study(params, fractions=DITHER_FRACTIONS, seeds=TONE_SEEDS):
    """Least and median SNDR and the peak state at each dither fraction, on the row's runs."""
    cases = row_cases(seeds)
    every = cases * len(fractions)
    shares = np.repeat(fractions, len(cases))
    results = run_cases(params, every, dither_fraction=shares)
    study = []
    for number, fraction in enumerate(fractions):
        chunk = results[number * len(cases):(number + 1) * len(cases)]
        study.append({
            "fraction":       fraction,
            "sndr_db":        min(result.sndr_db for result in chunk),
            "sndr_median_db": float(np.median([result.sndr_db for result in chunk])),
            "peak_state_mv":  1e3 * max(result.peak_state_v for result in chunk),
        })
    return study


def agreement_tone(params, settle_samples, *, seed=1, phase=0.0, amplitude_fs=AMPLITUDE_FS):
    """Tone error in dB and tone phase in degrees of the modulator bench's case, run from reset.

    The loop starts from zero state with a coherent tone at bin 65 of 256
    (5.078125 MHz), whose phase at the first sample is given, runs
    settle_samples samples, and the 256 samples after them are read. The
    phase is that of the tone in d, the cell's sign (bits are -d), less the
    input's.
    """
    if settle_samples < 0:
        raise ValueError("settle_samples must not be negative")
    n = np.arange(settle_samples + AGREEMENT_POINTS)
    inputs = amplitude_fs * params.vfs * np.sin(2.0 * np.pi * AGREEMENT_BIN * n / AGREEMENT_POINTS + phase)
    bits = loop.simulate(params, inputs[None, :], [[seed, AGREEMENT_BIN, 0]]).bits[0, settle_samples:]
    window = np.exp(-2j * np.pi * AGREEMENT_BIN * np.arange(AGREEMENT_POINTS) / AGREEMENT_POINTS)
    tone, source = np.sum(-bits * window), np.sum(inputs[settle_samples:] * window)
    return spectrum.tone_error_db(bits, amplitude_fs, AGREEMENT_BIN), float(np.degrees(np.angle(tone / source)))


def agreement_tone_error_db(params, settle_samples, **case):
    """Tone error of the modulator bench's case, run from reset (agreement_tone)."""
    return agreement_tone(params, settle_samples, **case)[0]


# -- command line ------------------------------------------------------------

FORMATS = {"sndr_worst_bin": "{:d}", "image_worst_bin": "{:d}"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Figures of the modulator model for one parameter set.")
    parser.add_argument("params", help="JSON parameter file")
    parser.add_argument("--dither", action="store_true", help="also the least SNDR at each dither fraction")
    parser.add_argument("--agreement", type=int, metavar="SAMPLES",
                        help="print only the agreement case's tone_error_db, read after SAMPLES samples from reset")
    parser.add_argument("--phase", type=float, default=0.0, help="input phase in rad at the agreement case's first sample")
    args = parser.parse_args(argv)

    try:
        params = parameters.load(args.params)
    except parameters.ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    if args.agreement is not None and args.agreement < 0:
        parser.error("--agreement needs a sample count of at least 0")

    lines = []
    try:
        if args.agreement is not None:
            lines.append(f"tone_error_db = {agreement_tone_error_db(params, args.agreement, phase=args.phase):.4f}")
        else:
            for name, value in figures(params).items():
                lines.append(f"{name} = {FORMATS.get(name, '{:.3f}').format(value)}")
        if args.dither:
            for row in dither_study(params):
                percent = f"{100 * row['fraction']:g}"
                lines.append(f"sndr_dither{percent}_db = {row['sndr_db']:.3f}")
                lines.append(f"sndr_median_dither{percent}_db = {row['sndr_median_db']:.3f}")
                lines.append(f"peak_state_dither{percent}_mv = {row['peak_state_mv']:.3f}")
    except ValueError as error:
        print(f"model: {args.params}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
