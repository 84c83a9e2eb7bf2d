# ============================================================================
# test_model.py  known answers of the modulator model and its figures
# ============================================================================

import dataclasses
import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from model import figures, loop, parameters, spectrum, sweeps
from model.figures import Result
from scripts import modulator_post

ROOT = pathlib.Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests" / "cases" / "model_typical.json"
WARM_UP = figures.WARM_UP


@pytest.fixture(scope="module")
def typical():
    return parameters.load(TYPICAL)


@pytest.fixture(scope="module")
def ideal(typical):
    return dataclasses.replace(typical, gain_a=1.0, gain_b=1.0, cross=0.0, noise_v=0.0, offset_v=0.0,
                               gain_curve=None, clip_v=None)


def still(params, **changes):
    """No input path and no noise, so one visit can be worked by hand."""
    return dataclasses.replace(params, **{"k": 0.0, "noise_v": 0.0, **changes})


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# -- parameter file ----------------------------------------------------------

def test_typical_file(typical):
    assert typical.clip == 0.6
    levels, scale = loop.leak_scale(typical)
    assert np.interp(0.36, levels, scale) == pytest.approx(1.0)
    assert np.interp(0.546, levels, scale) == pytest.approx(900.0 / 625.0)
    assert np.interp(0.0, levels, scale) == pytest.approx(900.0 / 1250.0)


def test_clip_defaults(typical):
    assert dataclasses.replace(typical, clip_v=None).clip == 0.6
    assert dataclasses.replace(typical, clip_v=None, gain_curve=None).clip == np.inf


def write_params(path, **changes):
    values = json.loads(TYPICAL.read_text())
    for name, value in changes.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    path.write_text(json.dumps(values))
    return path


@pytest.mark.parametrize("changes, message", [
    ({"k": None}, "missing key k"),
    ({"gain_b": None, "swing_v": None}, "missing key gain_b, swing_v"),
    ({"source": None}, "missing key source"),
    ({"noise_v": float("nan")}, "noise_v: nan is not finite"),
    ({"gain_a": float("inf")}, "gain_a: inf is not finite"),
    ({"offset_v": "3 mV"}, "offset_v: '3 mV' is not a number"),
    ({"cross": True}, "cross: True is not a number"),
    ({"vfs": -0.6}, "vfs = -0.6 is outside"),
    ({"offset": 0.003}, "unknown key offset"),
    ({"source": ""}, "source: must say"),
    ({"gain_curve": [[0.0, 1250.0], [0.36, 900.0], [0.3, 950.0]]}, "levels must rise"),
    ({"gain_curve": [[0.0, 1250.0], [0.3, -5.0]]}, "A = -5.0 is outside"),
    ({"gain_curve": [[0.0, 1250.0], [0.3, 950.0]]}, "gain_state_v = 0.36 lies outside"),
    ({"gain_curve": [[0.0, 1250.0, 3.0], [0.6, 500.0]]}, r"gain_curve\[0\]"),
    ({"dither_fraction": 2.0}, "dither_fraction = 2.0 is outside"),
])
def test_garbled_parameters_fail(tmp_path, changes, message):
    path = write_params(tmp_path / "params.json", **changes)
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.load(path)


