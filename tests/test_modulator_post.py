# ============================================================================
# test_modulator_post.py  known answers of the modulator post script
# ============================================================================

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "modulator_post.py"

VDDD = 1.2
PERIOD = 50e-9
EDGE = 0.1e-9
FIRST_EDGE = 40e-9
ENABLE_EDGE = 200e-9
VALID_DELAY = 0.3e-9
VALID_CYCLE = 30
POINTS = 256
TONE_BIN = 65
BITS_PHASE = 0.3


# -- synthetic bench ---------------------------------------------------------

def bandpass_bits(amplitude, count, phase=BITS_PHASE):
    """1-bit error-feedback modulator with NTF 1 + z^-2, so bin 65 is nearly noise-free."""
    n = np.arange(count)
    signal = amplitude * np.sin(2 * np.pi * TONE_BIN * n / POINTS + phase)
    error = np.zeros(count + 2)
    bits = np.zeros(count)
    for k in range(count):
        state = signal[k] + error[k]
        bits[k] = 1.0 if state >= 0 else -1.0
        error[k + 2] = bits[k] - state
    return bits


def step_wave(times, levels, start_level):
    """Breakpoints of a wave that ramps over EDGE to each level at each time."""
    points_time, points_value, level = [0.0], [start_level], start_level
    for when, target in zip(times, levels):
        points_time += [when, when + EDGE]
        points_value += [level, target]
        level = target
    return np.array(points_time), np.array(points_value)


