import importlib.util
import pathlib
import stat

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("spicerun", ROOT / "benches" / "spicerun.py")
spicerun = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spicerun)

# the deck's second line tells the fake what to write to the log and how to exit
FAKE = """#!/usr/bin/env python3
import sys
log, deck = sys.argv[3], sys.argv[4]
outcome = open(deck).read().split("\\n")[1].split()[1]
text, code = {
    "pass": ("Initial Transient Solution\\nNo. of Data Rows : 812\\n", 0),
    "timestep": ("doAnalyses: TRAN:  Timestep too small; time = 5.7998e-06, timestep = 6.25e-20: "
                 "trouble with node \\"vref\\"\\n\\ntran simulation(s) aborted\\n", 0),
    "syntax": ("Error on line 12 :\\n  xq 1 2 nosuch\\n", 1),
    "error": ("Circuit: fake\\nError: no such vector v(vx)\\n", 0),
    "interrupted": ("tran simulation interrupted\\n", 0),
    "paused": ("doAnalyses: Too many iterations without convergence\\n\\ntran simulation interrupted\\n"
               "analysis stopped by the deck\\n", 0),
    "crash": ("Initial Transient Solution\\n", 139),
}[outcome]
open(log, "w").write(text)
print("ran " + deck)
sys.exit(code)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}:{pathlib.os.environ['PATH']}")
    work = tmp_path / "run"
    work.mkdir()
    return work


def deck(outcome):
    return f"fake deck\n* {outcome}\n.end\n"


def test_first_attempt_passes(fake_ngspice, capsys):
    log = spicerun.run(fake_ngspice, "ramp", deck, ["pass", "timestep"])
    assert "Data Rows" in log
    assert (fake_ngspice / "ramp.sp").read_text() == deck("pass")
    assert not (fake_ngspice / "ramp_2.sp").exists()
    assert "attempt 1 of 2 ran through" in capsys.readouterr().out


def test_timestep_stop_goes_to_next_settings(fake_ngspice, capsys):
    log = spicerun.run(fake_ngspice, "ramp", deck, ["timestep", "timestep", "pass"])
    assert "Data Rows" in log
    assert "Timestep too small" in (fake_ngspice / "ramp_2.log").read_text()
    out = capsys.readouterr().out
    assert "attempt 3 of 3 ran through" in out
    # the bench's own output must not carry the phrase that voids a run
    assert "Timestep too small" not in out


def test_counted_run_names_the_setting_that_ran(fake_ngspice):
    log, number = spicerun.run_counted(fake_ngspice, "frame", deck, ["timestep", "timestep", "pass"])
    assert number == 3 and "Data Rows" in log
    assert spicerun.run_counted(fake_ngspice, "frame", deck, ["pass", "timestep"])[1] == 1


@pytest.mark.parametrize("outcome", ["syntax", "error", "interrupted", "crash"])
def test_other_failures_are_not_retried(fake_ngspice, outcome):
    with pytest.raises(spicerun.SpiceError):
        spicerun.run(fake_ngspice, "ramp", deck, [outcome, "pass"])
    assert not (fake_ngspice / "ramp_2.sp").exists()


def test_stop_when_pause_is_no_failure(fake_ngspice, capsys):
    spicerun.run(fake_ngspice, "ramp", deck, ["paused"])
    assert "attempt 1 of 1 ran through" in capsys.readouterr().out
    paused = "tran simulation interrupted\nanalysis stopped by the deck\n"
    assert spicerun.failure(0, paused) is None
    # without the deck's own line the interruption is a failure, and a pause excuses nothing else
    assert spicerun.failure(0, "tran simulation interrupted\n") == "simulation interrupted"
    assert spicerun.failure(0, paused + "Timestep too small") == "timestep too small"


def test_every_attempt_stopping_raises(fake_ngspice):
    with pytest.raises(spicerun.SpiceError, match="ramp_3"):
        spicerun.run(fake_ngspice, "ramp", deck, ["timestep"] * 3)
    assert (fake_ngspice / "ramp_3.log").exists()


def test_failure_phrases():
    assert spicerun.failure(0, "Initial Transient Solution\n") is None
    assert spicerun.failure(1, "Initial Transient Solution\n") == "exit 1"
    assert spicerun.failure(0, "doAnalyses: TRAN:  TIMESTEP TOO SMALL") == "timestep too small"
    assert spicerun.failure(0, "Fatal error in model") == "fatal"
    assert spicerun.failure(0, "note\nError: bad node\n") == "error"
    # a word inside a line is not a failure, only a line that starts with it
    assert spicerun.failure(0, "reltol error estimate 1e-3\n") is None


def test_cpu_line(capsys):
    spicerun.print_cpu()
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "cpu_s" and int(value) >= 0


def test_level_includes_skips_levels_the_netlist_defines():
    text = spicerun.level_includes(pathlib.Path("/r"), ".SUBCKT sar_core a\n.ends\n", ["sar_core", "refgen"])
    assert text == ".include /r/spice/refgen.spice\n"
    assert spicerun.level_includes(pathlib.Path("/r"), "", ["a", "b"]).count(".include") == 2
