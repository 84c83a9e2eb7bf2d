# ============================================================================
# test_cascade.py  the loop with resonator 2 and the cascade's figures
# ============================================================================

import dataclasses
import json
import pathlib

import numpy as np
import pytest

from model import cascade, figures, loop, parameters, spectrum
from model.cascade import CascadeError, Result
from scripts import model_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH_TT = CASES / "model_bench_tt.json"
REFERENCE = CASES / "cascade" / "second_order_bits.json"


@pytest.fixture(scope="module")
def bench_tt():
    return parameters.load(BENCH_TT)


@pytest.fixture(scope="module")
def planned(bench_tt):
    return cascade.planned(bench_tt)


@pytest.fixture(scope="module")
def ideal(planned):
    quiet = dict(gain_a=1.0, gain_b=1.0, cross=0.0, noise_v=0.0, offset_v=0.0, gain_curve=None, clip_v=None,
                 dither_fraction=0.0)
    return dataclasses.replace(planned, **quiet, resonator2=dataclasses.replace(planned.resonator2, **quiet))


def packed(bits):
    return np.packbits((np.asarray(bits) > 0).astype(np.uint8)).tobytes().hex()


# -- second-order mode --------------------------------------------------------------

def test_second_order_bits_unchanged():
    reference = json.loads(REFERENCE.read_text())
    assert len(reference["cases"]) == 3
    for case in reference["cases"]:
        params = parameters.load(CASES / case["params"])
        assert not params.fourth_order
        tones = [tuple(pair) for pair in case["tones"]["cases"]]
        x = figures.tone_inputs(params, tones, amplitude_fs=case["tones"]["amplitude_fs"])[:, :case["samples"]]
        options = {name: tuple(value) if name == "start_state" else np.array(value)
                   for name, value in case["options"].items()}
        run = loop.simulate(params, x, case["seeds"], **options)
        assert run.state2 is None
        assert [packed(row) for row in run.bits] == case["bits"], case["name"]
        assert [repr(float(row[-1])) for row in run.state] == case["last_state"], case["name"]
        assert [repr(float(np.max(np.abs(row)))) for row in run.state] == case["peak_state"], case["name"]


def test_simulate_is_run_in_the_first_signs(bench_tt):
    x = figures.tone_inputs(bench_tt, [(16601, 1)])[:, :3000]
    cells = loop.run(bench_tt, x, [[1]], start_state=(0.1, -0.2))
    old = loop.simulate(bench_tt, x, [[1]], start_state=(-0.1, 0.2))
    assert cells.v2 is None
    assert np.array_equal(old.bits, -cells.decisions)
    assert np.array_equal(old.state, -cells.v1)


# -- parameter file --------------------------------------------------------------------

def cascade_values(planned):
    return json.loads(json.dumps(dataclasses.asdict(planned)))


def test_planned_set(bench_tt, planned):
    second = planned.resonator2
    assert (planned.k, second.k) == (0.3, 0.5)
    assert second.dac_v == pytest.approx(0.18)
    # the input-referred noise of the blocks, 1.46 mV, at each resonator's k
    assert planned.noise_v / planned.k == pytest.approx(bench_tt.noise_v / bench_tt.k)
    assert planned.noise_v == pytest.approx(0.3 * 1.4603e-3, rel=1e-3)
    assert second.noise_v == pytest.approx(0.5 * 1.4603e-3, rel=1e-3)
    # comparator 2 keeps comparator 1's dither in volts
    dither_v = bench_tt.dither_fraction * bench_tt.peak_state_v
    assert second.dither_fraction * parameters.peak_state_v(0.5, 0.6) == pytest.approx(dither_v)
    assert planned.dither_fraction * planned.peak_state_v == pytest.approx(dither_v)
    assert (second.gain_a, second.gain_b, second.clip) == (bench_tt.gain_a, bench_tt.gain_b, bench_tt.clip)
    assert "copy of resonator 1" in planned.source and "k1 = 0.3, k2 = 0.5" in planned.source
    with pytest.raises(CascadeError):
        cascade.planned(planned)


def test_cascade_file_round_trip(tmp_path, planned):
    path = tmp_path / "parameters4.json"
    path.write_text(json.dumps(cascade_values(planned)))
    assert parameters.load(path) == planned


