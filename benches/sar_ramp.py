#!/usr/bin/env python3
"""Coarse residue of sar_core over a 32-step input ramp, with the search in d_cosim."""

import os
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import coreloads  # noqa: E402
import spicerun  # noqa: E402

STEP_MV = 62.5
CONVERSIONS = 32
# the longest conversion: four clocks of tracking, nine decisions and the clearing clock
CLOCKS_MAX = 14
PERIOD_NS = 500.0
RESET_NS = 300.0
COMMON_MODE = 0.5
# ngspice settings, in the order tried: (method, largest step in ns, reltol, rshunt).
# A run that stops with a timestep too small goes on to the next. Every attempt
# keeps reltol at 1e-3, where the decisions were found right. An ff_cold stop
# that held under rshunt 1e12 and 1e13 ran through under 1e11, which leaks a
# held vx by under 0.1 mV over a search. Every attempt solves with KLU, which
# gave the same 32 codes as the Sparse solver in all 32 runs of the row and
# about 0.95 of its CPU in all; the time-step control stays as it is, because a looser
# one (xtrtol 2) flipped a decision that sits within a few mV of its threshold.
ATTEMPTS = [("gear", 50.0, 1e-3, 1e12), ("trap", 50.0, 1e-3, 1e12), ("gear", 50.0, 1e-3, 1e11),
            ("trap", 50.0, 1e-3, 1e11), ("gear", 25.0, 1e-3, 1e12)]
VDIFF_MV = [-500.0 + 1000.0 * i / (CONVERSIONS - 1) for i in range(CONVERSIONS)]
CODES_FILE = "sar_ramp_k.txt"
VVP = "build/rtl/sar_ramp_top.vvp"
BRIDGE = "benches/cosim/sar_ramp_top.spice"
LEVELS = ["sar_core", "refgen"]


class RampError(Exception):
    pass


def read_codes(path, count):
    """k of each conversion index from the lines 'index k ovr' that the search writes."""
    if not os.path.isfile(path):
        raise RampError(f"{path}: no such file")
    codes = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            try:
                index, k, ovr = (int(field) for field in fields)
            except ValueError:
                raise RampError(f"{path}:{number}: not 'index k ovr': {line.strip()!r}") from None
            if not -8 <= k <= 8 or ovr not in (0, 1) or index in codes:
                raise RampError(f"{path}:{number}: impossible line {line.strip()!r}")
            codes[index] = k
    missing = [index for index in range(count) if index not in codes]
    if missing:
        raise RampError(f"{path}: {len(missing)} of {count} conversions missing, first {missing[0]}")
    return [codes[index] for index in range(count)]


def residue_max_mv(vdiff_mv, codes, step_mv=STEP_MV):
    """Largest |Vdiff - k * step| over the conversions."""
    if len(vdiff_mv) != len(codes) or not codes:
        raise RampError(f"{len(vdiff_mv)} inputs against {len(codes)} codes")
    return max(abs(vdiff - k * step_mv) for vdiff, k in zip(vdiff_mv, codes))


def input_source(sign):
    """B-source expression of one pin: the ramp point that the wrapper's index bits select."""
    index = " + ".join(f"{1 << bit} * v(index{bit})" for bit in range(5))
    return (f"{COMMON_MODE:g} + {sign} * ({VDIFF_MV[0] / 1000.0:g} + "
            f"({index}) / {{vdd}} * {(VDIFF_MV[1] - VDIFF_MV[0]) / 1000.0:.15g}) / 2")


def deck(header, netlist, root, attempt=ATTEMPTS[0]):
    method, max_step_ns, reltol, rshunt = attempt
    # sar_core sits above the bench's cells and refgen is not one of them, so both come from
    # their schematics unless the netlist brings them
    cells = pathlib.Path(netlist).read_text()
    includes = spicerun.level_includes(root, cells, LEVELS)
    stop_ns = RESET_NS + PERIOD_NS * (CLOCKS_MAX * CONVERSIONS + 2)
    half_period = PERIOD_NS / 2
    return f"""sar_ramp: coarse residue over a ramp
.include {header}
.include {netlist}
{includes}.include {root / BRIDGE}
.option method={method} reltol={reltol:g} rshunt={rshunt:g} klu

* supply, and vref through its pin and route into the reference string
vdda vdda 0 {{vdd}}
vrefs vref_src 0 {{vref}}
rref vref_src vref 100
xref vref vcm vcmi vocm 0 refgen

* input through the divider's 20 kOhm on each pin, stepped by the wrapper as
* each conversion clears, so that conversions follow one another without gaps
binp inp_src 0 v = {input_source(+1)}
binn inn_src 0 v = {input_source(-1)}
rinp inp_src inp 20k
rinn inn_src inn 20k

* clock and reset through their drivers' 100 Ohm, first rising edge one period after reset
vclk clk_src 0 pulse(0 {{vdd}} {RESET_NS + PERIOD_NS - 0.5:.1f}n 1n 1n {half_period - 1:.1f}n {PERIOD_NS:.1f}n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {RESET_NS - 10:.1f}n 0 {RESET_NS:.1f}n {{vdd}})
rrst rst_src rst_n 100

xlogic cmp clk rst_n track half sen up0 up1 up2 up3 up4 up5 up6 up7
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 done index0 index1 index2 index3 index4 vdda 0
+ sar_ramp_top vvp="{pathlib.Path(VVP).name}"

xcore inp inn vref vcm clk track half sen up0 up1 up2 up3 up4 up5 up6 up7
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 cmp vdda 0 sar_core
{coreloads.lines("xcore", cells)}
.save v(cmp) v(xcore.vx) v(xcore.vr) v(done)
.control
stop when v(done) > 0.5
tran 1n {stop_ns:.1f}n 0 {max_step_ns:g}n
if v(done)[length(v(done)) - 1] > 0.5
  echo "analysis stopped by the deck"
end
.endc
.end
"""


def main():
    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vvp = root / VVP
    if not vvp.is_file():
        raise RampError(f"{vvp}: not built (make {VVP})")
    # ngspice lowercases the instance's vvp string, so the deck names a copy beside it
    shutil.copy(vvp, folder / vvp.name)
    shutil.copy(root / "benches" / "spiceinit", folder / ".spiceinit")
    codes_file = folder / CODES_FILE
    if codes_file.exists():
        codes_file.unlink()

    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    spicerun.run(folder, "sar_ramp", lambda settings: deck(header, netlist, root, settings), ATTEMPTS)

    codes = read_codes(codes_file, CONVERSIONS)
    with open(folder / "sar_ramp_residue.txt", "w") as handle:
        for vdiff, k in zip(VDIFF_MV, codes):
            handle.write(f"{vdiff:9.3f} {k:3d} {vdiff - k * STEP_MV:8.3f}\n")
    print(f"residue_max_mv = {residue_max_mv(VDIFF_MV, codes):.3f}")
    spicerun.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (RampError, spicerun.SpiceError, KeyError, OSError) as error:
        print(f"sar_ramp: {error}", file=sys.stderr)
        sys.exit(1)
