# ============================================================================
# test_cm_kick.py  known answers for cm_kick.py
# ============================================================================

import numpy as np
import pytest

from scripts import cm_kick

PERIOD = 50e-9
KICK = 520e-9


def write_run(path, errors, reference=0.6, columns=("time", "p1", "vocm"), drift=0.0, phase=25e-9):
    """phi1 high from 25 ns to 48 ns of each period; the common mode takes
    errors[k] through the k-th phi1 window after the kick, on top of a drift
    in volts a second. The same run without the errors goes to the quiet
    file beside it."""
    time = np.arange(0, 1000e-9, 0.1e-9)
    position = np.mod(time - phase, PERIOD)
    p1 = np.where(position < 23e-9, 1.2, 0.0)
    vocm = reference + drift * time
    write_columns(path.parent / "cmfb_quiet.txt", {"time": time, "p1": p1, "vocm": vocm.copy()}, ("time", "p1", "vocm"))
    for index, error in enumerate(errors):
        start = KICK + index * PERIOD
        vocm[(time >= start) & (time < start + PERIOD)] += error
    write_columns(path, {"time": time, "p1": p1, "vocm": vocm, "vod": vocm}, columns)


def write_columns(path, data, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(data[name] for name in columns)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def figures(capsys, path):
    assert cm_kick.main([str(path), str(path.parent / "cmfb_quiet.txt"), "--kick", str(KICK)]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_halving_error(tmp_path, capsys):
    # 10, 5, 2.5, 1.25 mV are outside 1 mV, 0.625 mV is inside: 4 cycles
    write_run(tmp_path / "cmfb.txt", [0.010 * 0.5 ** k for k in range(8)])
    result = figures(capsys, tmp_path / "cmfb.txt")
    assert result["recovery_cycles"] == 4
    assert result["kick_mv"] == pytest.approx(10.0, abs=1e-6)
    assert result["overshoot_mv"] == pytest.approx(0.0, abs=1e-6)


def test_sign_of_kick(tmp_path, capsys):
    # a downward kick with a 3 mV rebound: the overshoot is the rebound
    write_run(tmp_path / "cmfb.txt", [-0.020, -0.004, 0.003, 0.0005, 0.0])
    result = figures(capsys, tmp_path / "cmfb.txt")
    assert result["recovery_cycles"] == 3
    assert result["kick_mv"] == pytest.approx(20.0, abs=1e-6)
    assert result["overshoot_mv"] == pytest.approx(3.0, abs=1e-6)


def test_overshoot_larger_than_kick_is_still_the_rebound(tmp_path, capsys):
    # the largest excursion is taken as the kick, whichever comes first
    write_run(tmp_path / "cmfb.txt", [0.002, -0.006, 0.0])
    result = figures(capsys, tmp_path / "cmfb.txt")
    assert result["kick_mv"] == pytest.approx(6.0, abs=1e-6)
    assert result["overshoot_mv"] == pytest.approx(2.0, abs=1e-6)
    assert result["recovery_cycles"] == 2


def test_column_order(tmp_path, capsys):
    write_run(tmp_path / "cmfb.txt", [0.010 * 0.5 ** k for k in range(8)], columns=("vocm", "time", "p1"))
    assert figures(capsys, tmp_path / "cmfb.txt")["recovery_cycles"] == 4


def test_drift_of_both_runs_cancels(tmp_path, capsys):
    # 50 mV/us of drift would leave every sample 2.5 mV apart from the last
    write_run(tmp_path / "cmfb.txt", [0.010 * 0.5 ** k for k in range(8)], drift=5e4)
    result = figures(capsys, tmp_path / "cmfb.txt")
    assert result["recovery_cycles"] == 4
    assert result["kick_mv"] == pytest.approx(10.0, abs=1e-3)


def test_quiet_run_on_other_instants_fails(tmp_path):
    write_run(tmp_path / "cmfb.txt", [0.010, 0.0])
    data = np.loadtxt(tmp_path / "cmfb.txt", skiprows=1)
    shifted = {"time": data[:, 0], "p1": np.roll(data[:, 1], 50), "vocm": data[:, 2]}
    write_columns(tmp_path / "cmfb_quiet.txt", shifted, ("time", "p1", "vocm"))
    assert cm_kick.main([str(tmp_path / "cmfb.txt"), str(tmp_path / "cmfb_quiet.txt"), "--kick", str(KICK)]) == 1


def test_missing_quiet_run_fails(tmp_path):
    write_run(tmp_path / "cmfb.txt", [0.010, 0.0])
    (tmp_path / "cmfb_quiet.txt").unlink()
    assert cm_kick.main([str(tmp_path / "cmfb.txt"), str(tmp_path / "cmfb_quiet.txt"), "--kick", str(KICK)]) == 1


def test_not_recovered_fails(tmp_path):
    write_run(tmp_path / "cmfb.txt", [0.010] * 12)
    assert cm_kick.main([str(tmp_path / "cmfb.txt"), str(tmp_path / "cmfb_quiet.txt"), "--kick", str(KICK)]) == 1


def test_no_kick_fails(tmp_path):
    write_run(tmp_path / "cmfb.txt", [])
    assert cm_kick.main([str(tmp_path / "cmfb.txt"), str(tmp_path / "cmfb_quiet.txt"), "--kick", str(KICK)]) == 1


def test_missing_file_fails(tmp_path):
    assert cm_kick.main([str(tmp_path / "none.txt"), str(tmp_path / "none_quiet.txt"), "--kick", str(KICK)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "cmfb.txt").write_text("time p1 vocm\n0 1.2 0.6\n1e-9 x 0.6\n")
    assert cm_kick.main([str(tmp_path / "cmfb.txt"), str(tmp_path / "cmfb_quiet.txt"), "--kick", str(KICK)]) == 1


def test_missing_column_fails(tmp_path):
    write_run(tmp_path / "cmfb.txt", [0.01, 0.0], columns=("time", "p1", "vod"))
    assert cm_kick.main([str(tmp_path / "cmfb.txt"), str(tmp_path / "cmfb_quiet.txt"), "--kick", str(KICK)]) == 1