@pytest.mark.parametrize("change, message", [
    (lambda second: second.pop("dac_v"), r"missing key resonator2\.dac_v"),
    (lambda second: second.pop("noise_v"), r"missing key resonator2\.noise_v"),
    (lambda second: second.update(offset=0.001), r"unknown key resonator2\.offset"),
    (lambda second: second.update(dac_v=-0.18), r"resonator2\.dac_v = -0\.18 is outside"),
    (lambda second: second.update(k="0.5"), r"resonator2\.k: '0\.5' is not a number"),
    (lambda second: second.update(gain_b=float("nan")), r"resonator2\.gain_b: nan is not finite"),
    (lambda second: second.update(gain_curve=[[0.0, 1900.0], [0.7, 950.0], [0.36, 1700.0]]),
     r"resonator2\.gain_curve: the output levels must rise"),
    (lambda second: second.update(source=" "), r"resonator2\.source: must say"),
])
def test_garbled_resonator2_fails(tmp_path, planned, change, message):
    values = cascade_values(planned)
    change(values["resonator2"])
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(values))
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.load(path)


def test_resonator2_not_an_object_fails(tmp_path, planned):
    values = cascade_values(planned)
    values["resonator2"] = [0.5, 0.18]
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(values))
    with pytest.raises(parameters.ParameterError, match="resonator2: must be an object"):
        parameters.load(path)


# -- loop equations ------------------------------------------------------------------------

@pytest.mark.parametrize("gains", [(0.99, 0.98, 0.97, 0.96), (0.96, 0.97, 0.98, 0.99)])
def test_one_visit_of_each_resonator(planned, gains):
    # n = 0 on path A from V[-2] = (0.2, -0.1), V[-1] = (0.05, 0.15) and the reset decision d = +1
    gain1_a, gain1_b, gain2_a, gain2_b = gains
    params = dataclasses.replace(
        planned, gain_curve=None, noise_v=0.0, gain_a=gain1_a, gain_b=gain1_b, cross=0.01,
        resonator2=dataclasses.replace(planned.resonator2, gain_curve=None, noise_v=0.0, gain_a=gain2_a,
                                       gain_b=gain2_b, cross=-0.02, offset_v=0.0, dither_fraction=0.0))
    cells = loop.run(params, np.array([[0.25, 0.0]]), [[1]], start_state=(0.2, 0.05), start_state2=(-0.1, 0.15))
    v1 = -gain1_a * 0.2 + 0.01 * 0.05 + 0.3 * (0.0 + 0.6)
    v2 = -gain2_a * -0.1 - 0.02 * 0.15 + 0.5 * (v1 + 0.18)
    assert cells.v1[0, 0] == pytest.approx(v1, abs=1e-12)
    assert cells.v2[0, 0] == pytest.approx(v2, abs=1e-12)
    assert cells.decisions[0, 0] == 1.0
    # n = 1 on path B takes the input of n = 0 and its own states
    v1_b = -gain1_b * 0.05 + 0.01 * v1 + 0.3 * (0.25 + 0.6)
    v2_b = -gain2_b * 0.15 - 0.02 * v2 + 0.5 * (v1_b + 0.18)
    assert cells.v1[0, 1] == pytest.approx(v1_b, abs=1e-12)
    assert cells.v2[0, 1] == pytest.approx(v2_b, abs=1e-12)


@pytest.mark.parametrize("offset_v, decision", [(0.0, 1.0), (0.5, -1.0)])
def test_comparator_2_decides(planned, offset_v, decision):
    # resonator 2 reads k2 (V1 + k1 VFS) = 0.5 (0.18 + 0.18) = 0.18 V from reset
    params = dataclasses.replace(planned, noise_v=0.0, offset_v=-1.0, resonator2=dataclasses.replace(
        planned.resonator2, noise_v=0.0, offset_v=offset_v, dither_fraction=0.0))
    cells = loop.run(params, np.zeros((1, 1)), [[1]])
    assert cells.v2[0, 0] == pytest.approx(0.18)
    assert cells.decisions[0, 0] == decision


def test_ideal_cascade_obeys_its_noise_transfer(ideal):
    # with e = d - V2 / (k1 k2 VFS), d[n] = x[n-1]/VFS + e[n] + 2 e[n-2] + e[n-4]
    x = figures.tone_inputs(ideal, [(16601, 1)])[:, :8000]
    cells = loop.run(ideal, x, [[1]])
    d, v2, x = cells.decisions[0], cells.v2[0], x[0]
    error = d - v2 / (0.3 * 0.5 * 0.6)
    assert np.allclose(d[8:], x[7:-1] / 0.6 + error[8:] + 2 * error[6:-2] + error[4:-4], atol=1e-9)


