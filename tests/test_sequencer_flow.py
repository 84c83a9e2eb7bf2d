# ============================================================================
# test_sequencer_flow.py  report reading and failures of sequencer_flow.py
# ============================================================================

import json
import os
import shutil

import pytest

from scripts import sequencer_flow

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")
STAND_IN = os.path.join(CASES, "stand_in")


def case(name):
    return os.path.join(CASES, name)


def make_run(work, slow="slow.rpt", fast="fast.rpt", drc="drc_clean.rpt",
             metrics=None, route=None):
    """Lay out the reports and metrics of one flow run in the folder work."""
    reports = os.path.join(work, "reports", sequencer_flow.DESIGN_PATH)
    logs = os.path.join(work, "logs", sequencer_flow.DESIGN_PATH)
    os.makedirs(reports)
    os.makedirs(logs)
    for corner, name in (("slow", slow), ("fast", fast)):
        if name:
            shutil.copy(case(name), os.path.join(reports, f"6_finish_{corner}.rpt"))
    if drc:
        shutil.copy(case(drc), os.path.join(reports, "5_route_drc.rpt"))

    for name, values in (("6_report.json", metrics), ("5_2_route.json", route)):
        if values is None:
            shutil.copy(case(name), os.path.join(logs, name))
        else:
            with open(os.path.join(logs, name), "w") as handle:
                json.dump(values, handle)
    return str(work)


# -- one corner ---------------------------------------------------------------
def test_paths_in_order():
    paths = sequencer_flow.read_paths(case("slow.rpt"), "slow")
    assert paths == [("max", 39.2839), ("max", 38.8545), ("min", 9.9299), ("min", 0.3705)]


# A path launched at the falling edge (clock clk') reads as any other.
def test_falling_edge_path():
    paths = sequencer_flow.read_paths(case("slow_falling_edge.rpt"), "slow")
    assert paths == [("max", 14.6160), ("max", 13.7414), ("min", 10.0358), ("min", 0.3323)]


@pytest.mark.parametrize("name, corner, setup, hold", [
    ("slow.rpt",              "slow", 38.8545, 0.3705),
    ("fast.rpt",              "fast", 39.4135, 0.1237),
    ("fast_setup.rpt",        "fast", -0.4210, 0.1237),
    ("slow_falling_edge.rpt", "slow", 13.7414, 0.3323),
])
def test_corner_slacks(tmp_path, name, corner, setup, hold):
    shutil.copy(case(name), tmp_path / f"6_finish_{corner}.rpt")
    assert sequencer_flow.corner_slacks(str(tmp_path), corner) == (setup, hold)


@pytest.mark.parametrize("name, reason", [
    ("garbled.rpt",      "not a number"),
    ("no_paths.rpt",     "unexpected text"),
    ("drc_clean.rpt",    "no timing path"),
    ("setup_only.rpt",   "no min path"),
    ("wrong_corner.rpt", "of corner"),
])
def test_bad_timing_report_fails(tmp_path, name, reason):
    shutil.copy(case(name), tmp_path / "6_finish_slow.rpt")
    with pytest.raises(sequencer_flow.FlowError, match=reason):
        sequencer_flow.corner_slacks(str(tmp_path), "slow")


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(sequencer_flow.FlowError, match="no such report"):
        sequencer_flow.corner_slacks(str(tmp_path), "slow")


# -- both corners ---------------------------------------------------------------
def test_setup_slow_hold_fast(tmp_path):
    result, _ = sequencer_flow.figures(make_run(tmp_path))
    assert result == {"setup_slack_ns": 38.8545, "hold_slack_ns": 0.1237, "route_violations": 0}


def test_setup_fast_hold_slow(tmp_path):
    metrics = {"finish__timing__setup__ws": -0.421, "finish__timing__hold__ws": 0.0812}
    work = make_run(tmp_path, slow="slow_hold.rpt", fast="fast_setup.rpt", metrics=metrics)
    result, _ = sequencer_flow.figures(work)
    assert result["setup_slack_ns"] == -0.4210
    assert result["hold_slack_ns"] == 0.0812


def test_missing_corner_fails(tmp_path):
    with pytest.raises(sequencer_flow.FlowError, match="no such report"):
        sequencer_flow.figures(make_run(tmp_path, fast=None))


@pytest.mark.parametrize("metrics", [
    {"finish__timing__setup__ws": 38.8545, "finish__timing__hold__ws": 0.3705},
    {"finish__timing__setup__ws": 0.123674, "finish__timing__hold__ws": 38.8545},
    {"finish__timing__setup__ws": 38.8545},
    {"finish__timing__setup__ws": 38.8545, "finish__timing__hold__ws": "0.123674"},
])
def test_flow_metrics_disagree_fails(tmp_path, metrics):
    with pytest.raises(sequencer_flow.FlowError):
        sequencer_flow.figures(make_run(tmp_path, metrics=metrics))


# -- routing ----------------------------------------------------------------------
def test_three_violations(tmp_path):
    work = make_run(tmp_path, drc="drc_three.rpt", route={"detailedroute__route__drc_errors": 3})
    result, _ = sequencer_flow.figures(work)
    assert result["route_violations"] == 3


@pytest.mark.parametrize("drc, route, reason", [
    ("drc_three.rpt",   {"detailedroute__route__drc_errors": 0},          "3 in the DRC report"),
    ("drc_clean.rpt",   {"detailedroute__route__drc_errors": 3},          "0 in the DRC report"),
    ("drc_garbled.rpt", {"detailedroute__route__drc_errors": 1},          "unread line"),
    (None,              {"detailedroute__route__drc_errors": 0},          "no such report"),
    ("drc_clean.rpt",   {"detailedroute__route__drc_errors__iter:0": 0}, "no readable"),
])
def test_bad_routing_figures_fail(tmp_path, drc, route, reason):
    with pytest.raises(sequencer_flow.FlowError, match=reason):
        sequencer_flow.figures(make_run(tmp_path, drc=drc, route=route))


# -- whole script on a stand-in flow --------------------------------------------
@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", STAND_IN)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return monkeypatch


def test_finished_flow_prints_figures(stand_in, capsys):
    stand_in.setenv("STAND_IN", "finished")
    assert sequencer_flow.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 38.8545", "hold_slack_ns = 0.1237", "route_violations = 0"]


@pytest.mark.parametrize("outcome", ["fails", "silent"])
def test_failed_flow_prints_nothing(stand_in, capsys, outcome):
    stand_in.setenv("STAND_IN", outcome)
    assert sequencer_flow.main() == 1
    assert capsys.readouterr().out == ""


def test_old_reports_are_not_read(stand_in, capsys):
    stand_in.setenv("STAND_IN", "finished")
    assert sequencer_flow.main() == 0
    stand_in.setenv("STAND_IN", "silent")
    assert sequencer_flow.main() == 1


def test_hung_flow_times_out(stand_in, capsys):
    stand_in.setenv("STAND_IN", "hangs")
    stand_in.setattr(sequencer_flow, "TIMEOUT_S", 1)
    assert sequencer_flow.main() == 1
    assert "timed out" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["FLOW_HOME", "PDK_ROOT"])
def test_unset_kit_fails(stand_in, capsys, name):
    stand_in.setenv("STAND_IN", "finished")
    stand_in.delenv(name, raising=False)
    assert sequencer_flow.main() == 1
    assert f"{name} is not set" in capsys.readouterr().err
