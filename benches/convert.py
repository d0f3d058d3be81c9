#!/usr/bin/env python3
"""Whole-converter conversions on transistors, with the sequencer in d_cosim.

convert: one frame at SIGNOFF_VIN_MV, common mode 0.5 V.
convert_edge: one frame at 32.25 mV and 0.45 V common mode, 1 mV above the
coarse transition between k = 0 and k = 1, where the C11 levels pull the first
integrator's virtual ground up the most.
"""

import os
import pathlib
import re
import shutil
import sys

import coreloads
import model
import spicerun

PERIOD_NS = 500.0
FRAME_CLOCKS = 128
RESET_NS = 3300.0
# the clock in which reset ends is clock 0 of frame 0
FRAME_START_NS = 3000.0
CODE_CLOCKS = 11
SUPPLY_RAMP_NS = 1000.0
SOURCE_OHMS = 20e3
LSB12_PER_LSB16 = 16.0
CODES_FILE = "codes.txt"
VVP = "build/rtl/seq_cosim.vvp"
# levels above the listed leaf cells; one that signoff lists itself (a drawn block) comes in its netlist
LEVELS = ["dsm_stage1", "dsm_stage2", "sar_core", "rakezoom"]
BRIDGE = "benches/cosim/seq_cosim.spice"
EDGE_FRAMES = [(32.25, 0.45)]
# ngspice settings: (method, print and largest step in ns, reltol), always at
# reltol 1e-3. A run that stops with a timestep too small goes on to the next,
# and the bench prints the number of the setting that ran the frame, which the
# rows convert_setting and convert_edge_setting hold at 1. A deck stops at the
# same time point in every run, so each corner first tries the setting that ran
# all its frames through: gear at tt, where trap stopped the edge frame, and at
# ff_cold, where trap stopped at every step limit tried (15 to 30 ns); trap with
# a 15 ns step at ss_hot, where trap with 20 and 25 ns stopped; gear at the
# crossed corner ff_hot_low; and trap at the other corners.
TRAP_25, TRAP_20, TRAP_15, GEAR_25 = ("trap", 25.0, 1e-3), ("trap", 20.0, 1e-3), ("trap", 15.0, 1e-3), \
    ("gear", 25.0, 1e-3)
ATTEMPTS = [TRAP_25, TRAP_20, TRAP_15, GEAR_25]
FIRST = {"tt": GEAR_25, "ff_cold": GEAR_25, "ss_hot": TRAP_15, "ff_hot_low": GEAR_25}


class ConvertError(Exception):
    pass


def attempts(corner):
    """ATTEMPTS in the order tried at a corner: its first setting, then the others in turn."""
    first = FIRST.get(corner, ATTEMPTS[0])
    return [first] + [settings for settings in ATTEMPTS if settings != first]


def ideal_code(vin_mv, vref=1.0):
    """Code of an ideal converter, LSB16 = VREF / 65536, clipped like the output."""
    code = round(vin_mv / 1000.0 / vref * 65536.0)
    return max(-32768, min(32767, code))


def error_lsb12(code, vin_mv, vref=1.0):
    return (code - vin_mv / 1000.0 / vref * 65536.0) / LSB12_PER_LSB16


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise ConvertError("no values to judge")
    return max(values, key=abs)


def read_codes(path, frames):
    """Lines 'frame k fine code ovr' that the sequencer writes at each valid."""
    if not os.path.isfile(path):
        raise ConvertError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                frame, k, fine, code, ovr = (int(field) for field in line.split())
            except ValueError:
                raise ConvertError(f"{path}:{number}: not 'frame k fine code ovr': {line.strip()!r}") from None
            if frame != len(rows) or not -8 <= k <= 8 or not -32768 <= code <= 32767 or ovr not in (0, 1):
                raise ConvertError(f"{path}:{number}: impossible line {line.strip()!r}")
            rows.append({"k": k, "fine": fine, "code": code, "ovr": ovr})
    if len(rows) < frames:
        raise ConvertError(f"{path}: {len(rows)} of {frames} frames")
    return rows[:frames]


def measure(log, name):
    """Value of an ngspice '.meas' or 'echo' result 'name = number' in the log text."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if len(found) != 1:
        raise ConvertError(f"measure {name}: {len(found)} results in the log")
    return float(found[0])


def frame_start_ns(frame):
    return FRAME_START_NS + frame * FRAME_CLOCKS * PERIOD_NS


def input_pwl(frames, sign):
    """One input pin: each frame's value from the end of the previous frame."""
    points = []
    for index, (vin_mv, common) in enumerate(frames):
        value = common + sign * vin_mv / 2000.0
        if index == 0:
            points.append((0.0, value))
        else:
            # the step lands in clock 127, after the last C11 sample of the frame before
            start = frame_start_ns(index) - PERIOD_NS / 2
            points.append((start, points[-1][1]))
            points.append((start + 20.0, value))
    points.append((frame_start_ns(len(frames) + 1), points[-1][1]))
    return " ".join(f"{time:.1f}n {value:.6f}" for time, value in points)