def notch_slope(params, tone_bins=(16129, 16259, 16501, 16639)):
    """dB a decade of the bitstreams' mean noise between 0.1 and 1 MHz below 5 MHz."""
    x = figures.tone_inputs(params, [(tone_bin, 1) for tone_bin in tone_bins])
    bits = loop.run(params, x, [[tone_bin] for tone_bin in tone_bins]).decisions[:, figures.WARM_UP:]
    power = np.mean([spectrum.power_spectrum(row) for row in bits], axis=0)
    near, far = (16384 - round(offset * spectrum.POINTS / loop.FS) for offset in (1e5, 1e6))
    width = 48
    level = [10 * np.log10(np.mean(power[centre - width:centre + width])) for centre in (near, far)]
    return level[1] - level[0]


def test_noise_transfer_slope_near_the_notch(ideal):
    # |1 + z^-2| rises 19.9 dB from 0.1 to 1 MHz off the notch, its square
    # 39.7 dB. Each resonator keeps 0.1 mV of noise and the comparator 5% of
    # dither, so that neither loop settles into a pattern.
    quiet = dataclasses.replace(ideal, noise_v=1e-4, dither_fraction=0.05,
                                resonator2=dataclasses.replace(ideal.resonator2, noise_v=1e-4, dither_fraction=0.05))
    assert notch_slope(quiet) == pytest.approx(39.7, abs=4.0)
    second_order = dataclasses.replace(quiet, k=0.4, resonator2=None)
    assert notch_slope(second_order) == pytest.approx(19.9, abs=3.0)


@pytest.mark.parametrize("fault", ["dac1", "link"])
def test_inverted_dac_or_crossed_link_runs_away(planned, fault):
    second = planned.resonator2
    if fault == "dac1":
        broken = dataclasses.replace(planned, vfs=-planned.vfs)
    else:
        broken = dataclasses.replace(planned, resonator2=dataclasses.replace(second, k=-second.k, dac_v=-second.dac_v))
    cases = [(16385, 1), (16639, 2)]
    found = cascade.summary(cascade.run_cases(broken, cases), planned.swing_v, second.swing_v)
    assert found["unstable"] == 1 and found["railed_runs"] == 2
    assert found["swing_margin_mv"] == pytest.approx(0.0)
    normal = cascade.summary(cascade.run_cases(planned, cases), planned.swing_v, second.swing_v)
    assert normal["unstable"] == 0 and normal["railed_runs"] == 0
    assert normal["swing_margin_mv"] > 200.0
    assert normal["sndr_db"] > 55.0


def test_bench_fails_on_an_unstable_loop(monkeypatch, tmp_path, bench_tt, capsys):
    figures_of_broken = {name: 0.0 for name in ["sndr_db", "sndr_median_db", "dynamic_range_db",
                                                "dynamic_range_median_db", "peak_v1_mv", "peak_v2_mv",
                                                "swing_margin_mv", "overload_sndr_delta_db",
                                                "overload_peak_v1_mv", "overload_peak_v2_mv"]}
    figures_of_broken.update(sndr_worst_bin=16129, dynamic_range_worst_bin=16129, overload_recovery_samples=2000,
                             railed_runs=768, unstable=1)
    monkeypatch.setattr(cascade, "all_figures", lambda params: dict(figures_of_broken))
    with pytest.raises(model_bench.BenchError, match="768 runs railed"):
        model_bench.cascade_figures(bench_tt, SECOND, str(tmp_path))
    printed = capsys.readouterr().out
    assert "unstable = 1" in printed and "resonator 2 from its own path and noise runs" in printed
    assert parameters.load(tmp_path / "parameters4.json").fourth_order


# resonator 2's own block figures, unequal paths
SECOND = {"k": 0.502, "gain_a": 0.996, "gain_b": 0.992, "cross": 0.004, "gain_state_v": 0.151, "noise_v": 557e-6}


def test_measured_set(bench_tt):
    built = cascade.measured(bench_tt, SECOND, 1 / 3)
    second = built.resonator2
    # resonator 1 is kept as measured
    assert (built.k, built.noise_v, built.gain_a) == (bench_tt.k, bench_tt.noise_v, bench_tt.gain_a)
    assert (second.k, second.gain_a, second.gain_b, second.noise_v) == (0.502, 0.996, 0.992, 557e-6)
    assert second.dac_v == pytest.approx(bench_tt.vfs / 3)
    # shared OTA and comparator: same volts, dither rescaled to k2
    assert (second.swing_v, second.offset_v, second.gain_curve) == (bench_tt.swing_v, bench_tt.offset_v,
                                                                    bench_tt.gain_curve)
    dither_v = bench_tt.dither_fraction * bench_tt.peak_state_v
    assert second.dither_fraction * parameters.peak_state_v(0.502, bench_tt.vfs) == pytest.approx(dither_v)
    with pytest.raises(CascadeError):
        cascade.measured(built, SECOND, 1 / 3)
    with pytest.raises(CascadeError, match="noise_v"):
        cascade.measured(bench_tt, {name: value for name, value in SECOND.items() if name != "noise_v"}, 1 / 3)


