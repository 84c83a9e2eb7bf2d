# ============================================================================
# test_path_gain.py  known answers for path_gain.py
# ============================================================================

import numpy as np
import pytest

from scripts import path_gain

PERIOD = 50e-9


def visits(gain_a, gain_b, cross=0.0, residue=0.0, first_path="A", packet=-0.36, count=10, packets=(0, 5),
           kept=0.0):
    """States at the end of each phi1, s[j] = -g s[j-2] + c s[j-1] + r, packets added.

    kept is the state that the second path holds from before the first visit.
    """
    second_path = "B" if first_path == "A" else "A"
    gain = {"A": gain_a, "B": gain_b}
    states = []
    for index in range(count):
        path = first_path if index % 2 == 0 else second_path
        before = states[index - 2] if index >= 2 else (kept if index == 1 else 0.0)
        previous = states[index - 1] if index >= 1 else 0.0
        state = -gain[path] * before + cross * previous + residue
        if index in packets:
            state += packet
        states.append(state)
    return states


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


def figures(capsys, path, *extra):
    assert path_gain.main([str(path), *extra]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_known_gains(tmp_path, capsys):
    # A reads back 0.995 of its packet, B 0.990: 0.504% apart
    write_run(tmp_path / "paths.txt", visits(0.995, 0.990))
    result = figures(capsys, tmp_path / "paths.txt")
    assert result["gain_a"] == pytest.approx(0.995, abs=1e-4)
    assert result["gain_b"] == pytest.approx(0.990, abs=1e-4)
    assert result["path_gain_pct"] == pytest.approx(100 * 0.005 / 0.9925, abs=2e-3)


def test_paths_told_apart(tmp_path, capsys):
    # the same states with B first swap the two gains
    write_run(tmp_path / "paths.txt", visits(0.995, 0.990, first_path="B"), first_path="B")
    result = figures(capsys, tmp_path / "paths.txt")
    assert result["gain_a"] == pytest.approx(0.995, abs=1e-4)
    assert result["gain_b"] == pytest.approx(0.990, abs=1e-4)
    write_run(tmp_path / "paths.txt", visits(0.990, 0.995, first_path="B"), first_path="B")
    result = figures(capsys, tmp_path / "paths.txt")
    assert result["gain_a"] == pytest.approx(0.990, abs=1e-4)
    assert result["gain_b"] == pytest.approx(0.995, abs=1e-4)


def test_cross_path_charge_is_not_a_gain_difference(tmp_path, capsys):
    # equal gains with 0.25% carried across and a 5 mV residue
    write_run(tmp_path / "paths.txt", visits(0.993, 0.993, cross=0.0025, residue=0.005))
    result = figures(capsys, tmp_path / "paths.txt")
    assert result["path_gain_pct"] == pytest.approx(0.0, abs=1e-3)
    assert result["cross_pct"] == pytest.approx(0.25, abs=1e-3)
    assert result["residue_mv"] == pytest.approx(5.0, abs=1e-2)


def test_state_kept_through_reset(tmp_path, capsys):
    # 20 mV left in the second path does not bend the fit
    write_run(tmp_path / "paths.txt", visits(0.995, 0.990, cross=0.003, kept=0.02))
    result = figures(capsys, tmp_path / "paths.txt")
    assert result["gain_a"] == pytest.approx(0.995, abs=1e-4)
    assert result["gain_b"] == pytest.approx(0.990, abs=1e-4)
    assert result["cross_pct"] == pytest.approx(0.3, abs=1e-3)


def test_sign_of_cross_term(tmp_path, capsys):
    write_run(tmp_path / "paths.txt", visits(0.993, 0.99, cross=-0.004))
    result = figures(capsys, tmp_path / "paths.txt")
    assert result["cross_pct"] == pytest.approx(-0.4, abs=1e-3)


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


def test_garbled_packets_fail(tmp_path):
    write_run(tmp_path / "paths.txt", visits(0.995, 0.990))
    assert path_gain.main([str(tmp_path / "paths.txt"), "--packets", "0,five"]) == 1


def test_too_few_visits_fail(tmp_path):
    write_run(tmp_path / "paths.txt", visits(0.995, 0.990, count=5))
    assert path_gain.main([str(tmp_path / "paths.txt")]) == 1


def test_one_path_without_packet_fails(tmp_path):
    # a packet into one path only leaves the other's gain unknown
    write_run(tmp_path / "paths.txt", visits(0.995, 0.990, packets=(0, 4)))
    assert path_gain.main([str(tmp_path / "paths.txt"), "--packets", "0,4"]) == 1


# -- segments after each reset release -------------------------------------------
def write_segments(path, first, second, gap=4):
    """Two segments of states, the second gap periods after the first, with zeros between.

    Path A owns the even periods, so an odd start puts path B first in the second segment.
    """
    states = list(first) + [0.0] * gap + list(second)
    write_run(path, states)
    return len(first) + gap


def segment_args(start, count=5):
    return ["--after", f"0,{start * PERIOD:.6e}", "--visits", str(count), "--packets", "0"]


def test_segments_known_gains(tmp_path, capsys):
    # A first, then B first: each path read with the other one empty
    first = visits(0.995, 0.990, cross=0.004, count=5, packets=(0,))
    second = visits(0.995, 0.990, cross=0.004, first_path="B", count=5, packets=(0,))
    start = write_segments(tmp_path / "paths.txt", first, second)
    result = figures(capsys, tmp_path / "paths.txt", *segment_args(start))
    assert result["gain_a"] == pytest.approx(0.995, abs=1e-4)
    assert result["gain_b"] == pytest.approx(0.990, abs=1e-4)
    assert result["cross_pct"] == pytest.approx(0.4, abs=1e-3)
    assert result["path_gain_pct"] == pytest.approx(100 * 0.005 / 0.9925, abs=2e-3)


def test_segments_either_order(tmp_path, capsys):
    # the lower gain is found in either path, whichever segment it leads
    first = visits(0.990, 0.995, cross=-0.003, count=5, packets=(0,))
    second = visits(0.990, 0.995, cross=-0.003, first_path="B", count=5, packets=(0,))
    start = write_segments(tmp_path / "paths.txt", first, second)
    result = figures(capsys, tmp_path / "paths.txt", *segment_args(start))
    assert result["gain_a"] == pytest.approx(0.990, abs=1e-4)
    assert result["gain_b"] == pytest.approx(0.995, abs=1e-4)
    assert result["cross_pct"] == pytest.approx(-0.3, abs=1e-3)
    assert result["path_gain_pct"] == pytest.approx(100 * 0.005 / 0.9925, abs=2e-3)


def test_segments_ignore_later_visits(tmp_path, capsys):
    # a packet after the fifth visit of a segment stays out of the fit
    first = visits(0.995, 0.990, count=5, packets=(0,))
    second = visits(0.995, 0.990, first_path="B", count=10, packets=(0, 5))
    start = write_segments(tmp_path / "paths.txt", first, second)
    result = figures(capsys, tmp_path / "paths.txt", *segment_args(start))
    assert result["gain_a"] == pytest.approx(0.995, abs=1e-4)
    assert result["gain_b"] == pytest.approx(0.990, abs=1e-4)


def test_segments_led_by_one_path_fail(tmp_path):
    first = visits(0.995, 0.990, count=5, packets=(0,))
    start = write_segments(tmp_path / "paths.txt", first, first, gap=3)
    assert path_gain.main([str(tmp_path / "paths.txt"), *segment_args(start)]) == 1


def test_garbled_segments_fail(tmp_path):
    write_run(tmp_path / "paths.txt", visits(0.995, 0.990))
    assert path_gain.main([str(tmp_path / "paths.txt"), "--after", "0,x"]) == 1
    assert path_gain.main([str(tmp_path / "paths.txt"), "--after", "2e-7,1e-7"]) == 1