def deck(header, netlist, root, frames, vvp, attempt=ATTEMPTS[0]):
    method, step_ns, reltol = attempt
    stop_ns = frame_start_ns(len(frames)) + CODE_CLOCKS * PERIOD_NS
    bits = lambda name, count: " ".join(f"{name}{i}" for i in range(count))
    listed = pathlib.Path(netlist).read_text()
    includes = spicerun.level_includes(root, listed, LEVELS)
    return f"""convert: whole converter with the sequencer in d_cosim
.include {header}
.include {netlist}
{includes}.include {root / BRIDGE}
.option method={method} reltol={reltol:g} rshunt=1e12

* supplies, reference and bias from the testbench
vdda vdda 0 pwl(0 0 {SUPPLY_RAMP_NS}n {{vdd}})
vrefs vref_src 0 {{vref}}
rref vref_src vref 10
ibias vdda ibias 5u

* clock and reset with real edges
vclk clk_src 0 pulse(0 {{vdd}} 0 1n 1n 249n {PERIOD_NS}n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 1}n {{vdd}})
rrst rst_src rst_n 100

* input through the divider's source impedance
vinp inp_src 0 pwl({input_pwl(frames, +1)})
vinn inn_src 0 pwl({input_pwl(frames, -1)})
rinp inp_src inp {SOURCE_OHMS:g}
rinn inn_src inn {SOURCE_OHMS:g}

xdut inp inn vref ibias clk track half sen {bits('up', 8)} {bits('dn', 8)}
+ {bits('lvlp', 8)} {bits('lvln', 8)} frst smp len vset cmp v vdda 0 rakezoom
{coreloads.lines("xdut.xsar", listed)}
xseq clk rst_n cmp v track half sen {bits('up', 8)} {bits('dn', 8)}
+ {bits('lvlp', 8)} {bits('lvln', 8)} frst smp len vset vdda 0 seq_cosim vvp="{vvp}"

.control
save i(vdda) i(vrefs)
tran {step_ns:g}n {stop_ns:.0f}n
meas tran idda avg i(vdda) from={FRAME_START_NS:.0f}n to={frame_start_ns(1):.0f}n
meas tran iref avg i(vrefs) from={FRAME_START_NS:.0f}n to={frame_start_ns(1):.0f}n
.endc
.end
"""


def agreement(rows, frames, work, params):
    """Model code less transistor code of each frame, in LSB12, with block figures of this run."""
    differences = []
    for index, (row, (vin_mv, common)) in enumerate(zip(rows, frames)):
        modelled = model.model_code(vin_mv, common, params, pathlib.Path(work) / "model")
        print(f"model frame {index}: k {modelled['k']}, fine {modelled['fine']}, code {modelled['code']}")
        differences.append((modelled["code"] - row["code"]) / LSB12_PER_LSB16)
    return worst(differences)


def run(frames):
    root = pathlib.Path.cwd()
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    vvp = root / VVP
    if not vvp.is_file():
        raise ConvertError(f"{vvp}: not built (make rtl)")
    # ngspice lowercases the instance's vvp string, so the deck names a copy beside it
    shutil.copy(vvp, work / vvp.name)
    shutil.copy(root / "benches" / "spiceinit", work / ".spiceinit")
    codes = work / CODES_FILE
    if codes.exists():
        codes.unlink()

    # block figures for the model first, so that a failure there costs no frame
    params = model.parameter_script().measure(work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                              float(os.environ["SIGNOFF_TEMP"]))
    log, setting = spicerun.run_counted(work, "convert", lambda settings: deck(
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root, frames, vvp.name, settings),
        attempts(os.environ["SIGNOFF_CORNER"]))
    rows = read_codes(codes, len(frames))
    errors = [error_lsb12(row["code"], vin_mv, vref) for row, (vin_mv, _) in zip(rows, frames)]
    for index, (row, (vin_mv, common)) in enumerate(zip(rows, frames)):
        print(f"frame {index}: vin {vin_mv} mV at {common} V, k {row['k']}, fine {row['fine']}, "
              f"code {row['code']} (ideal {ideal_code(vin_mv, vref)})")
    print(f"setting = {setting}")
    print(f"error_lsb12 = {worst(errors):.3f}")
    print(f"power_uw = {abs(measure(log, 'idda')) * vdd * 1e6:.2f}")
    print(f"vref_power_uw = {abs(measure(log, 'iref')) * vref * 1e6:.2f}")
    agree = agreement(rows, frames, work, params)
    print(f"agree_lsb12 = {agree:.3f}")
    spicerun.print_cpu()


def main(argv):
    if len(argv) != 2 or argv[1] not in ("convert", "edge"):
        print("usage: convert.py convert|edge", file=sys.stderr)
        return 2
    try:
        if argv[1] == "convert":
            run([(float(os.environ["SIGNOFF_VIN_MV"]), 0.5)])
        else:
            run(EDGE_FRAMES)
    except (ConvertError, spicerun.SpiceError, model.ModelError, KeyError, ValueError, OSError) as problem:
        print(f"convert: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
