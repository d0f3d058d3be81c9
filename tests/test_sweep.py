"""The sweep's table from convert run folders: a frame, a run that stopped, and garbled input."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import sweep  # noqa: E402

FRAME_LOG = """blockparams: loop_cmp took 0.3 s of CPU
convert: attempt 1 with ('trap', 25.0, 0.001) stopped on a small timestep, next ('gear', 25.0, 0.001)
convert: attempt 2 of 4 ran through with ('gear', 25.0, 0.001)
frame 0: vin -31.3 mV at 0.5 V, k -1, fine 2048, code -2048 (ideal -2051)
setting = 2
error_lsb12 = 0.188
power_uw = 76.70
cpu_s = 1234
"""


def folder(tmp_path, name, log, stop_logs=()):
    path = tmp_path / "tt" / "spec" / "convert" / name
    path.mkdir(parents=True)
    (path / "command.log").write_text(log)
    for stem, time in stop_logs:
        (path / f"{stem}.log").write_text(f"doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 3e-20\n")
    return path


def test_frame_row_with_its_setting_and_stop(tmp_path):
    row = sweep.row(folder(tmp_path, "tt_vin_mv_-31.3", FRAME_LOG, [("convert", "1.82576e-05")]))
    assert row["corner"] == "tt" and row["vin"] == -31.3
    assert (row["setting"], row["k"], row["code"], row["error"]) == ("2", "-1", "-2048", "+0.188")
    assert row["stops"] == "18.2576" and row["cpu"] == 1234


def test_stopped_run_is_a_row_and_the_sweep_is_incomplete(tmp_path):
    folder(tmp_path, "tt_vin_mv_30.2", "convert: convert_4.sp failed (timestep too small)\ncpu_s = 99\n",
           [("convert", "1.3e-05"), ("convert_2", "2.1e-05"), ("convert_3", "3.0e-05"), ("convert_4", "4.0e-05")])
    folder(tmp_path, "tt_vin_mv_-31.3", FRAME_LOG)
    text, complete = sweep.table(tmp_path)
    assert not complete
    lines = text.splitlines()
    # sorted by input within a corner: -31.3 before 30.2
    assert "-31.3" in lines[1] and "30.2" in lines[2]
    assert "none" in lines[2] and "13.0000, 21.0000, 30.0000, 40.0000" in lines[2]
    assert lines[-1] == "frames: 2, converted: 1, on the first setting: 0"


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.table(tmp_path)
    path = folder(tmp_path, "tt_vin_mv_5.0", FRAME_LOG.replace("error_lsb12 = 0.188\n", ""))
    with pytest.raises(sweep.SweepError, match="error_lsb12"):
        sweep.row(path)
    with pytest.raises(sweep.SweepError, match="no such file"):
        sweep.row(tmp_path / "tt" / "spec" / "convert" / "tt_vin_mv_7.0")
    bad = tmp_path / "x" / "spec" / "convert" / "tt_vin_mv_x"
    bad.mkdir(parents=True)
    (bad / "command.log").write_text(FRAME_LOG)
    with pytest.raises(sweep.SweepError, match="not a convert run folder"):
        sweep.row(bad)
