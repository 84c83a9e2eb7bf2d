# ============================================================================
# test_settle.py  known answers for settle.py
# ============================================================================

import math

import numpy as np
import pytest

from scripts import settle

PERIOD = 50e-9


def phase_wave(time, start, width):
    position = np.mod(time - start, PERIOD)
    return np.where(position < width, 1.2, 0.0)


def write_run(path, taus, steps, order=("time", "p1", "p2", "vod")):
    """Two periods; phi1 from 1 ns for 23 ns, phi2 from 26 ns for 23 ns."""
    time = np.arange(0, 2 * PERIOD, 0.01e-9)
    p1 = phase_wave(time, 1e-9, 23e-9)
    p2 = phase_wave(time, 26e-9, 23e-9)
    vod = np.zeros_like(time)
    level = 0.0
    windows = [(1e-9, taus[0], steps[0]), (26e-9, taus[1], steps[1]),
               (51e-9, taus[0], steps[0]), (76e-9, taus[1], steps[1])]
    for start, tau, step in windows:
        after = time >= start
        vod[after] = level + step * (1 - np.exp(-(time[after] - start) / tau))
        level = level + step
    columns = {"time": time, "p1": p1, "p2": p2, "vod": vod}
    with open(path, "w") as handle:
        handle.write(" ".join(order) + "\n")
        for row in zip(*(columns[name] for name in order)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def figures(capsys, path):
    assert settle.main([str(path)]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_single_pole(tmp_path, capsys):
    # from 0 to 0.36 V an exponential settles to 0.1% in tau*ln(1000); the
    # phi2 step of -0.2 V ends at 0.16 V, so it needs tau*ln(0.2/0.00016)
    write_run(tmp_path / "settle.txt", taus=(2e-9, 1e-9), steps=(0.36, -0.2))
    result = figures(capsys, tmp_path / "settle.txt")
    assert result["settle_ns"] == pytest.approx(2 * math.log(1000), abs=0.05)
    assert result["settle2_ns"] == pytest.approx(1 * math.log(1250), abs=0.05)


def test_phases_not_swapped(tmp_path, capsys):
    # levels 0, -0.36, 0.14, -0.22, 0.28: the slowest phi1 window is the
    # second (ends at -0.22 V), the slowest phi2 window the first
    write_run(tmp_path / "settle.txt", taus=(1e-9, 2e-9), steps=(-0.36, 0.5))
    result = figures(capsys, tmp_path / "settle.txt")
    assert result["settle_ns"] == pytest.approx(1 * math.log(0.36 / 0.22e-3), abs=0.05)
    assert result["settle2_ns"] == pytest.approx(2 * math.log(0.5 / 0.14e-3), abs=0.15)


def test_small_step_near_large_output(tmp_path, capsys):
    # a 10 mV step that ends at 0.37 V settles within 0.37 mV in tau*ln(27)
    write_run(tmp_path / "settle.txt", taus=(2e-9, 1e-9), steps=(0.36, 0.01))
    result = figures(capsys, tmp_path / "settle.txt")
    assert result["settle2_ns"] == pytest.approx(1 * math.log(0.01 / 0.37e-3), abs=0.05)


def test_column_order_does_not_matter(tmp_path, capsys):
    write_run(tmp_path / "settle.txt", taus=(2e-9, 1e-9), steps=(0.36, -0.2), order=("time", "vod", "p2", "p1"))
    result = figures(capsys, tmp_path / "settle.txt")
    assert result["settle_ns"] == pytest.approx(2 * math.log(1000), abs=0.05)


def test_missing_file_fails(tmp_path):
    assert settle.main([str(tmp_path / "none.txt")]) == 1


def test_missing_column_fails(tmp_path):
    (tmp_path / "settle.txt").write_text("time p1 vod\n0 0 0\n1e-9 1.2 0\n")
    assert settle.main([str(tmp_path / "settle.txt")]) == 1


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path / "settle.txt", taus=(2e-9, 1e-9), steps=(0.36, -0.2))
    with open(tmp_path / "settle.txt", "a") as handle:
        handle.write("1e-7 1.2 nope 0.1\n")
    assert settle.main([str(tmp_path / "settle.txt")]) == 1


def test_output_near_zero_fails(tmp_path):
    write_run(tmp_path / "settle.txt", taus=(2e-9, 1e-9), steps=(0.01, 0.01))
    assert settle.main([str(tmp_path / "settle.txt")]) == 1
