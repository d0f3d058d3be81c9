import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import fine_weight  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_params_ideal.txt"
NOMINAL = CASES / "model_params_nominal.txt"
STEP_MV = 62.5
FINE_FULL_MV = 125.0


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, model.build(folder)


def dc(bench, params, vin_mv, common_v=0.5, noise=False, seed=1, frames=1):
    folder, vvp = bench
    rows, report = model.simulate(folder, vvp, params, "dc", frames, noise, seed,
                                  {"input": "dc", "start_mv": f"{vin_mv}"}, common_v)
    return rows, report


def with_line(tmp_path, change):
    """The ideal parameter file with one line changed by change(lines)."""
    lines = IDEAL.read_text().splitlines()
    change(lines)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("vin_mv, k", [(21.3, 0), (-387.1, -6), (446.6, 7), (32.25, 1), (-30.0, 0),
                                       (-33.0, -1), (499.0, 8), (-499.0, -8)])
def test_ideal_blocks_give_the_ideal_loop(bench, vin_mv, k):
    rows, _ = dc(bench, IDEAL, vin_mv)
    expected = fine_weight.coi(fine_weight.ideal_loop([(vin_mv - k * STEP_MV) / FINE_FULL_MV]))[0]
    assert (rows[0]["k"], rows[0]["fine"]) == (k, expected)
    assert abs(rows[0]["code"] - vin_mv * 65.536) < 16


def test_input_common_mode_does_not_move_ideal_blocks(bench):
    low, _ = dc(bench, IDEAL, 32.25, common_v=0.45)
    high, _ = dc(bench, IDEAL, 32.25, common_v=0.55)
    assert low[0]["code"] == high[0]["code"]


def replace(old, new):
    return lambda lines: lines.__setitem__(lines.index(old), new)


def test_c11_mismatch_between_sides_passes_common_mode(bench, tmp_path):
    # 8 fF more on the p side carries 8 fF x 0.5 V against 804 fF a side, a 4.98 mV input
    rows, _ = dc(bench, with_line(tmp_path, replace("c11p_15 = 50e-15", "c11p_15 = 58e-15")), 0.0)
    assert rows[0]["code"] * 1000 / 65536 == pytest.approx(8e-15 * 500 / 804e-15, rel=0.02)


def test_finite_gain_lowers_the_fine_result(bench, tmp_path):
    # ota1 leaks (Cs / Ci1) / gain of x1 a cycle, which takes about 1.2% off the fine result at 40 dB
    low_gain = with_line(tmp_path, replace("ota1_gain = 1e9", "ota1_gain = 100"))
    ideal, _ = dc(bench, IDEAL, 21.3)
    leaky, _ = dc(bench, low_gain, 21.3)
    assert 0.008 < (ideal[0]["fine"] - leaky[0]["fine"]) / ideal[0]["fine"] < 0.016


def test_sar_offset_sign(bench, tmp_path):
    # cmp is high when vx + offset is below vr, so a positive offset raises every threshold
    base, _ = dc(bench, IDEAL, 36.0)
    raised = with_line(tmp_path, replace("sar_cmp_offset = 0", "sar_cmp_offset = 0.01"))
    moved, _ = dc(bench, raised, 36.0)
    assert (base[0]["k"], moved[0]["k"]) == (1, 0)
    assert abs(moved[0]["code"] - base[0]["code"]) < 16


def test_noise_follows_its_seed(bench):
    # the noise of a code is about one count at tt, and seeds 7 and 8 gave the same
    # first six codes, so the record is 16 frames
    first, report = dc(bench, NOMINAL, 100.0, noise=True, seed=7, frames=16)
    again, _ = dc(bench, NOMINAL, 100.0, noise=True, seed=7, frames=16)
    other, _ = dc(bench, NOMINAL, 100.0, noise=True, seed=8, frames=16)
    assert [row["fine"] for row in first] == [row["fine"] for row in again]
    assert [row["fine"] for row in first] != [row["fine"] for row in other]
    assert any("noise drawn from seed 7" in line for line in report)


def test_noise_report_matches_kt_over_c(bench):
    _, report = dc(bench, NOMINAL, 0.0, noise=True)
    line = next(line for line in report if "kT/C of C11 and C12" in line)
    ktc_uv = float(re.search(r"C12 ([\d.]+) uV", line)[1])
    c11 = 50.86e-15
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 * (32 * c11 + 4 * c11)) / (16 * c11)
    assert ktc_uv == pytest.approx(expected * 1e6, rel=0.01)