def make_waves(path, *, cycles=320, tone_amplitude=0.5, late_amplitude=None, settle=None,
               power_levels=(5e-3, 1e-3, 2e-3), valid_rises=True, columns=None, seed=1,
               mode=0, mode_change=False, input_phase=BITS_PHASE - np.pi / 3, input_amplitude=0.3,
               recovery=None, burst_level=0.3):
    """Write a waves file and return the answers it was built for.

    In mode 0, dout holds the falling-edge bit from 10 ns to 40 ns of each
    cycle, and the bit of late_amplitude from 40 ns to 10 ns of the next, where
    a rising edge would look. Mode 1 swaps the two windows. vin is a sine whose
    phase at the sampling edges is input_phase against the bits' BITS_PHASE.
    """
    rng = np.random.default_rng(seed)
    rising = FIRST_EDGE + PERIOD * np.arange(cycles)
    first_after_enable = np.nonzero(rising > ENABLE_EDGE)[0][0]
    valid_edge = first_after_enable + VALID_CYCLE - 1
    valid_time = rising[valid_edge] + VALID_DELAY

    clock_times = np.ravel(np.column_stack([rising, rising + PERIOD / 2]))
    clock_levels = np.tile([VDDD, 0.0], cycles)
    waves = {"clk": step_wave(clock_times, clock_levels, 0.0)}
    waves["en"] = step_wave([ENABLE_EDGE - EDGE / 2], [VDDD], 0.0)
    waves["valid"] = step_wave([valid_time - EDGE / 2] if valid_rises else [], [VDDD], 0.0)

    sampled = np.ones(cycles)
    sampled[valid_edge:] = bandpass_bits(tone_amplitude, cycles - valid_edge)
    late = sampled.copy()
    if late_amplitude is not None:
        late[valid_edge:] = bandpass_bits(late_amplitude, cycles - valid_edge)
    if mode:
        # the first rising edge after valid falls in the late window of the valid cycle
        sampled, late = late, sampled
    dout_times = np.ravel(np.column_stack([rising + 10e-9, rising + 40e-9]))
    dout_levels = np.ravel(np.column_stack([sampled, late])) * VDDD / 2 + VDDD / 2
    waves["dout"] = step_wave(dout_times, dout_levels, VDDD)

    # mode: latched before enable; mode_change flips it 40 cycles after valid
    mode_level = VDDD if mode else 0.0
    if mode_change:
        waves["mode"] = step_wave([rising[valid_edge + 40]], [VDDD - mode_level], mode_level)
    else:
        waves["mode"] = step_wave([], [], mode_level)

    # input: sampled at the first edge after valid with input_phase
    first_sample = rising[valid_edge + 1] if mode else rising[valid_edge] + PERIOD / 2
    frequency = TONE_BIN / (POINTS * PERIOD)
    sine_time = np.linspace(0.0, rising[-1] + PERIOD, 40 * cycles)
    waves["vin"] = (sine_time, input_amplitude * np.sin(
        2 * np.pi * frequency * (sine_time - first_sample) + input_phase))

    # overload: a burst for 64 cycles from the valid edge; each state then
    # peaks at 0.6 V in every cycle until its own recovery, and under 0.37 V after
    extra = []
    if recovery is not None:
        end = rising[valid_edge + 64] - 20e-9
        burst_time = np.linspace(rising[valid_edge], end, 64 * 40)
        waves["overload"] = (np.concatenate(([0.0], burst_time, [end + 1e-12])), np.concatenate(
            ([0.0], burst_level * np.sin(2 * np.pi * 5e6 * burst_time), [0.0])))
        after = np.arange(cycles - valid_edge - 65)
        edges = rising[valid_edge + 64:valid_edge + 64 + after.size]
        for name, cycles_out in zip(("v1", "v2"), recovery):
            levels = np.where(after < cycles_out, 0.6, 0.35 * (1 + 0.05 * np.sin(after)))
            levels = levels * (-1.0) ** after
            times = np.ravel(np.column_stack([edges + 1e-9, edges + 25e-9, edges + 49e-9]))
            values = np.ravel(np.column_stack([0 * levels, levels, 0 * levels]))
            waves[name] = (np.concatenate(([0.0], times)), np.concatenate(([0.6], values)))
        extra = ["overload", "v1", "v2"]

    # power: a high level outside the window, two levels for half of it each,
    # with ramps that end or start at the clock crossings bounding it
    start = rising[valid_edge]
    stop = rising[min(valid_edge + POINTS, cycles - 1)]
    middle = (start + stop) / 2
    high, first_half, second_half = power_levels
    waves["power"] = step_wave([start - EDGE / 2, middle, stop + EDGE / 2],
                               [first_half, second_half, high], high)

    # settle: each column is off by twice its error before the valid cycle,
    # by its error in it and by half in the next, then alternates by 3 mV
    # around its final value, cycle by cycle
    settle = settle if settle is not None else {"s_vcmo": 0.004, "s_vbias": -0.007}
    for index, (name, error) in enumerate(settle.items()):
        final = 0.5 + 0.1 * index
        times = rising[valid_edge:]
        levels = [final + error, final + error / 2]
        levels += [final + 0.003 * (-1) ** k for k in range(len(times) - 2)]
        waves[name] = step_wave(times, levels, final + 2 * error)

    # non-uniform grid: every breakpoint, plus random points, denser early on
    grid = [values[0] for values in waves.values()]
    end = rising[-1] + PERIOD / 4
    grid += [rng.uniform(0, end, 6 * cycles), rng.uniform(0, (start + stop) / 2, 12 * cycles)]
    time = np.unique(np.concatenate(grid))
    time = time[time <= end]

    names = ["time", "clk", "en", "valid", "dout", "mode", "vin", "power"] + extra + list(settle)
    table = {"time": time}
    for name in names[1:]:
        table[name] = np.interp(time, *waves[name])
    if columns is not None:
        names = columns
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")

    return {
        "tone_phase_deg": np.degrees(BITS_PHASE - input_phase),
        "valid_us": 1e6 * (valid_time - ENABLE_EDGE),
        "power_mw": 1e3 * (first_half + second_half) / 2,
        "settle_error_mv": 1e3 * max(abs(error) for error in settle.values()),
    }


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def figures_of(*arguments):
    result = run(*arguments)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(path, reason, *options):
    result = run(path, *options)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert reason in result.stderr


# -- generator ---------------------------------------------------------------

def test_bandpass_bits_carry_the_tone():
    spectrum = np.fft.fft(bandpass_bits(0.5, POINTS))
    assert 2 * abs(spectrum[TONE_BIN]) / POINTS == pytest.approx(0.5, rel=0.02)


# -- known answers -----------------------------------------------------------

def test_known_answers(tmp_path):
    answers = make_waves(tmp_path / "waves.txt")
    values = figures_of(tmp_path / "waves.txt")
    assert set(values) == {"valid_us", "tone_error_db", "tone_phase_deg", "settle_error_mv", "power_mw"}
    assert values["valid_us"] == pytest.approx(answers["valid_us"], abs=1e-4)
    assert values["tone_error_db"] == pytest.approx(0.0, abs=0.2)
    assert values["tone_phase_deg"] == pytest.approx(60.0, abs=2.0)
    assert values["settle_error_mv"] == pytest.approx(answers["settle_error_mv"], abs=1e-3)
    assert values["power_mw"] == pytest.approx(answers["power_mw"], abs=1e-4)


