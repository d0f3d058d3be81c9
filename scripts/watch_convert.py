#!/usr/bin/env python3
"""One transistor-level conversion through signoff sim, printing the frame clock while it runs.

    watch_convert.py CONFIG VIN_MV
"""

import pathlib
import subprocess
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
POLL_S = 15


def newest_progress(since):
    """Text of the newest progress.txt that the sequencer wrote under build/signoff since the start."""
    found = [path for path in (ROOT / "build" / "signoff").glob("*.sim.convert/**/progress.txt")
             if path.stat().st_mtime >= since]
    if not found:
        return None
    return max(found, key=lambda path: path.stat().st_mtime).read_text().strip()


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    config, vin_mv = argv[1], argv[2]
    command = ["signoff", "sim", config, "convert", "--corner", "tt", "--at", f"vin_mv={vin_mv}"]
    print(" ".join(command), flush=True)
    start = time.time()
    with tempfile.TemporaryFile("w+") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, text=True)
        shown = None
        while process.poll() is None:
            time.sleep(POLL_S)
            progress = newest_progress(start)
            if progress and progress != shown:
                print(f"{time.time() - start:6.0f} s  {progress}", flush=True)
                shown = progress
        output.seek(0)
        print(output.read(), end="")
    return process.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
