import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import convert  # noqa: E402


def test_ideal_code_scale_and_sign():
    assert convert.ideal_code(250.0) == 16384
    assert convert.ideal_code(-250.0) == -16384
    assert convert.ideal_code(250.0, vref=2.0) == 8192


def test_ideal_code_clips():
    assert convert.ideal_code(600.0) == 32767
    assert convert.ideal_code(-600.0) == -32768


def test_error_lsb12_known_answer():
    # 21.3 mV is 1395.9168 LSB16; 48 LSB16 high is 3 LSB12 high
    code = round(21.3e-3 * 65536) + 48
    assert convert.error_lsb12(code, 21.3) == pytest.approx(3.0 + (1396 - 1395.9168) / 16, abs=1e-6)
    assert convert.error_lsb12(-code, -21.3) == pytest.approx(-3.0 - (1396 - 1395.9168) / 16, abs=1e-6)


def test_worst_keeps_sign_in_both_orders():
    assert convert.worst([1.5, -3.25]) == -3.25
    assert convert.worst([-3.25, 1.5]) == -3.25
    assert convert.worst([2.0, -0.5]) == 2.0
    assert convert.worst([-0.5, 2.0]) == 2.0


def test_worst_of_nothing_fails():
    with pytest.raises(convert.ConvertError):
        convert.worst([])


def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 3 -1200 10300 0\n1 1 4000 2290 0\n")
    rows = convert.read_codes(path, 2)
    assert [row["code"] for row in rows] == [10300, 2290]
    assert rows[0]["k"] == 3


@pytest.mark.parametrize("text", ["0 3 -1200 10300\n", "0 3 x 10300 0\n", "1 3 0 10300 0\n",
                                  "0 9 0 10300 0\n", "0 3 0 40000 0\n"])
def test_read_codes_garbled_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(convert.ConvertError):
        convert.read_codes(path, 1)


def test_read_codes_short_or_missing_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 3 -1200 10300 0\n")
    with pytest.raises(convert.ConvertError):
        convert.read_codes(path, 2)
    with pytest.raises(convert.ConvertError):
        convert.read_codes(tmp_path / "none.txt", 1)


def test_measure_reads_one_result():
    log = "idda                =  -4.551755e-05 from=  3.000000e-06 to=  6.001841e-06\n"
    assert convert.measure(log, "idda") == pytest.approx(-4.551755e-05)


def test_measure_missing_or_repeated_fails():
    with pytest.raises(convert.ConvertError):
        convert.measure("iref = 1e-6\n", "idda")
    with pytest.raises(convert.ConvertError):
        convert.measure("idda = 1e-6\nidda = 2e-6\n", "idda")


def test_input_pwl_steps_after_the_first_frame():
    frames = [(100.0, 0.5), (-50.0, 0.45)]
    points = convert.input_pwl(frames, +1).split()
    values = [float(value) for value in points[1::2]]
    assert values[0] == pytest.approx(0.55)
    assert values[-1] == pytest.approx(0.425)
    negative = [float(value) for value in convert.input_pwl(frames, -1).split()[1::2]]
    assert negative[0] == pytest.approx(0.45)
    assert negative[-1] == pytest.approx(0.475)


