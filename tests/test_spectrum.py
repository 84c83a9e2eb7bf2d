# ============================================================================
# test_spectrum.py  known answers of the model's SNDR method
# ============================================================================

import numpy as np
import pytest

from model import spectrum
from model.spectrum import BAND_FIRST, BAND_LAST, POINTS, SpectrumError

N = np.arange(POINTS)


def sine(tone_bin, amplitude, phase=0.4):
    return amplitude * np.sin(2.0 * np.pi * tone_bin * N / POINTS + phase)


def dbfs(amplitude):
    return 20.0 * np.log10(amplitude)


# -- known answers -----------------------------------------------------------

def test_sine_in_gaussian_noise():
    # tone and image lobes both inside the band, so 513 - 7 bins carry noise
    amplitude, sigma = 0.5, 0.02
    noise = np.random.default_rng(7).normal(0.0, sigma, POINTS)
    reading = spectrum.measure(sine(16301, amplitude) + noise, 16301)
    noise_bins = BAND_LAST - BAND_FIRST + 1 - 7
    expected = 10.0 * np.log10(amplitude ** 2 * POINTS / (4.0 * noise_bins * sigma ** 2))
    assert reading.sndr_db == pytest.approx(expected, abs=0.5)
    assert reading.tone_dbfs == pytest.approx(dbfs(amplitude), abs=0.05)


@pytest.mark.parametrize("frequency_bin, tone_bin", [(16639, 16639), (16639.5, 16639), (16640, 16640)])
def test_tone_lobe_across_the_band_edge(frequency_bin, tone_bin):
    reading = spectrum.measure(sine(frequency_bin, 0.5), tone_bin)
    assert reading.tone_dbfs == pytest.approx(dbfs(0.5), abs=0.1)


def test_coherent_tone_fills_three_bins():
    # periodic Hann: nothing past the neighbours of the tone's bin
    power = spectrum.power_spectrum(sine(16301, 0.5))
    assert power[16300] == pytest.approx(power[16301] / 4, rel=1e-9)
    assert power[16302] == pytest.approx(power[16301] / 4, rel=1e-9)
    assert np.max(power[[16298, 16299, 16303, 16304]]) < 1e-20 * power[16301]


def test_in_band_sum_of_the_edge_tone_reads_low():
    # the reason for whole lobes: bin 16641 holds a sixth of the edge tone
    power = spectrum.power_spectrum(sine(BAND_LAST, 0.5))
    inside = np.sum(power[BAND_LAST - 3:BAND_LAST + 1])
    assert spectrum.amplitude_dbfs(inside) < dbfs(0.5) - 0.7


def test_image_read_at_its_own_bin():
    # image of 16639 at 16129, its lobe across the lower band edge, beside a
    # louder spur elsewhere in band
    image_level = 1e-3
    samples = sine(16639, 0.5) + sine(16129.4, image_level, 1.1) + sine(16420, 3e-3, 0.2)
    reading = spectrum.measure(samples, 16639)
    assert reading.image_bin == 16129
    assert reading.image_dbfs == pytest.approx(dbfs(image_level), abs=0.1)

    quiet = spectrum.measure(sine(16639, 0.5) + sine(16420, 3e-3), 16639)
    assert quiet.image_dbfs < -150


def test_image_and_harmonic_count_as_distortion():
    # with nothing else in band the SNDR is the tone over the image, which
    # lies partly outside the band
    samples = sine(16639, 0.5) + sine(16129.4, 1e-3, 1.1)
    assert spectrum.measure(samples, 16639).sndr_db == pytest.approx(dbfs(0.5 / 1e-3), abs=0.1)

    # third harmonic of 5.0201 MHz folds to bin 16421
    samples = sine(16449, 0.5) + sine(16421, 2e-3)
    assert spectrum.measure(samples, 16449).sndr_db == pytest.approx(dbfs(0.5 / 2e-3), abs=0.1)


def test_out_of_band_power_is_ignored():
    samples = sine(16385, 0.5) + sine(15000, 0.5) + sine(17800, 0.5)
    assert spectrum.measure(samples, 16385).sndr_db > 200


def test_twice_the_amplitude_is_six_db():
    rng = np.random.default_rng(3)
    noise = rng.normal(0.0, 0.01, POINTS)
    small = spectrum.measure(sine(16249, 0.25) + noise, 16249)
    large = spectrum.measure(sine(16249, 0.5) + noise, 16249)
    assert large.tone_dbfs - small.tone_dbfs == pytest.approx(6.02, abs=0.02)
    assert large.sndr_db - small.sndr_db == pytest.approx(6.02, abs=0.05)


