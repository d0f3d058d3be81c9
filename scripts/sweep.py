#!/usr/bin/env python3
"""DC sweep of whole-converter frames on transistors, outside CI.

    sweep.py run OUT        convert every input of TT_MV at tt and of OTHER_MV at the
                            other corners through signoff sim, then print the table
    sweep.py table OUT      print the table of a finished sweep

Each row gives the corner, the input, the number of the ngspice setting that ran the
frame (or where every setting stopped), k, fine result, code, error in LSB12 and the
CPU of the bench, from the command log that the convert bench wrote in each run folder.
"""

import pathlib
import re
import subprocess
import sys

CONFIG = "signoff/rakezoom.toml"
# both ends, both sides of the coarse transitions at -406.25, -93.75, 31.25 and
# 218.75 mV, and -31.3 mV, which stops every setting of the converter bench at tt
TT_MV = [-497.0, -407.3, -405.2, -94.8, -92.7, -31.3, 30.2, 32.3, 150.0, 217.7, 219.8, 497.0]
OTHER_CORNERS = ["ss_hot", "ss_cold", "ff_cold"]
OTHER_MV = [-31.3, 405.2]

FRAME = re.compile(r"^frame 0: vin (?P<vin>\S+) mV at \S+ V, k (?P<k>-?\d+), fine (?P<fine>-?\d+), "
                   r"code (?P<code>-?\d+) \(ideal (?P<ideal>-?\d+)\)$", re.MULTILINE)
FIGURE = r"^{} = (-?[0-9.]+)$"
STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


class SweepError(Exception):
    pass


def figure(text, name):
    found = re.findall(FIGURE.format(re.escape(name)), text, re.MULTILINE)
    return float(found[-1]) if found else None


def stops(folder):
    """Stop times in us of every attempt's ngspice log in a run folder, in attempt order."""
    logs = sorted(folder.glob("convert*.log"), key=lambda path: (len(path.name), path.name))
    times = []
    for log in logs:
        found = STOP.findall(log.read_text(errors="replace"))
        if found:
            times.append(float(found[-1]) * 1e6)
    return times


def row(folder):
    """One table row from a convert run folder; a run that gave no frame is a row too."""
    log = folder / "command.log"
    if not log.is_file():
        raise SweepError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    name = folder.name
    match = re.match(r"(?P<corner>.+)_vin_mv_(?P<vin>-?[0-9.]+)$", name)
    if not match:
        raise SweepError(f"{folder}: not a convert run folder named CORNER_vin_mv_VALUE")
    frame = FRAME.search(text)
    setting = figure(text, "setting")
    result = {"corner": match["corner"], "vin": float(match["vin"]), "setting": "none", "k": "-", "fine": "-",
              "code": "-", "error": "-", "stops": ", ".join(f"{time:.4f}" for time in stops(folder)) or "-",
              "cpu": figure(text, "cpu_s")}
    if frame is None or setting is None:
        return result
    error = figure(text, "error_lsb12")
    if error is None:
        raise SweepError(f"{log}: a frame without error_lsb12")
    result.update(setting=str(int(setting)), k=frame["k"], fine=frame["fine"], code=frame["code"],
                  error=f"{error:+.3f}")
    return result


def table(out):
    folders = sorted(pathlib.Path(out).glob("*/spec/convert/*_vin_mv_*"))
    if not folders:
        raise SweepError(f"{out}: no convert runs")
    rows = [row(folder) for folder in folders]
    order = {"tt": 0, **{corner: index + 1 for index, corner in enumerate(OTHER_CORNERS)}}
    rows.sort(key=lambda item: (order.get(item["corner"], 9), item["vin"]))
    lines = ["corner    vin_mv   setting  k   fine    code    error_lsb12  stops_us          cpu_s"]
    for item in rows:
        cpu = "-" if item["cpu"] is None else f"{item['cpu']:.0f}"
        lines.append(f"{item['corner']:8s} {item['vin']:8.1f}  {item['setting']:7s} {item['k']:>3s} "
                     f"{item['fine']:>6s} {item['code']:>7s}  {item['error']:>11s}  {item['stops']:16s} {cpu:>6s}")
    ran = sum(item["setting"] != "none" for item in rows)
    first = sum(item["setting"] == "1" for item in rows)
    lines.append(f"frames: {len(rows)}, converted: {ran}, on the first setting: {first}")
    return "\n".join(lines), ran == len(rows)


def run(out):
    out = pathlib.Path(out)
    # every frame starts at once, so that the wall time is the CPU over the cores
    commands = [
        ["signoff", "sim", CONFIG, "convert", "--corner", "tt", "--at", "vin_mv=" + ",".join(map(str, TT_MV)),
         "--out", str(out / "tt"), "-j", str(len(TT_MV))],
        ["signoff", "sim", CONFIG, "convert", "--corner", ",".join(OTHER_CORNERS),
         "--at", "vin_mv=" + ",".join(map(str, OTHER_MV)), "--out", str(out / "other"),
         "-j", str(len(OTHER_CORNERS) * len(OTHER_MV))],
    ]
    out.mkdir(parents=True, exist_ok=True)
    processes = []
    for command in commands:
        print(" ".join(command), flush=True)
        handle = open(out / f"{pathlib.Path(command[command.index('--out') + 1]).name}.txt", "w")
        processes.append((subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT), handle))
    for process, handle in processes:
        process.wait()
        handle.close()


def main(argv):
    if len(argv) != 3 or argv[1] not in ("run", "table"):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        if argv[1] == "run":
            run(argv[2])
        text, complete = table(argv[2])
    except (SweepError, OSError) as problem:
        print(f"sweep: {problem}", file=sys.stderr)
        return 1
    print(text)
    (pathlib.Path(argv[2]) / "sweep.txt").write_text(text + "\n")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
