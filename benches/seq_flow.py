"""Sequencer through the stock sg13g2_stdcell OpenROAD flow, timed at its slow and fast corners."""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_THREADS = 1


class FlowError(Exception):
    pass


def run_logged(command, log, cwd, env):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} failed (exit {result.returncode}), see {log}")
    return text


def slack(text, kind):
    """Worst slack in ns that report_worst_slack printed for max (setup) or min (hold)."""
    found = re.findall(rf"^worst slack {kind}\s+(\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one worst {kind} slack line, found {len(found)}")
    value = found[0]
    try:
        number = float(value)
    except ValueError:
        raise FlowError(f"unreadable slack {value!r}") from None
    # OpenSTA prints INF where no path is constrained
    if not math.isfinite(number):
        raise FlowError(f"no constrained {kind} path (slack {value})")
    return number


ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")


def electrical_count(text):
    """Max slew, capacitance and fanout violations that sta.tcl counted, added up."""
    total = 0
    for check in ELECTRICAL:
        found = re.findall(rf"^violations {check} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one {check} violation count, found {len(found)}")
        if not found[0].isdigit():
            raise FlowError(f"unreadable {check} violation count {found[0]!r}")
        total += int(found[0])
    return total


def drc_count(report):
    """Violations listed in the detailed router's report; a missing report is an error."""
    if not report.exists():
        raise FlowError(f"{report}: no detailed-route report")
    return sum(1 for line in report.read_text().splitlines() if line.startswith("violation type"))


def antenna_count(text):
    found = re.search(r"Found (\d+) net violations", text)
    if not found:
        raise FlowError("check_antennas printed no count")
    return int(found.group(1))


def main():
    root = pathlib.Path.cwd()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", root / "build" / "seq_flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    env = dict(os.environ, RAKEZOOM_FLOW=str(root / "flow"), WORK_HOME=str(work),
               NUM_CORES=str(FLOW_THREADS), TMPDIR="/tmp")
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}"]
    run_logged(make + ["finish"], work / "flow.log", root, env)

    results = work / "results" / "ihp-sg13g2" / "rakezoom_sequencer" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "rakezoom_sequencer" / "base"
    platform_lib = flow_home / "platforms" / "ihp-sg13g2" / "lib"
    figures = {}
    for corner, liberty in LIBERTY.items():
        text = run_logged(["openroad", "-exit", "-no_init", str(root / "flow" / "sta.tcl")],
                          work / f"sta_{corner}.log", work,
                          dict(env, RESULTS=str(results), LIBERTY=str(platform_lib / liberty)))
        figures[f"setup_slack_{corner}_ns"] = slack(text, "max")
        figures[f"hold_slack_{corner}_ns"] = slack(text, "min")
        figures[f"electrical_violations_{corner}"] = electrical_count(text)
    antenna = run_logged(["openroad", "-exit", "-no_init", str(root / "flow" / "antenna.tcl")],
                         work / "antenna.log", work, dict(env, RESULTS=str(results)))
    figures["route_violations"] = drc_count(reports / "5_route_drc.rpt") + antenna_count(antenna)

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, KeyError, OSError) as problem:
        print(f"seq_flow: {problem}", file=sys.stderr)
        sys.exit(1)
