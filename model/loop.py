# ============================================================================
# loop.py  difference equations of one or two pseudo-2-path resonators
# ============================================================================

import collections
import dataclasses

import numpy as np

from model.parameters import peak_state_v

FS = 20e6
LFSR_LENGTH = 31
LFSR_TAP = 28
# The first model started from its bit -1, which is d = +1 in the cell's
# signs, and that start is kept so that the second-order bits do not move.
# RST leaves the DAC register low (d = -1), so the first two decisions of a
# run from reset differ from the circuit's.
RESET_DECISION = 1.0

# The first model wrote the loop with s = -V and its bit as -d; simulate()
# keeps those signs for its callers, run() gives the cell's own.
Run = collections.namedtuple("Run", "bits state state2", defaults=(None,))
Cells = collections.namedtuple("Cells", "decisions v1 v2")


def leak_scale(params):
    """Table (v, A(gain_state_v)/A(v)) that scales the measured leak, or None.

    Past the end of the gain table the last gain holds. params is either
    resonator's parameter set.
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


# -- one resonator's terms ------------------------------------------------------

@dataclasses.dataclass
class Stage:
    k:     float
    leak:  tuple          # leak of path A and of path B, one value a run
    scale: tuple | None   # leak_scale of its gain curve
    cross: float
    clip:  float
    noise: np.ndarray     # samples x runs, in the cell's signs
    dac_v: float          # DAC level at its input

    def held(self, path, two_back):
        leak = self.leak[path]                                   # gain_a, gain_b
        if self.scale is not None:
            leak = leak * np.interp(np.abs(two_back), *self.scale)    # gain_curve, gain_state_v
        return -(1.0 - leak) * two_back

    def limit(self, state):
        np.minimum(np.maximum(state, -self.clip, out=state), self.clip, out=state)    # clip_v
        return state


def stage(params, runs, noise, dac_v, gain_a=None, gain_b=None):
    leak_a = 1.0 - _per_run(params.gain_a if gain_a is None else gain_a, runs, "gain_a")
    leak_b = 1.0 - _per_run(params.gain_b if gain_b is None else gain_b, runs, "gain_b")
    return Stage(k=params.k, leak=(leak_a, leak_b), scale=leak_scale(params), cross=params.cross,
                 clip=params.clip, noise=noise, dac_v=dac_v)


# -- loop ------------------------------------------------------------------------

def run(params, inputs, seeds, *, gain_a=None, gain_b=None, dither_fraction=None,
        start_state=(0.0, 0.0), start_state2=(0.0, 0.0)):
    """Decisions and resonator outputs of every run in the cell's signs, each runs x samples.

    V = OUTP - OUTN of a resonator and d = +1 when the deciding comparator
    sees its INP above INN. Resonator 1 alone is the second-order mode;
    params.resonator2 adds the fourth-order cascade, decided by comparator 2.
    inputs holds the differential input x in V, one row a run. Each seed
    (anything numpy's default_rng takes) draws the run's state noise and its
    dither word. gain_a and gain_b replace resonator 1's path gains and
    dither_fraction the deciding comparator's, one a run or one for all.
    start_state and start_state2 are (V[-2], V[-1]) of each resonator, zero
    after reset.
    """
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    runs, count = inputs.shape
    if len(seeds) != runs:
        raise ValueError(f"{len(seeds)} seeds for {runs} runs")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("the input is not finite")
    second_params = params.resonator2
    decider = params if second_params is None else second_params

    # -- sequences drawn ahead of the loop, one column a run -----------------
    # Each generator draws resonator 1's noise, then the dither word, then
    # resonator 2's noise, so that a run keeps its noise whatever the dither
    # and the second-order mode draws what it always drew.
    generators = [np.random.default_rng(seed) for seed in seeds]
    noise1 = -np.column_stack([generator.normal(0.0, params.noise_v, count) for generator in generators])
    words = [int(generator.integers(1, 2 ** LFSR_LENGTH)) for generator in generators]
    dither_level = peak_state_v(decider.k, params.vfs) * _per_run(
        decider.dither_fraction if dither_fraction is None else dither_fraction, runs, "dither_fraction")
    dither = (lfsr_signs(words, count) * dither_level[:, None]).T
    delayed_input = np.zeros((count, runs))
    delayed_input[1:] = inputs[:, :-1].T

    first = stage(params, runs, noise1, params.vfs, gain_a, gain_b)
    second = None
    if second_params is not None:
        noise2 = -np.column_stack([generator.normal(0.0, second_params.noise_v, count)
                                   for generator in generators])
        second = stage(second_params, runs, noise2, second_params.dac_v)

    # The file gives offset_v and the dither as shifts of -V, the state of
    # the first model, so the comparator trips where V equals their sum.
    comparator_shift = decider.offset_v + dither

    v1_out = np.empty((count, runs))
    v2_out = np.empty((count, runs)) if second is not None else None
    decisions = np.empty((count, runs))
    v1_back = [np.full(runs, float(start_state[0])), np.full(runs, float(start_state[1]))]
    v2_back = [np.full(runs, float(start_state2[0])), np.full(runs, float(start_state2[1]))]
    d_back = [np.full(runs, RESET_DECISION), np.full(runs, RESET_DECISION)]

    # -- loop, sample n on path n mod 2 ----------------------------------------
    for n in range(count):
        path = n % 2

        # resonator 1, integrates in phi1
        held    = first.held(path, v1_back[0])
        carried = first.cross * v1_back[1]                                  # cross
        charge  = first.k * (delayed_input[n] + first.dac_v * d_back[0])    # k, vfs
        v1 = first.limit(held + carried + charge + first.noise[n])          # noise_v
        v1_out[n] = v1
        quantised = v1

        # resonator 2, integrates in phi2 on V1 of the same sample
        if second is not None:
            held    = second.held(path, v2_back[0])
            carried = second.cross * v2_back[1]
            charge  = second.k * (v1 + second.dac_v * d_back[0])            # k, dac_v
            v2 = second.limit(held + carried + charge + second.noise[n])
            v2_out[n] = v2
            quantised = v2
            v2_back = [v2_back[1], v2]

        d = np.where(quantised - comparator_shift[n] > 0.0, 1.0, -1.0)    # offset_v, dither_fraction
        decisions[n] = d
        v1_back = [v1_back[1], v1]
        d_back = [d_back[1], d]

    return Cells(decisions=decisions.T.copy(), v1=v1_out.T.copy(),
                 v2=None if v2_out is None else v2_out.T.copy())


def simulate(params, inputs, seeds, *, gain_a=None, gain_b=None, dither_fraction=None, start_state=(0.0, 0.0)):
    """Bitstream and states of every run in the first model's signs, each runs x samples.

    state is s = -V1, state2 is -V2 (None in the second-order mode) and bits
    is -d. start_state is (s[-2], s[-1]). The other arguments are those of
    run().
    """
    cells = run(params, inputs, seeds, gain_a=gain_a, gain_b=gain_b, dither_fraction=dither_fraction,
                start_state=(-start_state[0], -start_state[1]))
    return Run(bits=-cells.decisions, state=-cells.v1, state2=None if cells.v2 is None else -cells.v2)
