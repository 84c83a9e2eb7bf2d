# ============================================================================
# test_sweep_summary.py  known answers for sweep_summary.py
# ============================================================================

import os
import shutil

import numpy as np
import pytest

from scripts import sweep_summary
from scripts.sweep_summary import BadInput

CASES = os.path.join(os.path.dirname(__file__), "cases", "sweeps")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


def columns(**values):
    return {name: np.array(column, dtype=float) for name, column in values.items()}


def sweep_tree(root):
    """Five corners: ss_cold from its own sweeps, every other corner a copy of tt."""
    for corner in CORNERS:
        shutil.copytree(os.path.join(CASES, "ss_cold" if corner == "ss_cold" else "tt"), root / corner)
    return root


def run(tmp_path, capsys, root):
    output = tmp_path / "sweeps.rst"
    code = sweep_summary.main([str(output), "--sweeps", str(root)])
    return code, output, capsys.readouterr()


# -- figures -----------------------------------------------------------------

def test_known_level_figures():
    # a stray 3 dB at -40 dBFS lies below a level that misses 0 dB
    level = columns(level_dbfs=[-40, -38, -36, -34, -32, -6, -4, -2, 0],
                    sndr_db=[3.0, -5.0, 0.0, 20.0, 30.0, 47.0, 52.0, 55.5, 50.0])
    assert sweep_summary.peak_sndr(level) == (55.5, -2.0)
    assert sweep_summary.least_working_level(level) == -36.0


def test_no_working_level():
    level = columns(level_dbfs=[-4, -2, 0], sndr_db=[3.0, 2.0, -1.0])
    assert sweep_summary.least_working_level(level) is None


def test_image_interpolated():
    mismatch = columns(gain_difference_pct=[0.0, 0.2, 0.4], image_dbfs=[-80.0, -70.0, -62.0], sndr_db=[48.0] * 3)
    assert sweep_summary.image_at(mismatch, 0.1) == pytest.approx(-75.0)
    assert sweep_summary.image_at(mismatch, 0.3) == pytest.approx(-66.0)
    with pytest.raises(BadInput, match="outside"):
        sweep_summary.image_at(mismatch, 0.5)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_tone_either_order(reverse):
    sndr, mhz = [48.0, 45.2, 50.0, 46.1], [4.93, 4.98, 5.02, 5.07]
    if reverse:
        sndr, mhz = sndr[::-1], mhz[::-1]
    assert sweep_summary.worst_in_band(columns(sndr_db=sndr, frequency_mhz=mhz)) == (45.2, 4.98)


@pytest.mark.parametrize("reverse", [False, True])
def test_peak_either_order(reverse):
    levels, sndr = [-6.0, -4.0, -2.0], [47.0, 53.0, 51.0]
    if reverse:
        levels, sndr = levels[::-1], sndr[::-1]
    assert sweep_summary.peak_sndr(columns(level_dbfs=levels, sndr_db=sndr)) == (53.0, -4.0)


def test_misses_listed():
    tables = {
        "level":     columns(level_dbfs=[-8, -6, -4], sndr_db=[40.0, 45.9, 52.0]),
        "frequency": columns(frequency_mhz=[4.95, 5.0, 5.05], sndr_db=[47.0, 45.0, 46.0]),
        "mismatch":  columns(gain_difference_pct=[0.0, 0.3, 0.35], sndr_db=[47.0, 45.5, 44.0]),
    }
    found = sweep_summary.misses(tables, 46.0, 0.3)
    assert [(sweep, point) for sweep, point, _ in found] == [
        ("level", "-6 dBFS"), ("band", "5.0000 MHz"), ("mismatch", "0.3% gain difference")]


# -- sweeps on file ----------------------------------------------------------

def test_record_of_five_corners(tmp_path, capsys):
    code, output, _ = run(tmp_path, capsys, sweep_tree(tmp_path / "sweeps"))
    assert code == 0
    lines = output.read_text().splitlines()
    assert "scripts/sweep_summary.py" in lines[0] and "make sweeps" in lines[0]
    rows = {line.split()[0]: line.split() for line in lines if len(line.split()) == 9 and line.split()[0] in CORNERS}
    assert rows["tt"][1:5] == ["55.7", "-2", "-32", "32"]
    assert rows["ss_cold"][5:7] == ["45.5", "5.0736"]
    assert rows["tt"][7:9] == ["-71.1", "-64.1"]
    misses = [line.split() for line in lines if line.endswith("miss")]
    assert misses == [["ss_cold", "band", "5.0736", "MHz", "45.5", "miss"]]


def test_missing_corner_fails(tmp_path, capsys):
    root = sweep_tree(tmp_path / "sweeps")
    shutil.rmtree(root / "ff_hot")
    code, output, captured = run(tmp_path, capsys, root)
    assert code == 1 and "ff_hot" in captured.err and not output.exists()


def test_missing_file_fails(tmp_path, capsys):
    root = sweep_tree(tmp_path / "sweeps")
    os.remove(root / "ss_hot" / "mismatch.csv")
    code, _, captured = run(tmp_path, capsys, root)
    assert code == 1 and "mismatch.csv: no such file" in captured.err


def test_missing_column_fails(tmp_path, capsys):
    root = sweep_tree(tmp_path / "sweeps")
    path = root / "tt" / "level.csv"
    path.write_text(path.read_text().replace("sndr_db", "sndr"))
    code, _, captured = run(tmp_path, capsys, root)
    assert code == 1 and "missing column sndr_db" in captured.err


@pytest.mark.parametrize("garble", ["4x.9", "nan", ""])
def test_garbled_value_fails(tmp_path, capsys, garble):
    root = sweep_tree(tmp_path / "sweeps")
    path = root / "ss_cold" / "frequency.csv"
    path.write_text(path.read_text().replace("45.5394", garble))
    code, _, captured = run(tmp_path, capsys, root)
    assert code == 1 and "frequency.csv:33: sndr_db" in captured.err


def test_centre_image_may_be_nan(tmp_path):
    tables = sweep_summary.read_corner(os.path.join(CASES, "tt"))
    assert np.isnan(tables["frequency"]["image_dbfs"]).sum() == 1


# -- limits ------------------------------------------------------------------

def test_limits_of_the_project():
    limits = sweep_summary.read_limits()
    assert limits.corners == CORNERS
    assert (limits.sndr_db, limits.path_gain_pct, limits.wakeup_us) == (46.0, 0.3, 2.0)
    assert limits.path_gain_corners == ("ss_cold", "ss_hot")


def test_limit_missing_fails(tmp_path):
    path = tmp_path / "limits.toml"
    text = open(sweep_summary.LIMITS).read()
    path.write_text(text.replace('name    = "wakeup_time"', 'name    = "wakeup"'))
    with pytest.raises(BadInput, match="no max for row wakeup_time"):
        sweep_summary.read_limits(path)