def test_quarter_tone_reads_six_db_low(tmp_path):
    make_waves(tmp_path / "waves.txt", tone_amplitude=0.25)
    assert figures_of(tmp_path / "waves.txt")["tone_error_db"] == pytest.approx(-6.02, abs=0.2)


def test_amplitude_option_sets_the_reference(tmp_path):
    make_waves(tmp_path / "waves.txt", tone_amplitude=0.25)
    values = figures_of(tmp_path / "waves.txt", "--amplitude", 0.25)
    assert values["tone_error_db"] == pytest.approx(0.0, abs=0.2)


@pytest.mark.parametrize("falling, rising, expected", [(0.5, 0.25, 0.0), (0.25, 0.5, -6.02)])
def test_falling_edge_is_sampled(tmp_path, falling, rising, expected):
    make_waves(tmp_path / "waves.txt", tone_amplitude=falling, late_amplitude=rising)
    assert figures_of(tmp_path / "waves.txt")["tone_error_db"] == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("mode, falling, rising, expected", [
    (1, 0.5, 0.25, -6.02), (1, 0.25, 0.5, 0.0), (0, 0.25, 0.5, -6.02)])
def test_fourth_order_mode_is_sampled_at_the_rising_edge(tmp_path, mode, falling, rising, expected):
    # make_waves puts tone_amplitude on the edge that the mode reads
    tone, late = (rising, falling) if mode else (falling, rising)
    make_waves(tmp_path / "waves.txt", mode=mode, tone_amplitude=tone, late_amplitude=late)
    assert figures_of(tmp_path / "waves.txt")["tone_error_db"] == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("lag_deg", [60.0, -120.0, 150.0])
def test_tone_phase_against_the_input(tmp_path, mode, lag_deg):
    make_waves(tmp_path / "waves.txt", mode=mode, input_phase=BITS_PHASE - np.radians(lag_deg))
    assert figures_of(tmp_path / "waves.txt")["tone_phase_deg"] == pytest.approx(lag_deg, abs=2.0)


def test_tone_phase_ignores_the_input_amplitude(tmp_path):
    make_waves(tmp_path / "waves.txt", input_amplitude=0.03)
    assert figures_of(tmp_path / "waves.txt")["tone_phase_deg"] == pytest.approx(60.0, abs=2.0)


@pytest.mark.parametrize("recovery, expected", [((5, 12), 12), ((12, 5), 12), ((0, 0), 0)])
def test_recovery_after_the_burst(tmp_path, recovery, expected):
    make_waves(tmp_path / "waves.txt", recovery=recovery)
    values = figures_of(tmp_path / "waves.txt")
    assert set(values) == {"valid_us", "recovery_samples", "recovered", "peak_v1_mv", "peak_v2_mv"}
    assert values["recovery_samples"] == expected
    assert values["recovered"] == 1
    assert values["peak_v1_mv"] == pytest.approx(367.5, abs=1.0)


@pytest.mark.parametrize("recovery", [(3, 200), (200, 3), (400, 400)])
def test_late_recovery_is_not_recovered(tmp_path, recovery):
    # the last of these never recovers, so its states set their own reference
    make_waves(tmp_path / "waves.txt", recovery=recovery)
    assert figures_of(tmp_path / "waves.txt")["recovered"] == 0


def test_silent_burst_fails(tmp_path):
    make_waves(tmp_path / "waves.txt", recovery=(5, 5), burst_level=0.0)
    assert_fails(tmp_path / "waves.txt", "burst is silent")


def test_short_record_after_the_burst_fails(tmp_path):
    make_waves(tmp_path / "waves.txt", recovery=(5, 5), cycles=200)
    assert_fails(tmp_path / "waves.txt", "cycles follow the burst")


def test_bin_option(tmp_path):
    # the input carries no tone at bin 63, so the phase has no reference
    make_waves(tmp_path / "waves.txt")
    assert_fails(tmp_path / "waves.txt", "no tone on the input", "--bin", 63)


