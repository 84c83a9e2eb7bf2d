# ============================================================================
# test_model_bench.py  deck composition, run checks and the trip point
# ============================================================================

import os

import numpy as np
import pytest

from scripts import model_bench
from scripts.model_bench import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join("tests", "cases", "model_bench")


def case(name):
    return os.path.join(ROOT, CASES, name)


# -- composition -----------------------------------------------------------------

def test_compose_leaves_out_signoff_cells(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = model_bench.compose(os.path.join(CASES, "deck.sp"), case("header.spice"), case("netlist.spice"), ROOT)
    lines = text.splitlines()
    assert lines[0].startswith("deck:")
    assert lines[1] == f".include {case('header.spice')}"
    assert lines[2] == f".include {case('netlist.spice')}"
    # the leaf and the library's inv come from the netlist only
    assert "R1 A B 1k" not in text
    assert "R1 Y A 1k" not in text
    # the library's other cell and the level above stay
    assert "R1 X A 2k" in text
    assert ".subckt level A B" in text
    assert "Xtop a b level" in text


def test_compose_fails_without_netlist(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(BenchError):
        model_bench.compose(os.path.join(CASES, "deck.sp"), case("header.spice"), case("missing.spice"), ROOT)


def test_compose_fails_on_missing_include(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    deck = tmp_path / "deck.sp"
    deck.write_text("deck\n.include tests/cases/model_bench/absent.spice\n.end\n")
    with pytest.raises(BenchError):
        model_bench.compose(str(deck), case("header.spice"), case("netlist.spice"), ROOT)


def test_expand_fails_on_subckt_without_ends():
    with pytest.raises(BenchError):
        model_bench.expand(case("unended.spice"), ROOT, {"leaf"})


# -- run output ------------------------------------------------------------------------

def test_figures_of_reads_names_and_numbers():
    output = "gain_db = 61.95\nswing_mv=545.8\nvp                  =  2.08e-06 at=  1.2e-07\nnot a figure\n"
    assert model_bench.figures_of(output) == {"gain_db": 61.95, "swing_mv": 545.8, "vp": 2.08e-06}


@pytest.mark.parametrize("line", ["Error on line 25", "Error: no such vector", "doAnalyses: TRAN:  Timestep too small",
                                  "run simulation(s) aborted"])
def test_failed_finds_ngspice_errors(line):
    assert model_bench.failed(f"first\n{line}\nlast\n")


def test_failed_passes_a_figure_named_error():
    assert model_bench.failed("dc_cm_error_mv = 0.3\ntone_error_db = -0.1\n") is None


def test_need_fails_on_missing_or_nan():
    with pytest.raises(BenchError):
        model_bench.need({"gain_db": 60.0}, ["gain_db", "swing_mv"], "ota")
    with pytest.raises(BenchError):
        model_bench.need({"gain_db": float("nan")}, ["gain_db"], "ota")


# -- trip point ------------------------------------------------------------------------

RAMP = np.arange(-20, 20) * 1e-3


def decisions(trip, inputs=RAMP):
    return [(vd, int(vd > trip)) for vd in inputs]


@pytest.mark.parametrize("trip", [5.3e-3, -7.1e-3])
def test_trip_point_known_answer(trip):
    assert model_bench.trip_point(decisions(trip)) == pytest.approx(trip, abs=0.5e-3)


def test_trip_point_any_order():
    assert model_bench.trip_point(decisions(2.2e-3, RAMP[::-1])) == pytest.approx(2.5e-3, abs=1e-9)


def test_trip_point_inverted_comparator_fails():
    pairs = [(vd, 1 - bit) for vd, bit in decisions(0.0)]
    with pytest.raises(BenchError):
        model_bench.trip_point(pairs)


def test_trip_point_outside_ramp_fails():
    with pytest.raises(BenchError):
        model_bench.trip_point(decisions(0.05))
    with pytest.raises(BenchError):
        model_bench.trip_point(decisions(-0.05))


def test_trip_point_flicker_moves_it_within_its_width():
    pairs = decisions(3.0e-3)
    pairs[24] = (pairs[24][0], 0)
    assert 3.0e-3 < model_bench.trip_point(pairs) <= 5.0e-3


def test_decisions_of_reads_and_rejects():
    assert model_bench.decisions_of("vd = 1\ndecision p -0.002 0\ndecision n 0.001 1\ndecision p 0.003 1\n") == {
        "p": [(-0.002, 0), (0.003, 1)], "n": [(0.001, 1)]}
    for garbled in ("decision p -0.002\n", "decision p 0.001 0.5\n", "decision -0.002 0\n",
                    "decision q 0.001 1\n", "decision p 0.001 1 2\n", "decision p nan 1\n"):
        with pytest.raises(BenchError):
            model_bench.decisions_of(garbled)


# -- offset and dither -------------------------------------------------------------------

def test_comparator_shift_known_answer():
    levels = {"p": decisions(7.2e-3), "n": decisions(-5.2e-3)}
    offset, dither = model_bench.comparator_shift(levels)
    assert offset == pytest.approx(-1.0e-3, abs=0.5e-3)
    assert dither == pytest.approx(6.2e-3, abs=0.5e-3)


def test_comparator_shift_either_sign():
    forward = model_bench.comparator_shift({"p": decisions(-8.2e-3), "n": decisions(4.2e-3)})
    backward = model_bench.comparator_shift({"p": decisions(4.2e-3), "n": decisions(-8.2e-3)})
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(2.0e-3, abs=0.5e-3)
    assert forward[1] == pytest.approx(6.2e-3, abs=0.5e-3)


def test_comparator_shift_without_a_level_fails():
    with pytest.raises(BenchError):
        model_bench.comparator_shift({"p": decisions(1e-3)})
    with pytest.raises(BenchError):
        model_bench.comparator_shift({})


# -- input gain ------------------------------------------------------------------------

def test_input_gain_from_packet_visits():
    segments = [[(0.0, "B", 0.36), (1.0, "A", 0.0)], [(2.0, "A", -0.36), (3.0, "B", 0.1)]]
    assert model_bench.input_gain(segments, {0}) == pytest.approx(0.4)
    with pytest.raises(BenchError):
        model_bench.input_gain(segments, {5})


# -- path figures ----------------------------------------------------------------

def test_path_figures_known_answer():
    figures = model_bench.path_figures(0.995, 0.990)
    assert figures["leak_pct"] == pytest.approx(1.0)
    assert figures["path_gain_pct"] == pytest.approx(100 * 0.005 / 0.9925)


def test_path_figures_take_the_worse_path_in_either_order():
    assert model_bench.path_figures(0.990, 0.996)["leak_pct"] == pytest.approx(1.0)
    assert model_bench.path_figures(0.996, 0.990)["leak_pct"] == pytest.approx(1.0)


def test_path_figures_gain_above_one_is_a_negative_loss():
    assert model_bench.path_figures(1.002, 1.004)["leak_pct"] == pytest.approx(-0.2)


@pytest.mark.parametrize("gains", [(float("nan"), 0.99), (0.99, 0.0), (-0.99, 0.99)])
def test_path_figures_reject_bad_gains(gains):
    with pytest.raises(model_bench.BenchError):
        model_bench.path_figures(*gains)


# -- run folder ------------------------------------------------------------------

def test_run_folder_needs_folder_header_and_netlist(tmp_path):
    given = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    assert model_bench.run_folder(given) == str(tmp_path)
    for name in given:
        with pytest.raises(model_bench.BenchError):
            model_bench.run_folder({key: value for key, value in given.items() if key != name})


def test_run_folder_rejects_a_missing_folder(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.run_folder({"SIGNOFF_DIR": str(tmp_path / "gone"), "SIGNOFF_HEADER": "h",
                                "SIGNOFF_NETLIST": "n"})


def test_compose_places_settings_after_the_deck(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = model_bench.compose(os.path.join(CASES, "deck.sp"), case("header.spice"), case("netlist.spice"), ROOT,
                               {"stage": 2})
    lines = text.splitlines()
    assert lines[-3:] == ["Xtop a b level", ".param stage=2", ".end"]


def test_compose_settings_need_an_end(monkeypatch, tmp_path):
    (tmp_path / "open.sp").write_text("title\nR1 a 0 1k\n")
    (tmp_path / "netlist.spice").write_text(".subckt cell a\n.ends\n")
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(model_bench.BenchError, match="no .end"):
        model_bench.compose("open.sp", "header.spice", "netlist.spice", str(tmp_path), {"stage": 2})


def test_second_input_gain_uses_the_dac_ratio():
    # a packet of 0.3 V at the input of resonator 2 leaves 0.15 V at k2 = 0.5
    segments = [[(0.0, "B", 0.15), (1.0, "A", 0.0)], [(2.0, "A", -0.15), (3.0, "B", 0.05)]]
    assert model_bench.input_gain(segments, {0}, model_bench.PACKET_V * model_bench.DAC2_RATIO) == pytest.approx(0.5)
    assert model_bench.packet_state(segments, {0}) == pytest.approx(0.15)
    assert model_bench.SECOND_SEGMENTS[0] - model_bench.PATH_SEGMENTS[0] == pytest.approx(25e-9)


# -- agreement in either mode ------------------------------------------------------

def test_mode_of_reads_0_and_1_and_refuses_others():
    assert model_bench.mode_of({}) == 0
    assert model_bench.mode_of({"SIGNOFF_M4": "1.0"}) == 1
    assert model_bench.mode_of({"SIGNOFF_M4": "0"}) == 0
    for garbled in ("2", "yes", ""):
        with pytest.raises(model_bench.BenchError):
            model_bench.mode_of({"SIGNOFF_M4": garbled})


def test_model_tone_phase_of_a_one_sample_delay(monkeypatch):
    from model import figures, loop

    class Params:
        vfs = 0.6

    def delayed(params, inputs, seeds, **_):
        # bits are -d, so d is the input one sample late
        return loop.Run(bits=-np.roll(inputs, 1, axis=1), state=None, state2=None)

    monkeypatch.setattr(loop, "simulate", delayed)
    late = figures.agreement_tone(Params(), 14)[1]
    assert late == pytest.approx(-360.0 * 65 / 256, abs=0.5)

    def inverted(params, inputs, seeds, **_):
        return loop.Run(bits=np.roll(inputs, 1, axis=1), state=None, state2=None)

    monkeypatch.setattr(loop, "simulate", inverted)
    assert figures.agreement_tone(Params(), 14)[1] == pytest.approx(180.0 - 360.0 * 65 / 256, abs=0.5)
