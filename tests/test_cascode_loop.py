# ============================================================================
# test_cascode_loop.py  known answers for cascode_loop.py
# ============================================================================

import math
import os

import pytest

from scripts import cascode_loop
from scripts.model_bench import BenchError

CASES = os.path.join(os.path.dirname(__file__), "cases", "cascode")
FIGURES = {"pm_p_deg": 64.2, "pm_n_deg": 61.5, "ugf_p_mhz": 184.0, "ugf_n_mhz": 190.0,
           "gain_p_db": 21.2, "gain_n_db": 21.4, "main_ugf_mhz": 123.0, "main_bw_mhz": 246.0}


def cells():
    with open(os.path.join(CASES, "cells.spice")) as handle:
        return handle.read()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


# -- gate split ------------------------------------------------------------------

def test_split_moves_only_the_cascode_gates():
    split = cascode_loop.split_gates(cells())
    ota = split.split(".subckt other")[0]
    moved = devices(ota)
    assert moved["X29"][1:5] == ["OUTP", "ncgpg", "foldp", "VSS"]
    assert moved["X42"][1:5] == ["foldn", "ncgng", "OUTN", "VSS"]
    for name in ("X9", "X45", "X225", "X254", "X300"):
        assert "ncgpg" not in moved[name] and "ncgng" not in moved[name]
    assert "Cw8 INN ncgp" in ota


def test_split_leaves_other_cells_alone():
    other = cascode_loop.split_gates(cells()).split(".subckt other")[1]
    assert "X1 A ncgp foldp" in other


def test_split_fails_without_a_cascode():
    text = cells().replace("X42 foldn ncgn OUTN", "X42 foldn ncgx OUTN")
    with pytest.raises(BenchError, match="ncgn on 0"):
        cascode_loop.split_gates(text)


def test_split_fails_on_two_cascodes():
    text = cells().replace(".ends ota", "X43 OUTP ncgp foldp VSS sg13_lv_nmos w=1u l=0.5u ng=1\n.ends ota")
    with pytest.raises(BenchError, match="ncgp on 2"):
        cascode_loop.split_gates(text)


def test_split_fails_without_the_cell():
    with pytest.raises(BenchError):
        cascode_loop.split_gates(cells().replace(".subckt ota", ".subckt amp"))


# -- worst loop ----------------------------------------------------------------------

def test_worst_loop_takes_the_n_side():
    worst = cascode_loop.worst_loop(FIGURES)
    assert worst["pm_deg"] == 61.5
    assert worst["ugf_mhz"] == 190.0
    assert worst["gain_db"] == 21.2


def test_worst_loop_takes_the_p_side():
    swapped = dict(FIGURES, pm_p_deg=61.5, pm_n_deg=64.2)
    worst = cascode_loop.worst_loop(swapped)
    assert worst["pm_deg"] == 61.5
    assert worst["ugf_mhz"] == 184.0


def test_worst_loop_keeps_the_main_loop():
    worst = cascode_loop.worst_loop(FIGURES)
    assert worst["main_bw_mhz"] == 246.0 and worst["main_ugf_mhz"] == 123.0


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_worst_loop_fails_on_a_missing_figure(name):
    values = dict(FIGURES)
    del values[name]
    with pytest.raises(BenchError, match=name):
        cascode_loop.worst_loop(values)


def test_worst_loop_fails_on_nan():
    with pytest.raises(BenchError, match="pm_n_deg"):
        cascode_loop.worst_loop(dict(FIGURES, pm_n_deg=math.nan))


# -- command -------------------------------------------------------------------------

def test_main_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cascode_loop.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_fails_on_a_missing_netlist(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert cascode_loop.main([]) == 1
    assert "cannot read" in capsys.readouterr().err