@pytest.mark.parametrize("settle, worst", [
    ({"s_vcmo": 0.004, "s_vbias": -0.007}, 7.0),
    ({"s_vcmo": -0.007, "s_vbias": 0.004}, 7.0),
    ({"s_vcmo": 0.002, "s_vbias": 0.009}, 9.0),
    ({"s_vcmo": 0.009, "s_vbias": 0.002}, 9.0),
])
def test_settle_picks_the_worst_column(tmp_path, settle, worst):
    make_waves(tmp_path / "waves.txt", settle=settle)
    assert figures_of(tmp_path / "waves.txt")["settle_error_mv"] == pytest.approx(worst, abs=1e-3)


def test_power_is_time_weighted(tmp_path):
    make_waves(tmp_path / "waves.txt", power_levels=(4e-3, 0.5e-3, 1.5e-3))
    assert figures_of(tmp_path / "waves.txt")["power_mw"] == pytest.approx(1.0, abs=1e-4)


def test_default_path_is_the_run_folder(tmp_path):
    answers = make_waves(tmp_path / "waves.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            timeout=120, env=environment, cwd=SCRIPT.parent)
    assert result.returncode == 0, result.stderr
    assert f"valid_us = {answers['valid_us']:.4f}" in result.stdout


# -- broken inputs -----------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert_fails(tmp_path / "absent.txt", "cannot read")


ALL_COLUMNS = ["time", "clk", "en", "valid", "dout", "mode", "vin", "power"]


@pytest.mark.parametrize("dropped", ALL_COLUMNS)
def test_missing_column_fails(tmp_path, dropped):
    columns = [name for name in ALL_COLUMNS + ["s_vcmo"] if name != dropped]
    make_waves(tmp_path / "waves.txt", settle={"s_vcmo": 0.001}, columns=columns)
    assert_fails(tmp_path / "waves.txt", f"no column '{dropped}'")


def test_no_settle_column_fails(tmp_path):
    make_waves(tmp_path / "waves.txt", settle={"s_vcmo": 0.001}, columns=ALL_COLUMNS)
    assert_fails(tmp_path / "waves.txt", "no column starting with")


@pytest.mark.parametrize("garble", [
    lambda line: line.replace("e", "x", 1),
    lambda line: line.rsplit(" ", 1)[0],
    lambda line: line + " 1.0",
    lambda line: "nan " + line.split(" ", 1)[1],
], ids=["letter", "short", "long", "nan"])
def test_garbled_line_fails(tmp_path, garble):
    path = tmp_path / "waves.txt"
    make_waves(path)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = garble(lines[len(lines) // 2])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(path, f"waves.txt:{len(lines) // 2 + 1}:")


def test_mode_change_after_valid_fails(tmp_path):
    make_waves(tmp_path / "waves.txt", mode_change=True)
    assert_fails(tmp_path / "waves.txt", "mode changes after valid")


def test_silent_input_fails(tmp_path):
    make_waves(tmp_path / "waves.txt", input_amplitude=0.0)
    assert_fails(tmp_path / "waves.txt", "no tone on the input")


def test_no_valid_rise_fails(tmp_path):
    make_waves(tmp_path / "waves.txt", valid_rises=False)
    assert_fails(tmp_path / "waves.txt", "valid never rises")


def test_too_few_samples_fail(tmp_path):
    # valid comes at edge 33 and the file ends before the last falling edge,
    # so 280 cycles leave 246 samples
    make_waves(tmp_path / "waves.txt", cycles=280)
    assert_fails(tmp_path / "waves.txt", "only 246 of 256 clock samples")


def test_too_few_samples_for_a_longer_record_fail(tmp_path):
    make_waves(tmp_path / "waves.txt")
    assert_fails(tmp_path / "waves.txt", "of 512 clock samples", "--points", 512, "--bin", 130)


def test_too_few_quiet_cycles_fail(tmp_path):
    # a short record passes the tone, so the quiet cycles are what is missing
    make_waves(tmp_path / "waves.txt", cycles=60)
    assert_fails(tmp_path / "waves.txt", "quiet cycles", "--points", 20, "--bin", 5)


def test_empty_file_fails(tmp_path):
    (tmp_path / "waves.txt").write_text("")
    assert_fails(tmp_path / "waves.txt", "empty")