def test_garbled_files_fail(tmp_path):
    text = TYPICAL.read_text()
    cases = {
        "absent.json": None,
        "truncated.json": text[:len(text) // 2],
        "list.json": "[0.4, 0.6]",
        "repeated.json": text.replace('"k": 0.4,', '"k": 0.4, "k": 0.5,'),
    }
    messages = {"absent.json": "cannot read", "truncated.json": "not JSON", "list.json": "one JSON object",
                "repeated.json": "key k given twice"}
    for name, content in cases.items():
        if content is not None:
            (tmp_path / name).write_text(content)
        with pytest.raises(parameters.ParameterError, match=messages[name]):
            parameters.load(tmp_path / name)


def test_command_fails_on_a_garbled_file(tmp_path):
    path = write_params(tmp_path / "params.json", noise_v=None)
    done = subprocess.run([sys.executable, "-m", "model", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing key noise_v" in done.stderr
    assert done.stdout == ""
    assert sweeps.main([str(tmp_path / "absent.json"), str(tmp_path / "out")]) == 1


# -- loop equations ----------------------------------------------------------

def test_ideal_loop_obeys_its_noise_transfer(ideal):
    # with e = d - s/(k VFS), d[n] = -x[n-1]/VFS + e[n] + e[n-2]
    x = figures.tone_inputs(ideal, [(16385, 1)])
    run = loop.simulate(ideal, x, [[1]])
    bits, state, x = run.bits[0], run.state[0], x[0]
    error = bits - state / (ideal.k * ideal.vfs)
    assert np.allclose(bits[2:], -x[1:-1] / ideal.vfs + error[2:] + error[:-2], atol=1e-9)

    # notch at 5 MHz: in-band noise far below the noise near 2.5 MHz
    power = spectrum.power_spectrum(bits[WARM_UP:])
    band = np.setdiff1d(np.arange(spectrum.BAND_FIRST, spectrum.BAND_LAST + 1), spectrum.lobe(16385))
    outside = np.arange(8192 - 256, 8192 + 256)
    assert 10 * np.log10(np.mean(power[band]) / np.mean(power[outside])) < -25.0

    # the input comes out inverted, one sample later
    assert np.dot(bits[1:], x[:-1]) < -0.2 * np.dot(x, x) / ideal.vfs
    assert spectrum.measure(bits[WARM_UP:], 16385).tone_dbfs == pytest.approx(-6.02, abs=0.3)


def test_swapped_feedback_runs_to_the_clip(typical):
    x = figures.tone_inputs(typical, [(16639, 1)])[:, :2000]
    swapped = loop.simulate(dataclasses.replace(typical, vfs=-typical.vfs), x, [[1]])
    assert np.max(np.abs(swapped.state[0, 1000:])) == pytest.approx(typical.clip)
    assert np.min(np.abs(swapped.state[0, 1000:])) > 0.5
    normal = loop.simulate(typical, x, [[1]])
    assert np.max(np.abs(normal.state)) < 0.4


@pytest.mark.parametrize("gain_a, gain_b", [(0.9877, 0.9820), (0.9820, 0.9877)])
def test_one_visit_of_each_path(typical, gain_a, gain_b):
    # path A at n = 0 from s[-2] = 0.36 V, path B at n = 1 from s[-1] = 0.546 V,
    # where the OTA gain is 625 against 900, each with its own path gain
    params = still(typical, gain_a=gain_a, gain_b=gain_b, offset_v=0.0)
    state = loop.simulate(params, np.zeros((1, 2)), [[1]], start_state=(0.36, 0.546)).state[0]
    assert state[0] == pytest.approx(-gain_a * 0.36 + typical.cross * 0.546, abs=1e-12)
    kept_b = 1.0 - (1.0 - gain_b) * 900.0 / 625.0
    assert state[1] == pytest.approx(-kept_b * 0.546 + typical.cross * state[0], abs=1e-12)

    constant = dataclasses.replace(params, gain_curve=None)
    state = loop.simulate(constant, np.zeros((1, 2)), [[1]], start_state=(0.36, 0.546)).state[0]
    assert state[1] == pytest.approx(-gain_b * 0.546 + typical.cross * state[0], abs=1e-12)


def test_input_and_feedback_charge(typical):
    # from reset (d = -1): s[0] = -k (0 - VFS (-1)), s[1] = -k (x[0] + VFS) + c s[0]
    params = dataclasses.replace(typical, noise_v=0.0)
    state = loop.simulate(params, np.array([[0.1, 0.0]]), [[1]]).state[0]
    assert state[0] == pytest.approx(-0.4 * 0.6, abs=1e-12)
    assert state[1] == pytest.approx(-0.4 * (0.1 + 0.6) + 0.005 * state[0], abs=1e-12)


@pytest.mark.parametrize("offset_v, decision", [(0.0, 1.0), (-0.003, -1.0), (0.003, 1.0)])
def test_offset_at_the_comparator(typical, offset_v, decision):
    params = still(typical, gain_curve=None, offset_v=offset_v)
    run = loop.simulate(params, np.zeros((1, 1)), [[1]], start_state=(-0.002, 0.0))
    assert run.state[0, 0] == pytest.approx(0.002 * typical.gain_a)
    assert run.bits[0, 0] == decision


def test_state_noise_rms(typical):
    params = still(typical, gain_a=1e-12, gain_b=1e-12, cross=0.0, gain_curve=None, noise_v=3e-4)
    state = loop.simulate(params, np.zeros((2, 20000)), [[1], [2]]).state
    assert np.std(state, axis=1) == pytest.approx([3e-4, 3e-4], rel=0.03)
    assert not np.allclose(state[0], state[1])


# -- dither ------------------------------------------------------------------

def shift_register(word, count):
    """Bit by bit: each new bit is the xor of the bits 28 and 31 places back."""
    history = [(word >> place) & 1 for place in range(31)]
    for _ in range(count):
        history.append(history[-28] ^ history[-31])
    return history[31:]


def test_lfsr_sequence():
    words = [1, 0x5A5A5A5]
    signs = loop.lfsr_signs(words, 4000)
    for row, word in zip(signs, words):
        assert list((row > 0).astype(int)) == shift_register(word, 4000)
    assert abs(np.mean(signs[1])) < 0.05
    with pytest.raises(ValueError):
        loop.lfsr_signs([0], 10)


@pytest.mark.parametrize("fraction, follows", [(0.05, True), (0.04, False)])
def test_dither_level(typical, fraction, follows):
    # From reset s[0] = -k VFS = -0.24 V, and the offset leaves 17 mV over it.
    # Dither of 5% of the 0.36 V peak state (18 mV) flips about half of the
    # first decisions, 4% (14.4 mV) none.
    params = dataclasses.replace(typical, gain_curve=None, noise_v=0.0, offset_v=0.257, dither_fraction=fraction)
    run = loop.simulate(params, np.zeros((200, 1)), [[seed] for seed in range(200)])
    assert np.allclose(run.state[:, 0], -0.24)
    low = np.mean(run.bits[:, 0] < 0)
    assert (0.3 < low < 0.7) if follows else low == 0.0


def test_no_dither_is_no_change(typical):
    x = figures.tone_inputs(typical, [(16639, 1)])[:, :3000]
    plain = loop.simulate(typical, x, [[1]]).bits
    assert np.array_equal(plain, loop.simulate(typical, x, [[1]], dither_fraction=0.0).bits)
    assert not np.array_equal(plain, loop.simulate(typical, x, [[1]], dither_fraction=0.05).bits)


# -- figures -----------------------------------------------------------------

def test_path_image_grows_with_mismatch(typical):
    # 0.4% and 0.8% apart, also with the paths swapped, and matched
    mean = 0.9874
    spreads = [0.004, 0.008, -0.008, 0.0]
    cases = [(16289, seed) for _ in spreads for seed in (1, 2)]
    spread = np.repeat(spreads, 2)
    results = figures.run_cases(typical, cases, gain_a=mean + spread / 2, gain_b=mean - spread / 2)
    images = np.array([result.image_dbfs for result in results]).reshape(4, 2)
    level = 10 * np.log10(np.mean(10 ** (images / 10), axis=1))
    assert level[1] - level[0] == pytest.approx(6.02, abs=1.0)
    assert level[2] == pytest.approx(level[1], abs=1.5)
    assert level[1] > level[3] + 15.0


def test_worst_in_either_order():
    tones = [Result(16129, 1, 47.0, -6.1, -70.0, 0.350), Result(16639, 2, 45.5, -6.1, -60.0, 0.370),
             Result(16385, 1, 48.0, -6.0, np.nan, 0.380)]
    centre = [Result(16384, 1, 52.0, -6.0, np.nan, 0.360), Result(16384, 2, 50.5, -6.0, np.nan, 0.390)]
    for order in (1, -1):
        found = figures.worst(tones[::order], centre[::order], 0.5458)
        assert found["sndr_db"] == 45.5
        assert found["sndr_worst_bin"] == 16639
        assert found["sndr_median_db"] == 47.0
        assert found["sndr_5mhz_db"] == 50.5
        assert found["image_dbfs"] == -60.0
        assert found["image_worst_bin"] == 16639
        assert found["peak_state_mv"] == pytest.approx(390.0)
        assert found["swing_margin_mv"] == pytest.approx(155.8)
    with pytest.raises(ValueError):
        figures.worst(tones[2:], centre, 0.5)


def test_row_runs():
    # every odd bin from 4.921875 to 5.078125 MHz, three seeds each
    cases = figures.row_cases()
    assert len(cases) == 768 and len(set(cases)) == 768
    assert sorted({tone_bin for tone_bin, _ in cases}) == list(range(16129, 16640, 2))
    assert {seed for _, seed in cases} == {1, 2, 3}
    assert figures.CENTRE_BIN not in {tone_bin for tone_bin, _ in cases}
    single = figures.row_cases(figures.MISMATCH_SEEDS)
    assert len(single) == 256 and len({tone_bin for tone_bin, _ in single}) == 256
    assert sweeps.FREQUENCY_BINS == figures.TONE_BINS


def band_results(least_bin, least_db, loud_bin, loud_dbfs):
    """One run a tone of the band, 48 dB and -70 dBFS but for the two given tones."""
    results = []
    for tone_bin in figures.TONE_BINS:
        sndr = least_db if tone_bin == least_bin else 48.0 + (tone_bin % 7) / 10
        image = loud_dbfs if tone_bin == loud_bin else -70.0 - (tone_bin % 5)
        if abs(tone_bin - figures.CENTRE_BIN) <= 3:
            image = np.nan
        results.append(Result(tone_bin, 1, sndr, -6.0, image, 0.37))
    return results


@pytest.mark.parametrize("least_bin, loud_bin", [(16135, 16633), (16633, 16135), (16639, 16129)])
def test_least_and_loudest_over_the_band(least_bin, loud_bin):
    centre = [Result(16384, 1, 51.0, -6.0, np.nan, 0.36), Result(16384, 2, 39.0, -6.0, np.nan, 0.36)]
    tones = band_results(least_bin, 45.07, loud_bin, -52.81)
    for order in (1, -1):
        found = figures.worst(tones[::order], centre[::order], 0.5458)
        assert found["sndr_db"] == 45.07 and found["sndr_worst_bin"] == least_bin
        assert found["image_dbfs"] == -52.81 and found["image_worst_bin"] == loud_bin
        assert found["sndr_5mhz_db"] == 39.0
        assert found["image_median_dbfs"] == pytest.approx(-72.0)


def test_loud_image_of_a_centre_run_is_not_the_row_image():
    tones = band_results(16135, 45.07, 16633, -52.81)
    centre = [Result(16384, 1, 51.0, -6.0, -40.0, 0.36)]
    assert figures.worst(tones, centre, 0.5458)["image_dbfs"] == -52.81


def test_run_without_a_figure_fails():
    tones = band_results(16135, 45.07, 16633, -52.81)
    centre = [Result(16384, 1, 51.0, -6.0, np.nan, 0.36)]
    broken = tones[:10] + [dataclasses.replace(tones[10], sndr_db=np.nan)] + tones[11:]
    with pytest.raises(ValueError, match="no finite SNDR"):
        figures.worst(broken, centre, 0.5458)
    with pytest.raises(ValueError, match="no finite SNDR"):
        figures.worst(tones, [dataclasses.replace(centre[0], sndr_db=np.nan)], 0.5458)


def test_ideal_loop_over_the_band(ideal):
    # The ideal equations are tonal: least 43.23 dB at 4.924 MHz, 18 tones under 46 dB.
    plain = dataclasses.replace(ideal, dither_fraction=0.0)
    results = figures.run_cases(plain, figures.row_cases())
    least = min(results, key=lambda result: result.sndr_db)
    assert least.sndr_db == pytest.approx(43.23, abs=0.01)
    assert least.tone_bin == 16135
    by_tone = {}
    for result in results:
        by_tone[result.tone_bin] = min(by_tone.get(result.tone_bin, np.inf), result.sndr_db)
    assert sum(value < 46.0 for value in by_tone.values()) == 18


def test_batches_give_the_runs_of_one_pass(typical, monkeypatch):
    cases = [(16135, 1), (16301, 2), (16385, 1), (16639, 3), (16129, 2)]
    fractions = [0.0, 0.05, 0.1, 0.0, 0.02]
    together = figures.run_cases(typical, cases, dither_fraction=fractions)
    monkeypatch.setattr(figures, "BATCH", 2)
    assert figures.run_cases(typical, cases, dither_fraction=fractions) == together
    assert together[3] == figures.run_cases(typical, [cases[3]], dither_fraction=fractions[3])[0]


def test_command_on_the_typical_file():
    done = subprocess.run([sys.executable, "-m", "model", str(TYPICAL)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert list(found) == ["sndr_db", "sndr_median_db", "sndr_worst_bin", "sndr_5mhz_db", "image_dbfs",
                           "image_worst_bin", "image_median_dbfs", "peak_state_mv", "swing_margin_mv"]
    assert all(np.isfinite(value) for value in found.values())
    assert 40.0 < found["sndr_db"] < found["sndr_median_db"] < 60.0
    assert int(found["sndr_worst_bin"]) in figures.TONE_BINS
    assert 330.0 < found["peak_state_mv"] < 450.0
    assert found["swing_margin_mv"] == pytest.approx(545.8 - found["peak_state_mv"], abs=0.01)
    assert found["image_dbfs"] >= found["image_median_dbfs"]


def test_dither_study_at_zero_matches_the_row_runs(typical):
    study = figures.dither_study(typical, (0.0, 0.05), seeds=(1,))
    plain = figures.run_cases(typical, figures.row_cases((1,)))
    assert study[0]["sndr_db"] == pytest.approx(min(result.sndr_db for result in plain), abs=1e-9)
    assert study[1]["sndr_db"] != study[0]["sndr_db"]
    assert study[1]["peak_state_mv"] > study[0]["peak_state_mv"]


# -- agreement case ----------------------------------------------------------

def test_agreement_reads_like_the_bench(typical):
    settle = 14
    n = np.arange(settle + 256)
    x = 0.3 * np.sin(2 * np.pi * 65 * n / 256 + 0.7)
    bits = loop.simulate(typical, x[None, :], [[1, 65, 0]]).bits[0, settle:]
    expected = 20 * np.log10(2 * np.abs(np.fft.fft(bits)[65]) / 256 / 0.5)
    found = figures.agreement_tone_error_db(typical, settle, phase=0.7)
    assert found == pytest.approx(expected, abs=1e-9)
    assert abs(found) < 1.0

    # the bench's function itself, on the same bits as a wave
    waves = {"time": np.arange(256.0), "dout": (bits + 1) / 2 * 1.2}
    assert modulator_post.tone_error_db(waves, -1.0, np.arange(256.0), 0.6, 0.5, 65, 256) == pytest.approx(expected)



def test_agreement_command(typical, capsys):
    assert figures.main([str(TYPICAL), "--agreement", "14", "--phase", "0.7"]) == 0
    found = printed(capsys.readouterr().out)
    assert list(found) == ["tone_error_db"]
    assert found["tone_error_db"] == pytest.approx(figures.agreement_tone_error_db(typical, 14, phase=0.7), abs=1e-4)
    with pytest.raises(SystemExit):
        figures.main([str(TYPICAL), "--agreement", "-1"])