def test_noise_off_says_so(bench):
    _, report = dc(bench, NOMINAL, 0.0)
    assert "model: noise off" in report


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines.remove("ci2 = 200e-15"), "has no parameter ci2"),
    (lambda lines: lines.append("ci3 = 1e-12"), "unknown parameter ci3"),
    (lambda lines: lines.append("ci2 = 200e-15"), "ci2 given twice"),
    (lambda lines: lines.append("ci2 200e-15"), "not 'name = value'"),
    (lambda lines: lines.append("ci2 = 2e-13 F"), "'F' after the value"),
    (lambda lines: lines.append("ci2 = many"), "not 'name = value'"),
    (replace("ci2 = 200e-15", "ci2 = -2e-13"), "ci2 = -2e-13 is negative"),
    (replace("ci1 = 1.6e-12", "ci1 = 0"), "ci1 is zero"),
])
def test_bad_parameter_file_stops_the_model(bench, tmp_path, change, message):
    params = with_line(tmp_path, change)
    with pytest.raises(model.ModelError, match=re.escape(message)):
        dc(bench, params, 0.0)


def test_missing_parameter_file_stops_the_model(bench, tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        dc(bench, tmp_path / "none.txt", 0.0)


def test_estimated_figures_are_reported(bench, tmp_path):
    params = with_line(tmp_path, lambda lines: lines.insert(0, "# estimated: ota2_slew"))
    _, report = dc(bench, params, 0.0)
    assert any("estimated there: ota2_slew" in line for line in report)


def test_model_code_is_one_dc_frame(tmp_path):
    params = {name: value for name, value in
              (line.split(" = ") for line in IDEAL.read_text().splitlines() if not line.startswith("#"))}
    params = {name: float(value) for name, value in params.items()}
    row = model.model_code(-387.1, 0.5, params, tmp_path)
    assert (row["k"], row["fine"], row["code"]) == (-6, -590, -25368)


@pytest.mark.parametrize("text", ["0 3 -1200 10300 0\n", "0 3 -1200 10300 0 x\n", "1 3 -1200 10300 0 1.0\n",
                                  "0 9 -1200 10300 0 1.0\n", "0 3 -1200 10300 2 1.0\n",
                                  "0 3 -1200 10300 0 nan\n", "0 3 -1200 10300 0 1.0 2\n"])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_results(path, 1)


def test_short_or_missing_results_fail(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 3 -1200 10300 0 1.0\n")
    assert model.read_results(path, 1)[0]["code"] == 10300
    with pytest.raises(model.ModelError):
        model.read_results(path, 2)
    with pytest.raises(model.ModelError):
        model.read_results(tmp_path / "none.txt", 1)


def test_seed_of_a_sample(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert model.seed("snr") == model.SEEDS["snr"]
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert model.seed("snr") == model.SEEDS["snr"] + 3000


def spread_params(units, halves):
    params = {f"sar_unit_{i}": value for i, value in enumerate(units)}
    params |= {f"c11{side}_{i}": value for side in "pn" for i, value in enumerate(halves)}
    return params


def test_spread_of_a_mismatch_sample(monkeypatch, capsys):
    units = [38e-15] * 7 + [38.38e-15]
    halves = [50e-15] * 15 + [49.5e-15]
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    model.check_spread(spread_params(units, halves))
    out = capsys.readouterr().out
    assert "sar_unit_spread_pct = 0.9988" in out
    assert "c11_spread_pct = 1.0006" in out


def test_mismatch_sample_without_spread_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    with pytest.raises(model.ModelError, match="sample 2"):
        model.check_spread(spread_params([38e-15] * 8, [50e-15] * 16))
    monkeypatch.setenv("SIGNOFF_SEED", "")
    model.check_spread(spread_params([38e-15] * 8, [50e-15] * 16))


class NominalParameters:
    """Stands in for the parameter script with the nominal test case."""

    def measure(self, folder, header, netlist, temp_c):
        return {name: float(value) for name, value in
                (line.split(" = ") for line in NOMINAL.read_text().splitlines() if not line.startswith("#"))}

    def write(self, path, params):
        pathlib.Path(path).write_text("".join(f"{name} = {value!r}\n" for name, value in params.items()))


@pytest.mark.parametrize("kind, figures", [("snr", ["snr_db", "snr_raw_db"]),
                                           ("inl", ["inl_lsb13", "inl_raw_lsb13", "c11_spread_pct"]),
                                           ("trim", ["offset_mv", "offset_raw_mv"])])
def test_bench_prints_its_figures_and_cpu(tmp_path, monkeypatch, capsys, kind, figures):
    monkeypatch.setattr(model, "parameter_script", lambda: NominalParameters())
    for name, value in [("CALIBRATION_FRAMES", 384), ("SNR_FRAMES", 256), ("SNR_BIN", 3), ("INL_FRAMES", 128),
                        ("TRIM_FRAMES", 4), ("TRIM_RAMP_FRAMES", 32)]:
        monkeypatch.setattr(model, name, value)
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""}.items():
        monkeypatch.setenv(name, str(value))
    model.bench(kind)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for figure in figures + ["cpu_s"]:
        assert math.isfinite(float(printed[figure]))
    assert (tmp_path / "params.txt").is_file() and (tmp_path / "weights.txt").is_file()
    if kind == "inl":
        # the row is a lone maximum on |INL|, so its figure is the magnitude of the signed worst
        assert float(printed["inl_lsb13"]) == abs(float(printed["inl_signed_lsb13"]))
