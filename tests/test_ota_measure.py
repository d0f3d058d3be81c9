import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ota_measure as measure


def two_pole(frequency, gain, first_pole, second_pole):
    s = 1j * frequency
    return gain / ((1 + s / first_pole) * (1 + s / second_pole))


def exact_crossing(gain, first_pole, second_pole):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first_pole, second_pole)) > 1:
            low = middle
        else:
            high = middle
    return low


def write_complex(path, frequency, responses):
    names = ["frequency"] + [name for name in responses for _ in range(2)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, value in enumerate(frequency):
            row = [value]
            for response in responses.values():
                row += [response[index].real, response[index].imag]
            handle.write(" ".join(f"{item:.10e}" for item in row) + "\n")


def write_real(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(columns)) + "\n")
        for index, value in enumerate(time):
            row = [value] + [column[index] for column in columns.values()]
            handle.write(" ".join(f"{item:.10e}" for item in row) + "\n")


FREQUENCY = np.logspace(1, 10, 721)


def test_two_pole_figures():
    response = two_pole(FREQUENCY, 2000, 10e3, 60e6)
    figures = measure.loop_figures(FREQUENCY, response)
    crossing = exact_crossing(2000, 10e3, 60e6)
    margin = 180 - math.degrees(math.atan(crossing / 10e3)) - math.degrees(math.atan(crossing / 60e6))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2000), abs=0.01)
    assert figures["ugbw_mhz"] == pytest.approx(crossing / 1e6, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert 55 < figures["pm_deg"] < 75


def test_third_pole_lowers_margin():
    plain = measure.loop_figures(FREQUENCY, two_pole(FREQUENCY, 2000, 10e3, 60e6))
    extra = two_pole(FREQUENCY, 2000, 10e3, 60e6) / (1 + 1j * FREQUENCY / 40e6)
    slower = measure.loop_figures(FREQUENCY, extra)
    assert slower["pm_deg"] < plain["pm_deg"] - 20


def test_inverted_response_fails():
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(FREQUENCY, -two_pole(FREQUENCY, 2000, 10e3, 60e6))


def test_response_without_crossing_fails():
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(FREQUENCY, two_pole(FREQUENCY, 2000, 1e12, 1e13))


def test_worst_in_both_orders():
    low = {"gain_db": 61.0, "ugbw_mhz": 40.0, "pm_deg": 70.0}
    high = {"gain_db": 66.0, "ugbw_mhz": 30.0, "pm_deg": 65.0}
    expected = {"gain_db": 61.0, "ugbw_mhz": 30.0, "pm_deg": 65.0}
    assert measure.worst({"a": low, "b": high}) == expected
    assert measure.worst({"a": high, "b": low}) == expected


DRIVE = np.linspace(-0.6e-3, 0.6e-3, 3001)


def saturating(gain, limit, offset=0.0):
    """A transfer curve with small-signal gain `gain` that saturates at +-limit."""
    return limit * np.tanh(gain * (DRIVE - offset) / limit)


def saturating_gain_db(gain, limit, output):
    """Exact slope of saturating() where it passes output."""
    return 20 * math.log10(gain * (1 - (output / limit) ** 2))


def write_curves(path, curves):
    write_real(path, DRIVE, curves)


def test_swing_gain_known_answer():
    curve = saturating(2000, 0.4)
    for target in (0.215, -0.215):
        expected = saturating_gain_db(2000, 0.4, target)
        assert measure.swing_gain_db(DRIVE, curve, target) == pytest.approx(expected, abs=0.05)
    assert measure.swing_gain_db(DRIVE, curve, 0.0) == pytest.approx(20 * math.log10(2000), abs=0.05)


def test_swing_gain_follows_an_offset_and_the_scale():
    plain = measure.swing_gain_db(DRIVE, saturating(2000, 0.4), 0.215)
    shifted = measure.swing_gain_db(DRIVE, saturating(2000, 0.4, offset=-0.3e-3), 0.215)
    halved = measure.swing_gain_db(DRIVE, saturating(1000, 0.4), 0.215)
    assert shifted == pytest.approx(plain, abs=0.05)
    assert plain - halved == pytest.approx(20 * math.log10(2), abs=0.05)


def test_swing_gain_lopsided_curve():
    curve = np.where(DRIVE > 0, saturating(2000, 0.3), saturating(2000, 0.6))
    high = measure.swing_gain_db(DRIVE, curve, 0.215)
    low = measure.swing_gain_db(DRIVE, curve, -0.215)
    assert high == pytest.approx(saturating_gain_db(2000, 0.3, 0.215), abs=0.05)
    assert low == pytest.approx(saturating_gain_db(2000, 0.6, -0.215), abs=0.05)
    assert high < low - 3


def test_swing_gain_short_or_inverted_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.swing_gain_db(DRIVE, saturating(2000, 0.2), 0.215)
    with pytest.raises(measure.MeasureError):
        measure.swing_gain_db(DRIVE, -saturating(2000, 0.4), 0.215)
    with pytest.raises(measure.MeasureError):
        measure.swing_gain_db(DRIVE[::-1], saturating(2000, 0.4)[::-1], 0.215)


def test_swing_gain_coarse_sweep_fails():
    drive = np.linspace(-2e-3, 2e-3, 41)
    curve = 0.4 * np.tanh(2000 * drive / 0.4)
    with pytest.raises(measure.MeasureError):
        measure.swing_gain_db(drive, curve, 0.215)


def write_ac_bench(directory, responses, curves):
    write_complex(directory / "ota1_ac.dat", FREQUENCY, responses)
    write_curves(directory / "ota1_dc.dat", curves)


def test_ac_bench_takes_the_worst_case(tmp_path):
    responses = {
        "lo": two_pole(FREQUENCY, 1000, 20e3, 80e6),
        "mid": two_pole(FREQUENCY, 3000, 10e3, 80e6),
        "hi": two_pole(FREQUENCY, 2000, 10e3, 40e6),
    }
    curves = {case: saturating(3000, 0.6) for case in responses}
    write_ac_bench(tmp_path, responses, curves)
    figures = dict(measure.ac_bench(str(tmp_path)))
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["gain_db_mid"] == pytest.approx(20 * math.log10(3000), abs=0.01)
    assert figures["pm_deg"] == pytest.approx(figures["pm_deg_hi"])
    assert figures["ugbw_mhz"] == pytest.approx(min(figures[f"ugbw_mhz_{case}"] for case in responses))


def test_ac_bench_judges_the_swing(tmp_path):
    responses = {case: two_pole(FREQUENCY, 3000, 10e3, 80e6) for case in ("lo", "mid", "hi")}
    for weak in ("lo", "hi"):
        curves = {case: saturating(3000, 0.6) for case in responses}
        curves[weak] = saturating(3000, 0.25)
        write_ac_bench(tmp_path, responses, curves)
        figures = dict(measure.ac_bench(str(tmp_path)))
        expected = saturating_gain_db(3000, 0.25, 0.215)
        assert figures["gain_db"] == pytest.approx(expected, abs=0.05)
        assert figures[f"gain_db_{weak}_neg"] == pytest.approx(expected, abs=0.05)
        assert figures["gain_db_mid_pos"] > expected + 6


def test_ac_bench_missing_case_fails(tmp_path):
    write_complex(tmp_path / "ota1_ac.dat", FREQUENCY, {"lo": two_pole(FREQUENCY, 1000, 20e3, 80e6)})
    with pytest.raises(measure.MeasureError):
        measure.ac_bench(str(tmp_path))


def test_ac_bench_missing_curve_fails(tmp_path):
    responses = {case: two_pole(FREQUENCY, 3000, 10e3, 80e6) for case in ("lo", "mid", "hi")}
    write_complex(tmp_path / "ota1_ac.dat", FREQUENCY, responses)
    with pytest.raises(measure.MeasureError):
        measure.ac_bench(str(tmp_path))
    write_curves(tmp_path / "ota1_dc.dat", {"lo": saturating(3000, 0.6), "mid": saturating(3000, 0.6)})
    with pytest.raises(measure.MeasureError):
        measure.ac_bench(str(tmp_path))


def test_loop_bench_reads_the_returned_response(tmp_path):
    amplifier = two_pole(FREQUENCY, 2000, 10e3, 80e6)
    write_complex(tmp_path / "ota2_ac.dat", FREQUENCY, {"open": amplifier, "returned": 0.5 * amplifier})
    figures = dict(measure.loop_bench(str(tmp_path)))
    assert figures["loop_ugbw_mhz"] == pytest.approx(exact_crossing(1000, 10e3, 80e6) / 1e6, rel=0.005)
    assert figures["pm_deg"] > figures["pm_open_deg"]


def test_leaky_cut_keeps_the_margin(tmp_path):
    amplifier = two_pole(FREQUENCY, 2000, 10e3, 80e6)
    leak = 1j * FREQUENCY / (1j * FREQUENCY + 300.0)
    write_complex(tmp_path / "ota2_ac.dat", FREQUENCY, {"open": amplifier, "returned": 0.5 * amplifier * leak})
    figures = dict(measure.loop_bench(str(tmp_path)))
    clean = measure.loop_figures(FREQUENCY, 0.5 * amplifier)
    assert figures["pm_deg"] == pytest.approx(clean["pm_deg"], abs=0.1)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.ac_bench(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ota1_ac.dat"
    path.write_text("frequency lo lo\n1.0 2.0 x\n2.0 3.0 4.0\n3.0 4.0 5.0\n")
    with pytest.raises(measure.MeasureError):
        measure.complex_columns(str(path))
    path.write_text("frequency lo lo\n1.0 2.0\n2.0 3.0 4.0\n3.0 4.0 5.0\n")
    with pytest.raises(measure.MeasureError):
        measure.complex_columns(str(path))


def test_real_table_is_not_complex(tmp_path):
    path = tmp_path / "ota1_ac.dat"
    write_real(path, [1.0, 2.0, 3.0], {"lo": [1, 2, 3], "mid": [1, 2, 3]})
    with pytest.raises(measure.MeasureError):
        measure.complex_columns(str(path))


def test_cycle_mean_removes_ripple():
    time = np.linspace(0, 10e-6, 20001)
    values = 0.012 + 0.05 * np.sin(2 * np.pi * 2e6 * time)
    assert measure.cycle_mean(time, values, 9e-6, 500e-9) == pytest.approx(0.012, abs=1e-5)


def test_cycle_mean_needs_the_window():
    time = np.linspace(0, 8e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.cycle_mean(time, np.zeros(101), 9e-6, 500e-9)


def test_cm_bench_worst_in_both_orders(tmp_path):
    time = np.linspace(0, 9.2e-6, 4001)
    for first, second in ((0.004, -0.011), (-0.011, 0.004)):
        write_real(tmp_path / "cm_start.dat", time, {"cm1": np.full_like(time, first), "cm2": np.full_like(time, second)})
        figures = dict(measure.cm_bench(str(tmp_path)))
        assert figures["cm_error_mv"] == pytest.approx(11.0, abs=1e-6)


def test_cm_bench_short_run_fails(tmp_path):
    time = np.linspace(0, 5e-6, 101)
    write_real(tmp_path / "cm_start.dat", time, {"cm1": np.zeros(101), "cm2": np.zeros(101)})
    with pytest.raises(measure.MeasureError):
        measure.cm_bench(str(tmp_path))


def test_offset_sign_and_scale(tmp_path):
    time = np.linspace(0, 6e-6, 3001)
    write_real(tmp_path / "ota1_offset.dat", time, {"offset": np.full_like(time, -0.0021)})
    assert dict(measure.offset_bench(str(tmp_path)))["offset_mv"] == pytest.approx(-2.1, abs=1e-9)


def test_main_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 1
    assert measure.main(["nonsense"]) == 2