def test_summary_in_either_order():
    results = [Result(16129, 1, -6.02, 61.0, 0.40, 0.45, 0.0), Result(16601, 2, -6.02, 59.5, 0.43, 0.38, 0.0),
               Result(16385, 3, -6.02, 63.0, 0.39, 0.41, 0.0)]
    for order in (1, -1):
        found = cascade.summary(results[::order], 0.55, 0.50)
        assert found["sndr_db"] == 59.5 and found["sndr_worst_bin"] == 16601
        assert found["sndr_median_db"] == 61.0
        assert found["peak_v1_mv"] == pytest.approx(430.0) and found["peak_v2_mv"] == pytest.approx(450.0)
        # resonator 2 has the smaller margin here, 50 mV against 120 mV
        assert found["swing_margin_mv"] == pytest.approx(50.0)
        assert found["unstable"] == 0
    with pytest.raises(CascadeError):
        cascade.summary([], 0.55, 0.5)


# -- dynamic range --------------------------------------------------------------------------

LEVELS = list(range(-84, -47, 4))


def test_zero_db_level_known_answer():
    sndr = [0.8 * (level + 66.5) for level in LEVELS]
    assert cascade.zero_db_level(LEVELS, sndr) == pytest.approx(-66.5, abs=1e-9)
    assert cascade.zero_db_level(LEVELS[::-1], sndr[::-1]) == pytest.approx(-66.5, abs=1e-9)
    assert cascade.zero_db_level(LEVELS, [level + 70.0 for level in LEVELS]) == pytest.approx(-70.0)
    # -1 dB at -72 dBFS and 3 dB at -68 dBFS cross a quarter of the way up
    assert cascade.zero_db_level([-76.0, -72.0, -68.0, -64.0], [-5.0, -1.0, 3.0, 8.0]) == pytest.approx(-71.0)


def test_zero_db_level_takes_the_highest_crossing():
    # a dip back under 0 dB at -64 dBFS moves the level up to that dip
    sndr = [level + 70.0 for level in LEVELS]
    sndr[LEVELS.index(-64)] = -1.0
    assert cascade.zero_db_level(LEVELS, sndr) == pytest.approx(-64.0 + 4.0 * 1.0 / (10.0 + 1.0))


@pytest.mark.parametrize("levels, sndr, message", [
    (LEVELS, [level + 90.0 for level in LEVELS], "above 0 dB already"),
    (LEVELS, [level + 40.0 for level in LEVELS], "still at most 0 dB"),
    (LEVELS, [level + 66.0 for level in LEVELS[:-1]], "one SNDR for each"),
    ([-70.0], [1.0], "at least two"),
    ([-70.0, -66.0, -70.0], [-2.0, 1.0, -2.0], "given twice"),
    ([-70.0, -66.0], [-2.0, float("nan")], "finite"),
])
def test_zero_db_level_garbled_fails(levels, sndr, message):
    with pytest.raises(CascadeError, match=message):
        cascade.zero_db_level(levels, sndr)


def range_results(offsets):
    return [Result(tone_bin, 1, float(level), level + offset, 0.4, 0.4, 0.0)
            for tone_bin, offset in offsets for level in LEVELS]


def test_range_in_either_order():
    offsets = [(16129, 66.0), (16385, 63.0), (16639, 70.0)]
    for order in (1, -1):
        found = cascade.range_of(range_results(offsets[::order]), LEVELS)
        assert found["dynamic_range_db"] == pytest.approx(63.0)
        assert found["dynamic_range_worst_bin"] == 16385
        assert found["dynamic_range_median_db"] == pytest.approx(66.0)
    missing = range_results(offsets)[1:]
    with pytest.raises(CascadeError, match="bin 16129: SNDR at 9 of 10 levels"):
        cascade.range_of(missing, LEVELS)
    with pytest.raises(CascadeError):
        cascade.range_of([], LEVELS)


