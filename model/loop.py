# ============================================================================
# loop.py  difference equations of the pseudo-2-path loop
# ============================================================================

import collections

import numpy as np

FS = 20e6
LFSR_LENGTH = 31
LFSR_TAP = 28
RESET_DECISION = -1.0     # DAC register cleared by RST, DOUT low

Run = collections.namedtuple("Run", "bits state")


def leak_scale(params):
    """Table (v, A(gain_state_v)/A(v)) that scales the measured leak, or None.

    Past the end of the gain table the last gain holds.
    """
    if params.gain_curve is None:
        return None
    levels, gains = np.array(params.gain_curve).T
    return levels, np.interp(params.gain_state_v, levels, gains) / gains


def lfsr_signs(seeds, count):
    """+-1 rows from the PRBS31 recurrence b[n] = b[n-28] xor b[n-31], one row a seed.

    A seed is the 31-bit start word, never zero.
    """
    seeds = np.asarray(seeds, dtype=np.int64).reshape(-1)
    if np.any((seeds <= 0) | (seeds >= 2 ** LFSR_LENGTH)):
        raise ValueError("LFSR seeds must lie in 1 .. 2^31 - 1")
    bits = np.zeros((seeds.size, count + LFSR_LENGTH), dtype=np.uint8)
    bits[:, :LFSR_LENGTH] = (seeds[:, None] >> np.arange(LFSR_LENGTH)) & 1
    for start in range(LFSR_LENGTH, count + LFSR_LENGTH, LFSR_TAP):
        stop = min(start + LFSR_TAP, count + LFSR_LENGTH)
        bits[:, start:stop] = bits[:, start - LFSR_TAP:stop - LFSR_TAP] ^ bits[:, start - LFSR_LENGTH:stop - LFSR_LENGTH]
    return 2.0 * bits[:, LFSR_LENGTH:] - 1.0


def _per_run(value, runs, name):
    column = np.broadcast_to(np.asarray(value, dtype=float), (runs,)).copy()
    if not np.all(np.isfinite(column)):
        raise ValueError(f"{name} is not finite")
    return column


def simulate(params, inputs, seeds, *, gain_a=None, gain_b=None, dither_fraction=None, start_state=(0.0, 0.0)):
    """Bitstream and state of every run, each of shape runs x samples.

    inputs holds the differential input x in V, one row a run. Each seed
    (anything numpy's default_rng takes) draws the run's state noise and its
    dither word. gain_a, gain_b and dither_fraction, when given, replace the
    parameter set's values, one a run or one for all. start_state is the
    state (s[-2], s[-1]) before the first sample, zero after reset.
    """
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    runs, count = inputs.shape
    if len(seeds) != runs:
        raise ValueError(f"{len(seeds)} seeds for {runs} runs")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("the input is not finite")

    # -- parameters of each run ----------------------------------------------
    k, vfs = params.k, params.vfs
    leak_a = 1.0 - _per_run(params.gain_a if gain_a is None else gain_a, runs, "gain_a")
    leak_b = 1.0 - _per_run(params.gain_b if gain_b is None else gain_b, runs, "gain_b")
    path_leak = (leak_a, leak_b)
    dither_level = params.peak_state_v * _per_run(
        params.dither_fraction if dither_fraction is None else dither_fraction, runs, "dither_fraction")
    scale = leak_scale(params)
    clip = params.clip

    # -- sequences drawn ahead of the loop, one column a run -----------------
    # The dither word is drawn after the noise, so that a run keeps its noise
    # whatever the dither.
    generators = [np.random.default_rng(seed) for seed in seeds]
    state_noise = np.column_stack([generator.normal(0.0, params.noise_v, count) for generator in generators])
    words = [int(generator.integers(1, 2 ** LFSR_LENGTH)) for generator in generators]
    dither = (lfsr_signs(words, count) * dither_level[:, None]).T
    delayed_input = np.zeros((count, runs))
    delayed_input[1:] = inputs[:, :-1].T

    # Offset and dither both act at the comparator input, so they are added
    # once here and the loop compares the state against their sum.
    comparator_shift = params.offset_v + dither

    state = np.empty((count, runs))
    bits = np.empty((count, runs))
    s2 = np.full(runs, float(start_state[0]))
    s1 = np.full(runs, float(start_state[1]))
    d2 = np.full(runs, RESET_DECISION)
    d1 = np.full(runs, RESET_DECISION)

    # -- loop, sample n on path n mod 2 ----------------------------------------
    for n in range(count):
        leak = path_leak[n % 2]                                  # gain_a, gain_b
        if scale is not None:
            leak = leak * np.interp(np.abs(s2), *scale)          # gain_curve, gain_state_v
        held    = -(1.0 - leak) * s2
        carried = params.cross * s1                              # cross
        charge  = -k * (delayed_input[n] - vfs * d2)             # k, vfs
        s = held + carried + charge + state_noise[n]             # noise_v
        np.minimum(np.maximum(s, -clip, out=s), clip, out=s)     # clip_v
        d = np.where(s + comparator_shift[n] >= 0.0, 1.0, -1.0)  # offset_v, dither_fraction

        state[n] = s
        bits[n] = d
        s2, s1 = s1, s
        d2, d1 = d1, d

    return Run(bits=bits.T.copy(), state=state.T.copy())