def test_image_on_the_tone_is_not_read():
    reading = spectrum.measure(sine(16385, 0.5), 16385)
    assert np.isnan(reading.image_dbfs)
    assert reading.tone_dbfs == pytest.approx(dbfs(0.5), abs=0.01)


# -- garbled input -----------------------------------------------------------

@pytest.mark.parametrize("samples, tone_bin, message", [
    (np.full(POINTS, np.nan), 16639, "finite"),
    (np.r_[np.zeros(POINTS - 1), np.inf], 16639, "finite"),
    (np.zeros(POINTS - 1), 16639, "expected 65536"),
    (np.zeros(2 * POINTS), 16639, "expected 65536"),
    (np.zeros((2, POINTS)), 16639, "one row"),
    (np.zeros(POINTS), BAND_LAST + 1, "outside the band"),
    (np.zeros(POINTS), BAND_FIRST - 1, "outside the band"),
    (np.zeros(POINTS), 16639.0, "not an integer"),
    (["x"] * POINTS, 16639, "not numbers"),
])
def test_garbled_samples_raise(samples, tone_bin, message):
    with pytest.raises(SpectrumError, match=message):
        spectrum.measure(samples, tone_bin)


def test_samples_file(tmp_path, capsys):
    path = tmp_path / "bits.txt"
    bits = np.where(sine(16639, 0.5) + np.random.default_rng(1).normal(0, 0.5, POINTS) >= 0, 1, -1)
    path.write_text("\n".join(str(bit) for bit in bits) + "\n")
    assert spectrum.main([str(path), "--bin", "16639"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"sndr_db", "tone_dbfs", "image_dbfs"}
    assert float(printed["sndr_db"]) == pytest.approx(spectrum.measure(bits, 16639).sndr_db, abs=1e-3)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(SpectrumError, match="cannot read"):
        spectrum.read_samples(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1\n-1\nx1\n")
    with pytest.raises(SpectrumError, match="garbled.txt:3"):
        spectrum.read_samples(garbled)
    assert spectrum.main([str(tmp_path / "absent.txt"), "--bin", "16639"]) == 1
    short = tmp_path / "short.txt"
    short.write_text("1\n-1\n" * 100)
    assert spectrum.main([str(short), "--bin", "16639"]) == 1


# -- tone of a short record ----------------------------------------------------

SHORT = np.arange(256)


def short_sine(amplitude, tone_bin=65, phase=0.7):
    return amplitude * np.sin(2.0 * np.pi * tone_bin * SHORT / 256 + phase)


@pytest.mark.parametrize("amplitude, reference, expected", [
    (0.3, 0.3, 0.0),
    (0.15, 0.3, -6.0206),
    (0.6, 0.3, 6.0206),
    (-0.3, 0.3, 0.0),
])
def test_tone_error_known_answer(amplitude, reference, expected):
    assert spectrum.tone_error_db(short_sine(amplitude), reference, 65) == pytest.approx(expected, abs=1e-6)


def test_tone_error_reads_its_own_bin():
    samples = short_sine(0.3) + short_sine(0.1, 63)
    assert spectrum.tone_error_db(samples, 0.3, 65) == pytest.approx(0.0, abs=1e-6)
    assert spectrum.tone_error_db(samples, 0.3, 63) == pytest.approx(-9.5424, abs=1e-4)
    assert spectrum.tone_error_db(short_sine(0.3), 0.3, 64) < -200


def test_silent_bits_give_a_figure():
    assert spectrum.tone_error_db(np.ones(256), 0.5, 65) < -300


@pytest.mark.parametrize("bits, amplitude, tone_bin, message", [
    (np.r_[np.ones(255), np.nan], 0.5, 65, "finite"),
    (np.ones((2, 256)), 0.5, 65, "one row"),
    (["x"] * 256, 0.5, 65, "not numbers"),
    (np.ones(256), 0.5, 128, "not between"),
    (np.ones(256), 0.5, 0, "not between"),
    (np.ones(256), 0.5, 65.0, "not an integer"),
    (np.ones(256), 0.0, 65, "not a positive"),
    (np.ones(256), float("nan"), 65, "not a positive"),
    (np.ones(256), "0.5", 65, "not a positive"),
    (np.ones(0), 0.5, 65, "not between"),
])
def test_tone_error_garbled_input_raises(bits, amplitude, tone_bin, message):
    with pytest.raises(SpectrumError, match=message):
        spectrum.tone_error_db(bits, amplitude, tone_bin)