def test_range_falls_6_db_with_twice_the_noise(planned):
    tones = (16385, 16601)
    plain = cascade.dynamic_range(planned, tone_bins=tones)["dynamic_range_db"]
    louder = cascade.dynamic_range(cascade.with_input_noise(planned, 2 * planned.noise_v / planned.k),
                                   tone_bins=tones)["dynamic_range_db"]
    assert 60.0 < plain < 72.0
    assert plain - louder == pytest.approx(6.0, abs=1.5)


# -- overload -------------------------------------------------------------------------------

def states_with_tail(tail, size=3000, start=1000):
    states = np.full(size, 0.3)
    states[:start + tail] = 0.6
    return states


@pytest.mark.parametrize("tail", [0, 137, 1999])
def test_recovery_known_answer(tail):
    quiet = np.full(3000, 0.3)
    v1 = states_with_tail(tail)
    assert cascade.recovery_samples(v1, quiet, 0.4, 0.4, 1000) == tail
    assert cascade.recovery_samples(quiet, v1, 0.4, 0.4, 1000) == tail
    # with twice the peak nothing is out of bounds
    assert cascade.recovery_samples(v1, quiet, 0.8, 0.8, 1000) == 0


def test_recovery_takes_the_later_state():
    early, late = states_with_tail(50), states_with_tail(300)
    late[1100] = 0.3
    assert cascade.recovery_samples(early, late, 0.4, 0.4, 1000) == 300
    assert cascade.recovery_samples(late, early, 0.4, 0.4, 1000) == 300
    # a single late excursion counts from its own sample
    spike = np.full(3000, 0.3)
    spike[1000 + 420] = -0.45
    assert cascade.recovery_samples(spike, np.full(3000, 0.3), 0.4, 0.4, 1000) == 421


@pytest.mark.parametrize("v1, v2, peak, start, message", [
    (np.full(2500, 0.3), np.full(2500, 0.3), 0.4, 1000, "end before sample 3000"),
    (np.full(3000, 0.3), np.full(2999, 0.3), 0.4, 1000, "equal length"),
    (np.full(3000, np.nan), np.full(3000, 0.3), 0.4, 1000, "finite"),
    (np.full(3000, 0.3), np.full(3000, 0.3), 0.0, 1000, "bounds must be positive"),
    (np.full(3000, 0.3), np.full(3000, 0.3), 0.4, -1, "end before"),
])
def test_recovery_garbled_fails(v1, v2, peak, start, message):
    with pytest.raises(CascadeError, match=message):
        cascade.recovery_samples(v1, v2, peak, peak, start)


def test_overload_input(bench_tt):
    x = cascade.overload_inputs(bench_tt, [(16639, 1)], after=3000)[0]
    assert x.size == 4000
    assert np.max(np.abs(x[:1000])) == pytest.approx(0.6, rel=1e-3)
    assert np.max(np.abs(x[1000:])) == pytest.approx(0.3, rel=1e-3)
    # the phase runs on across the step, as the row's tone
    row = figures.tone_inputs(bench_tt, [(16639, 1)], warm_up=0)[0]
    assert np.allclose(x[1000:1100], row[1000:1100])


def test_overload_recovers(planned):
    found = cascade.overload(planned, tone_bins=(16129, 16639))
    assert 0 <= found["overload_recovery_samples"] < cascade.RECOVERY_LIMIT
    assert abs(found["overload_sndr_delta_db"]) < 1.5
    assert found["overload_peak_v2_mv"] == pytest.approx(1e3 * planned.resonator2.clip)


def test_late_excursion_is_no_overload(monkeypatch):
    # At ff_hot the states return within 11 samples, but at bin 16365 one
    # sample 1,859 samples later passes the undisturbed peak by 1.5%.
    params = cascade.planned(parameters.load(CASES / "model_bench_ff_hot.json"))
    found = cascade.overload(params, tone_bins=(16365, 16387))
    assert found["overload_recovery_samples"] <= 20
    monkeypatch.setattr(cascade, "RECOVERY_MARGIN", 1.0)
    found = cascade.overload(params, tone_bins=(16365, 16387))
    assert found["overload_recovery_samples"] == 1860 and found["overload_worst_bin"] == 16365


def test_command_fails_on_a_garbled_file(tmp_path, planned, capsys):
    assert cascade.main([str(tmp_path / "absent.json")]) == 1
    assert "cannot read" in capsys.readouterr().err
    values = cascade_values(planned)
    del values["resonator2"]["k"]
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(values))
    assert cascade.main([str(path), "--noise-uv", "1000"]) == 1
    captured = capsys.readouterr()
    assert "missing key resonator2.k" in captured.err and captured.out == ""