def test_every_attempt_keeps_reltol_1e3_or_tighter(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ota1 a b\n.ends ota1\n")
    for method, step_ns, reltol in convert.ATTEMPTS:
        text = convert.deck("header.spice", str(cells), pathlib.Path("/r"), convert.EDGE_FRAMES,
                            "seq.vvp", (method, step_ns, reltol))
        assert f".option method={method} reltol={reltol:g} rshunt=1e12" in text
        assert method in ("trap", "gear") and reltol <= 1e-3
        assert f"\ntran {step_ns:g}n " in text


def test_first_attempt_follows_the_corner():
    assert convert.attempts("ss_cold") == convert.ATTEMPTS
    assert convert.attempts("ss_cold")[0] == ("trap", 25.0, 1e-3)
    assert convert.attempts("tt")[0] == ("gear", 25.0, 1e-3)
    assert convert.attempts("ff_cold")[0] == ("gear", 25.0, 1e-3)
    assert convert.attempts("ss_hot")[0] == ("trap", 15.0, 1e-3)
    assert convert.attempts("ff_hot_low")[0] == ("gear", 25.0, 1e-3)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_low", "nocorner"):
        assert sorted(convert.attempts(corner)) == sorted(convert.ATTEMPTS)
    assert len(set(convert.ATTEMPTS)) == len(convert.ATTEMPTS)
    assert set(convert.FIRST.values()) <= set(convert.ATTEMPTS)


def test_levels_listed_by_signoff_are_not_included_again(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ota1 a b\n.ends ota1\n")
    text = convert.deck("header.spice", str(cells), pathlib.Path("/r"), convert.EDGE_FRAMES, "seq.vvp")
    assert ".include /r/spice/sar_core.spice" in text
    cells.write_text(".SUBCKT sar_core inp inn\n.ends sar_core\n")
    text = convert.deck("header.spice", str(cells), pathlib.Path("/r"), convert.EDGE_FRAMES, "seq.vvp")
    assert ".include /r/spice/sar_core.spice" not in text
    assert ".include /r/spice/rakezoom.spice" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        convert.deck("header.spice", str(tmp_path / "none.spice"), pathlib.Path("/r"), convert.EDGE_FRAMES,
                     "seq.vvp")


class FakeParameters:
    """Stands in for the parameter script: the nominal figures of the test case, and their writer."""

    def __init__(self, path):
        self.path = path
        self.measured = []

    def measure(self, folder, header, netlist, temp_c):
        self.measured.append((folder, header, netlist, temp_c))
        return {name: float(value) for name, value in
                (line.split(" = ") for line in self.path.read_text().splitlines() if not line.startswith("#"))}

    def write(self, path, params):
        pathlib.Path(path).write_text("".join(f"{name} = {value!r}\n" for name, value in params.items()))


def test_agreement_is_model_less_transistor(tmp_path, monkeypatch):
    fake = FakeParameters(pathlib.Path(__file__).parent / "cases" / "model_params_ideal.txt")
    monkeypatch.setattr(convert.model, "parameter_script", lambda: fake)
    # transistor codes 8 LSB16 above and 32 below the model's -25368 and 1396
    codes = tmp_path / "codes.txt"
    codes.write_text("0 -6 -583 -25360 0\n1 0 1016 1428 0\n")
    rows = convert.read_codes(codes, 2)
    params = fake.measure(tmp_path, "h.spice", "n.spice", 27.0)
    agree = convert.agreement(rows, [(-387.1, 0.5), (21.3, 0.5)], tmp_path, params)
    assert agree == -2.0
    codes.write_text("0 -6 -583 -25400 0\n")
    agree = convert.agreement(convert.read_codes(codes, 1), [(-387.1, 0.5)], tmp_path, params)
    assert agree == 2.0


def test_agreement_without_frames_fails(tmp_path, monkeypatch):
    fake = FakeParameters(pathlib.Path(__file__).parent / "cases" / "model_params_ideal.txt")
    monkeypatch.setattr(convert.model, "parameter_script", lambda: fake)
    with pytest.raises(convert.ConvertError):
        convert.agreement([], [], tmp_path, fake.measure(tmp_path, "h", "n", 27.0))


def test_run_prints_the_agreement_after_the_frame(tmp_path, monkeypatch, capsys):
    root = pathlib.Path(__file__).resolve().parents[1]
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    (tmp_path / "build" / "rtl" / "seq_cosim.vvp").write_text("")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "spiceinit").write_text((root / "benches" / "spiceinit").read_text())
    work = tmp_path / "run"
    work.mkdir()
    cells = work / "cells.spice"
    cells.write_text(".subckt ota1 a b\n.ends ota1\n")

    def frame(folder, name, deck, attempts):
        # the block figures come first, so that a failure there costs no frame
        assert len(fake.measured) == 1
        assert attempts == convert.attempts("tt")
        # ngspice lowercases the vvp string, so the deck names the copy in the run folder
        assert 'seq_cosim vvp="seq_cosim.vvp"' in deck(attempts[1])
        assert (pathlib.Path(folder) / "seq_cosim.vvp").is_file()
        (pathlib.Path(folder) / "codes.txt").write_text("0 0 1038 1393 0\n")
        return "idda = -6.3e-05\niref = -1.1e-05\n", 2

    fake = FakeParameters(root / "tests" / "cases" / "model_params_ideal.txt")
    monkeypatch.setattr(convert.model, "parameter_script", lambda: fake)
    monkeypatch.setattr(convert.spicerun, "run_counted", frame)
    monkeypatch.chdir(tmp_path)
    for name, value in {"SIGNOFF_DIR": work, "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "1.0",
                        "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": work / "header.spice",
                        "SIGNOFF_NETLIST": cells}.items():
        monkeypatch.setenv(name, str(value))
    convert.run([(21.3, 0.5)])
    out = capsys.readouterr().out
    # the ideal blocks give 1396 for 21.3 mV, 3 LSB16 above the frame's 1393
    assert "error_lsb12 = -0.182" in out
    assert "model frame 0: k 0, fine 1040, code 1396" in out
    assert "agree_lsb12 = 0.188" in out
    # the frame ran on its second setting, and the bench says so for the row convert_setting
    assert "setting = 2" in out
    assert out.rstrip().splitlines()[-1].startswith("cpu_s = ")
