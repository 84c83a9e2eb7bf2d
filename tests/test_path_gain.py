# ============================================================================
# test_path_gain.py  known answers for path_gain.py
# ============================================================================

import numpy as np
import pytest

from scripts import path_gain

PERIOD = 50e-9


def write_run(path, states, first_path="A", garble=False):
    """phi1 from 1 ns for 23 ns each period; the output holds each state from mid-phi1."""
    time = np.arange(0, len(states) * PERIOD, 0.05e-9)
    position = np.mod(time - 1e-9, PERIOD)
    p1 = np.where(position < 23e-9, 1.2, 0.0)
    period = np.floor((time - 1e-9) / PERIOD).astype(int)
    a_period = 0 if first_path == "A" else 1
    a1 = np.where((p1 > 0) & (np.mod(period, 2) == a_period), 1.2, 0.0)
    vod = np.zeros_like(time)
    for index, state in enumerate(states):
        vod[time >= index * PERIOD + 12e-9] = state
    with open(path, "w") as handle:
        handle.write("time p1 a1 vod\n")
        for row in zip(time, p1, a1, vod):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        if garble:
            handle.write("1e-6 1.2 x 0\n")


def figures(capsys, path):
    assert path_gain.main([str(path)]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def visits(gain_a, gain_b, residue=0.0, start_a=-0.36, start_b=-0.36, periods=6):
    """States of alternate paths, s[i+1] = -g s[i] + residue."""
    state = {"A": start_a, "B": start_b}
    gain = {"A": gain_a, "B": gain_b}
    result = []
    for index in range(periods):
        path = "AB"[index % 2]
        result.append(state[path])
        state[path] = -gain[path] * state[path] + residue
    return result


def test_known_gains(tmp_path, capsys):
    # A reads back 0.995 of its packet, B 0.990: 0.504% apart
    write_run(tmp_path / "paths.txt", visits(0.995, 0.990))
    result = figures(capsys, tmp_path / "paths.txt")
    assert result["gain_a"] == pytest.approx(0.995, abs=1e-4)
    assert result["gain_b"] == pytest.approx(0.990, abs=1e-4)
    assert result["path_gain_pct"] == pytest.approx(100 * 0.005 / 0.9925, abs=2e-3)


def test_paths_told_apart(tmp_path, capsys):
    # the same states with B first swap the two gains
    write_run(tmp_path / "paths.txt", visits(0.995, 0.990), first_path="B")
    result = figures(capsys, tmp_path / "paths.txt")
    assert result["gain_a"] == pytest.approx(0.990, abs=1e-4)
    assert result["gain_b"] == pytest.approx(0.995, abs=1e-4)


def test_residue_and_reset_state_cancel(tmp_path, capsys):
    # a 5 mV input residue and unequal starting states leave the gains alone
    write_run(tmp_path / "paths.txt", visits(0.995, 0.990, residue=0.005, start_a=-0.35, start_b=-0.36))
    result = figures(capsys, tmp_path / "paths.txt")
    assert result["gain_a"] == pytest.approx(0.995, abs=1e-4)
    assert result["gain_b"] == pytest.approx(0.990, abs=1e-4)


def test_sign_of_readback(tmp_path, capsys):
    # a path that keeps its sign has gain -1, not +1
    write_run(tmp_path / "paths.txt", visits(-1.0, 1.0, residue=0.01))
    result = figures(capsys, tmp_path / "paths.txt")
    assert result["gain_a"] == pytest.approx(-1.0, abs=1e-4)
    assert result["gain_b"] == pytest.approx(1.0, abs=1e-4)
    assert result["path_gain_pct"] == pytest.approx(200.0, abs=1e-2)


def test_missing_file_fails(tmp_path):
    assert path_gain.main([str(tmp_path / "none.txt")]) == 1


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path / "paths.txt", visits(0.995, 0.990), garble=True)
    assert path_gain.main([str(tmp_path / "paths.txt")]) == 1


def test_two_visits_fail(tmp_path):
    write_run(tmp_path / "paths.txt", visits(0.995, 0.990, periods=4))
    assert path_gain.main([str(tmp_path / "paths.txt")]) == 1


def test_empty_packet_fails(tmp_path):
    write_run(tmp_path / "paths.txt", [0.0, -0.36, 0.0, 0.36, 0.0, -0.36])
    assert path_gain.main([str(tmp_path / "paths.txt")]) == 1
