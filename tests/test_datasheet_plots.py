# ============================================================================
# test_datasheet_plots.py  known answers for datasheet_plots.py
# ============================================================================

import os
import shutil

import numpy as np
import pytest

from scripts import datasheet_plots
from scripts.sweep_summary import BadInput

VALUES = os.path.join(os.path.dirname(__file__), "cases", "datasheet", "values.csv")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
ROWS = ("path_gain", "wakeup_time")


def edited(tmp_path, old, new):
    path = tmp_path / "values.csv"
    text = open(VALUES).read()
    assert old in text
    path.write_text(text.replace(old, new))
    return str(path)


# -- places ------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [
    ("ss_cold",            ("ss_cold", None)),
    ("ss_cold sample 28",  ("ss_cold", 28)),
    ("ss_cold, sample 28", ("ss_cold", 28)),
    ("ss_hot#3",           ("ss_hot", 3)),
    ("ss_hot_3",           ("ss_hot", 3)),
    ("ff_cold-12",         ("ff_cold", 12)),
    ("tt",                 ("tt", None)),
])
def test_place_read(text, expected):
    assert datasheet_plots.parse_where(text) == expected


@pytest.mark.parametrize("text", ["tt vdd=1.32", "ss_cold, mean of 30 samples", "", "ss_cold sample"])
def test_place_unread_fails(text):
    with pytest.raises(BadInput):
        datasheet_plots.parse_where(text)


# -- values.csv --------------------------------------------------------------

def test_known_values():
    values = datasheet_plots.read_values(VALUES, ROWS)
    gains = datasheet_plots.samples(values["path_gain"], "path_gain", ("ss_cold", "ss_hot"))
    assert {corner: len(found) for corner, found in gains.items()} == {"ss_cold": 30, "ss_hot": 30}
    assert gains["ss_cold"].max() == pytest.approx(0.0519)
    assert gains["ss_hot"].max() == pytest.approx(0.0503)
    assert np.mean(gains["ss_cold"]) == pytest.approx(0.03595)
    valid = datasheet_plots.per_corner(values["wakeup_time"], "wakeup_time", CORNERS)
    assert valid == {"tt": 1.475, "ss_hot": 1.48, "ss_cold": 1.49, "ff_hot": 1.46, "ff_cold": 1.47}
    assert {item.netlist for item in values["path_gain"]} == {"layout"}


def test_missing_row_fails(tmp_path):
    path = edited(tmp_path, "wakeup_time,", "wakeup_tim,")
    with pytest.raises(BadInput, match="no row wakeup_time"):
        datasheet_plots.read_values(path, ROWS)


def test_missing_corner_fails(tmp_path):
    path = edited(tmp_path, "wakeup_time,ff_hot,", "wakeup_settling,ff_hot,")
    values = datasheet_plots.read_values(path, ROWS)
    with pytest.raises(BadInput, match="no value at ff_hot"):
        datasheet_plots.per_corner(values["wakeup_time"], "wakeup_time", CORNERS)


def test_missing_samples_fail(tmp_path):
    path = edited(tmp_path, "path_gain,ss_hot", "mismatch_sndr,ss_hot")
    values = datasheet_plots.read_values(path, ROWS)
    with pytest.raises(BadInput, match="fewer than two samples at ss_hot"):
        datasheet_plots.samples(values["path_gain"], "path_gain", ("ss_cold", "ss_hot"))


def test_repeated_sample_fails(tmp_path):
    path = edited(tmp_path, "path_gain,ss_cold sample 2,", "path_gain,ss_cold sample 1,")
    values = datasheet_plots.read_values(path, ROWS)
    with pytest.raises(BadInput, match="sample 1 appears twice"):
        datasheet_plots.samples(values["path_gain"], "path_gain", ("ss_cold", "ss_hot"))


@pytest.mark.parametrize("garble", ["0.0x3", "nan", ""])
def test_garbled_value_fails(tmp_path, garble):
    path = edited(tmp_path, "wakeup_time,ss_cold,1.49,", f"wakeup_time,ss_cold,{garble},")
    with pytest.raises(BadInput, match="values.csv:4: wakeup_time value"):
        datasheet_plots.read_values(path, ROWS)


def test_missing_file_fails(tmp_path, capsys):
    code = datasheet_plots.main([str(tmp_path), str(tmp_path / "values.csv"), str(tmp_path / "plots")])
    assert code == 1 and "values.csv: no such file" in capsys.readouterr().err


# -- sequencer ---------------------------------------------------------------

def test_sequencer_cycles():
    assert datasheet_plots.sequencer_cycles() == {"PD": 2, "RST": 16, "VALID": 30}


# -- figures -----------------------------------------------------------------

def test_five_small_figures(tmp_path):
    sweeps = tmp_path / "sweeps"
    cases = os.path.join(os.path.dirname(__file__), "cases", "sweeps")
    for corner in CORNERS:
        shutil.copytree(os.path.join(cases, "ss_cold" if corner == "ss_cold" else "tt"), sweeps / corner)
    assert datasheet_plots.main([str(sweeps), VALUES, str(tmp_path / "plots")]) == 0
    sizes = {name: os.path.getsize(tmp_path / "plots" / name) for name in os.listdir(tmp_path / "plots")}
    assert sorted(sizes) == ["path_gain.png", "sndr_band.png", "sndr_level.png", "spectrum.png", "wakeup.png"]
    assert all(size < 80_000 for size in sizes.values())
