# ============================================================================
# test_mode_plots.py  curves of the fourth-order mode's datasheet plots
# ============================================================================

import dataclasses
import json
import os

import numpy as np
import pytest

from model import cascade, parameters
from scripts import mode_plots

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture(scope="module")
def fourth_order():
    second = parameters.load(os.path.join(CASES, "model_bench_tt.json"))
    return cascade.planned(second)


def test_tone_of_the_spectrum_at_minus_6_dbfs(fourth_order):
    levels, sndr = mode_plots.spectrum_curve(fourth_order)
    assert levels[mode_plots.TONE_BIN] == pytest.approx(-6.0, abs=0.5)
    assert np.argmax(levels) == mode_plots.TONE_BIN
    assert sndr > 50.0


def test_second_order_set_is_refused(tmp_path):
    path = tmp_path / "second.json"
    second = parameters.load(os.path.join(CASES, "model_bench_tt.json"))
    path.write_text(json.dumps(dataclasses.asdict(second)))
    with pytest.raises(mode_plots.PlotError):
        mode_plots.load(str(path))


def test_missing_and_garbled_files_fail(tmp_path):
    assert mode_plots.main([str(tmp_path / "none.json"), str(tmp_path)]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ resonator2")
    assert mode_plots.main([str(garbled), str(tmp_path)]) == 1
