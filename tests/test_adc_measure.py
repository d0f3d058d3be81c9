import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import adc_measure  # noqa: E402

LENGTH = 2048
BIN = 13


def sine(amplitude, tone_bin=BIN, length=LENGTH, phase=0.3):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(length) / length + phase)


def test_snr_of_a_known_sine_and_noise():
    noise = np.random.default_rng(11).normal(0.0, 3.0, LENGTH)
    words = sine(20000.0) + noise
    expected = 10 * math.log10(20000.0 ** 2 / 2 / np.var(noise))
    assert adc_measure.snr_db(words, BIN) == pytest.approx(expected, abs=0.2)


def test_snr_falls_6_db_with_twice_the_noise():
    noise = np.random.default_rng(12).normal(0.0, 3.0, LENGTH)
    once = adc_measure.snr_db(sine(20000.0) + noise, BIN)
    twice = adc_measure.snr_db(sine(20000.0) + 2 * noise, BIN)
    assert once - twice == pytest.approx(6.02, abs=0.05)


def test_harmonics_are_not_noise_but_other_tones_are():
    noise = np.random.default_rng(13).normal(0.0, 3.0, LENGTH)
    plain = adc_measure.snr_db(sine(20000.0) + noise, BIN)
    harmonic = adc_measure.snr_db(sine(20000.0) + sine(30.0, 3 * BIN) + noise, BIN)
    spur = adc_measure.snr_db(sine(20000.0) + sine(30.0, 3 * BIN + 5) + noise, BIN)
    assert harmonic == pytest.approx(plain, abs=0.01)
    assert spur < plain - 10


def test_folded_harmonic_bins():
    assert adc_measure.harmonic_bins(13, 2048, last=3) == {26, 39}
    assert adc_measure.harmonic_bins(700, 2048, last=3) == {648, 52}


@pytest.mark.parametrize("words, tone_bin", [
    (sine(1000.0)[:8], 1),
    (sine(1000.0), 0),
    (sine(1000.0), LENGTH // 2),
    (np.full(LENGTH, 5.0), BIN),
    (np.where(np.arange(LENGTH) == 4, np.nan, sine(1000.0)), BIN),
    (sine(1000.0, tone_bin=20) + np.random.default_rng(1).normal(0, 1, LENGTH), BIN),
])
def test_snr_garbled_input_fails(words, tone_bin):
    with pytest.raises(adc_measure.MeasureError):
        adc_measure.snr_db(words, tone_bin)


def test_inl_of_one_deviating_point_both_signs():
    inputs = np.linspace(-30000, 30000, 1001)
    words = 1.002 * inputs + 7.0
    words[300] += 24.0
    assert adc_measure.inl_lsb13(inputs, words) == pytest.approx(3.0, abs=0.02)
    words[300] -= 48.0
    assert adc_measure.inl_lsb13(inputs, words) == pytest.approx(-3.0, abs=0.02)


def test_inl_picks_the_larger_deviation_in_either_order():
    inputs = np.linspace(-30000, 30000, 1001)
    first = inputs.copy()
    first[100] += 16.0
    first[800] -= 40.0
    second = inputs.copy()
    second[100] -= 40.0
    second[800] += 16.0
    assert adc_measure.inl_lsb13(inputs, first) == pytest.approx(-5.0, abs=0.02)
    assert adc_measure.inl_lsb13(inputs, second) == pytest.approx(-5.0, abs=0.02)


def test_inl_of_a_bow():
    inputs = np.linspace(-1.0, 1.0, 2001)
    words = 30000 * inputs + 80.0 * inputs ** 2
    # the best line leaves x^2 - 1/3: -1/3 at the middle and 2/3 at the ends
    assert adc_measure.inl_lsb13(inputs, words) == pytest.approx(80.0 * 2 / 3 / 8, rel=0.01)


def test_groups_average_the_noise_away():
    inputs = np.linspace(-30000, 30000, 4096)
    noise = np.random.default_rng(14).normal(0.0, 2.0, inputs.size)
    single = abs(adc_measure.inl_lsb13(inputs, inputs + noise))
    grouped = abs(adc_measure.inl_lsb13(inputs, inputs + noise, group=4))
    assert grouped < single * 0.7


def test_group_means():
    assert list(adc_measure.group_means([1, 3, 5, 7, 9], 2)) == [2.0, 6.0]
    with pytest.raises(adc_measure.MeasureError):
        adc_measure.group_means([1, 2], 0)


def test_offset_at_zero():
    inputs = np.linspace(-100.0, 100.0, 11)
    assert adc_measure.offset_at_zero(inputs, 2 * inputs - 3.5) == pytest.approx(-3.5)
    assert adc_measure.offset_at_zero(inputs, 2 * inputs + 3.5) == pytest.approx(3.5)


@pytest.mark.parametrize("inputs, words", [
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0], [1.0, 2.0]),
    ([1.0, float("nan"), 3.0], [1.0, 2.0, 3.0]),
])
def test_line_garbled_input_fails(inputs, words):
    with pytest.raises(adc_measure.MeasureError):
        adc_measure.inl_lsb13(inputs, words)


def test_worst_keeps_sign_in_both_orders():
    assert adc_measure.worst([1.5, -3.25]) == -3.25
    assert adc_measure.worst([-3.25, 1.5]) == -3.25
    assert adc_measure.worst([2.0, -0.5]) == 2.0
    with pytest.raises(adc_measure.MeasureError):
        adc_measure.worst([])
