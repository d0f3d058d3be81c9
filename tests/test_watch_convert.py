import importlib.util
import pathlib
import stat

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("watch_convert", ROOT / "scripts" / "watch_convert.py")
watch_convert = importlib.util.module_from_spec(spec)
spec.loader.exec_module(watch_convert)

# writes the sequencer's progress file twice, as a converter frame would, then the bench's figures
FAKE = """#!/usr/bin/env python3
import pathlib, sys, time
folder = pathlib.Path("build/signoff/rakezoom.sim.convert/spec/convert/tt")
folder.mkdir(parents=True, exist_ok=True)
for clock in (5, 90):
    (folder / "progress.txt").write_text(f"clock {clock} of frame 0\\n")
    time.sleep(0.3)
print("convert tt: error_lsb12=-0.18, " + " ".join(sys.argv[1:]))
sys.exit(3)
"""


def test_progress_printed_while_the_frame_runs(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "signoff"
    program.write_text(FAKE)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}:{pathlib.os.environ['PATH']}")
    monkeypatch.setattr(watch_convert, "ROOT", tmp_path)
    monkeypatch.setattr(watch_convert, "POLL_S", 0.1)
    assert watch_convert.main(["watch_convert.py", "signoff/rakezoom.toml", "21.3"]) == 3
    out = capsys.readouterr().out
    assert "clock 5 of frame 0" in out and "clock 90 of frame 0" in out
    assert "convert --corner tt --at vin_mv=21.3" in out


def test_no_progress_before_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(watch_convert, "ROOT", tmp_path)
    old = tmp_path / "build" / "signoff" / "rakezoom.sim.convert" / "progress.txt"
    old.parent.mkdir(parents=True)
    old.write_text("clock 1 of frame 0\n")
    assert watch_convert.newest_progress(old.stat().st_mtime + 10) is None
