# ============================================================================
# test_cascade_step.py  known answers of the cascade step script
# ============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "cascade_step.py"

VDD = 1.2
PERIOD = 50e-9
RESET = 448e-9
STEPS = (740e-9, 1040e-9, 1340e-9)
STOP = 1650e-9
VFS = 0.6
K1 = 1 / 3
K2 = 0.5


# -- synthetic bench ---------------------------------------------------------

def ramp(times, levels, start):
    points_time, points_value, level = [0.0], [start], start
    for when, target in zip(times, levels):
        points_time += [when, when + 0.2e-9]
        points_value += [level, target]
        level = target
    return np.array(points_time), np.array(points_value)


def make_steps(path, *, input_sign=1, dac1_sign=1, link=K2, dac2_sign=1, comparator_sign=1,
               leak=0.005, columns=None, stop=STOP, release=True):
    """Waves of the cascade run through its equations, with the bench's schedule."""
    time = np.arange(0.0, stop, 0.5e-9)
    rising = PERIOD / 2 + PERIOD * np.arange(int(stop / PERIOD) + 1)
    phi1 = np.ravel(np.column_stack([rising + 0.5e-9, rising + 24.5e-9]))
    phi2 = np.ravel(np.column_stack([rising + 25.5e-9, rising + 49.5e-9]))
    waves = {
        "p1": np.interp(time, *ramp(phi1, np.tile([VDD, 0.0], rising.size), 0.0)),
        "p2": np.interp(time, *ramp(phi2, np.tile([VDD, 0.0], rising.size), 0.0)),
        "rst": np.interp(time, *ramp([RESET] if release else [], [0.0], VDD)),
        "x": np.interp(time, *ramp([STEPS[0]], [-0.25], -0.55)),
        "din1": np.interp(time, *ramp([STEPS[2]], [0.0], VDD)),
        "din2": np.interp(time, *ramp([STEPS[1]], [VDD], 0.0)),
    }

    # states: V1 changes in the middle of phi1, V2 in the middle of phi2
    ends1 = rising[rising > RESET] + 24.5e-9
    v1, v2 = np.zeros(ends1.size), np.zeros(ends1.size)
    for n, end in enumerate(ends1):
        x = np.interp(end - 30e-9, time, waves["x"])
        d1 = 1.0 if np.interp(end - 30e-9, time, waves["din1"]) > VDD / 2 else -1.0
        d2 = 1.0 if np.interp(end, time, waves["din2"]) > VDD / 2 else -1.0
        past1 = v1[n - 2] if n >= 2 else 0.0
        past2 = v2[n - 2] if n >= 2 else 0.0
        v1[n] = -(1 - leak) * past1 + K1 * (input_sign * x + dac1_sign * VFS * d1)
        v2[n] = -(1 - leak) * past2 + link * v1[n] + K2 * K1 * VFS * dac2_sign * d2
    waves["v1"] = np.interp(time, *ramp(ends1 - 12e-9, v1, 0.0))
    waves["v2"] = np.interp(time, *ramp(ends1 + 13e-9, v2, 0.0))
    decisions = np.where(comparator_sign * v2 > 0, VDD, 0.0)
    waves["dec2"] = np.interp(time, *ramp(ends1 + 25.5e-9, decisions, 0.0))

    names = ["time", "p1", "p2", "rst", "x", "v1", "v2", "dec2", "din1", "din2"]
    table = dict(waves, time=time)
    names = columns if columns is not None else names
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def figures_of(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def assert_fails(path, reason):
    result = run(path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert reason in result.stderr


# -- known answers -----------------------------------------------------------

def test_known_answers(tmp_path):
    make_steps(tmp_path / "steps.txt")
    values = figures_of(tmp_path / "steps.txt")
    assert values["input_gain"] == pytest.approx(1.0, abs=0.03)
    assert values["dac1_gain"] == pytest.approx(1.0, abs=0.03)
    assert values["link_gain"] == pytest.approx(0.5, abs=0.015)
    assert values["dac2_gain"] == pytest.approx(1.0, abs=0.03)
    assert values["comparator_sign"] == 1
    assert values["cascade_sign"] == 1


@pytest.mark.parametrize("change, figure, expected", [
    ({"link": -K2}, "link_gain", -0.5),
    ({"link": 2 * K2}, "link_gain", 1.0),
    ({"dac2_sign": -1}, "dac2_gain", -1.0),
    ({"dac1_sign": -1}, "dac1_gain", -1.0),
    ({"input_sign": -1}, "input_gain", -1.0),
    ({"comparator_sign": -1}, "comparator_sign", -1.0),
])
def test_each_slip_is_seen(tmp_path, change, figure, expected):
    make_steps(tmp_path / "steps.txt", **change)
    values = figures_of(tmp_path / "steps.txt")
    assert values[figure] == pytest.approx(expected, abs=0.03 * abs(expected))
    if expected < 0:
        assert values["cascade_sign"] == -1
    else:
        assert values["cascade_sign"] == 1


def test_dac2_referred_to_k1_k2_vfs(tmp_path):
    make_steps(tmp_path / "steps.txt")
    result = run(tmp_path / "steps.txt", "--k2", 0.25)
    assert result.returncode == 0, result.stderr
    assert "dac2_gain = 2.0" in result.stdout


# -- broken inputs -----------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert_fails(tmp_path / "absent.txt", "cannot read")


@pytest.mark.parametrize("dropped", ["p1", "p2", "rst", "x", "v1", "v2", "dec2", "din1", "din2"])
def test_missing_column_fails(tmp_path, dropped):
    names = [name for name in ["time", "p1", "p2", "rst", "x", "v1", "v2", "dec2", "din1", "din2"]
             if name != dropped]
    make_steps(tmp_path / "steps.txt", columns=names)
    assert_fails(tmp_path / "steps.txt", f"no column '{dropped}'")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "steps.txt"
    make_steps(path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(path, "steps.txt:101:")


def test_reset_never_released_fails(tmp_path):
    make_steps(tmp_path / "steps.txt", release=False)
    assert_fails(tmp_path / "steps.txt", "reset is never released")


def test_record_without_the_bit_steps_fails(tmp_path):
    make_steps(tmp_path / "steps.txt", stop=1000e-9)
    assert_fails(tmp_path / "steps.txt", "bit")
