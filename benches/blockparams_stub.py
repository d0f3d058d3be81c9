#!/usr/bin/env python3
"""STUB of the block-parameter script, to be deleted when benches/blockparams.py lands.

It simulates nothing. Capacitances come from the cap_cmim sizes in the netlists
with the kit's typical area and perimeter terms, the amplifier gain and UGBW
from the schematic results in the amplifier reference, and every other figure
is an estimate. No sample carries mismatch.

    python3 benches/blockparams_stub.py OUT [CORNER]   writes the figures of CORNER (tt)
"""

import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# cap_cmim at tt: 5u x 5u gives 38.3 fF, 5.77u x 5.77u 50.9 fF, 32.66u x 32.66u 1605 fF
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 0.04e-15

# ota1_ac gain (dB) and UGBW (MHz), ota2_ac loop UGBW (MHz), schematic
AMPLIFIERS = {
    "tt": (66.6, 44.3, 20.5),
    "ss_hot": (61.9, 34.0, 16.0),
    "ss_cold": (66.7, 50.9, 23.2),
    "ff_cold": (68.8, 55.0, 25.1),
}
OTA2_FEEDBACK = 0.53

NAMES = (["temp_k", "vref", "vcm", "vcmi", "vocm"]
         + [f"sar_unit_{i}" for i in range(8)]
         + ["sar_half", "sar_top_par", "sar_cmp_offset", "sar_cmp_noise"]
         + [f"c11p_{i}" for i in range(16)] + [f"c11n_{i}" for i in range(16)]
         + ["c12", "ci1", "c21", "c22", "ci2"]
         + [f"{amp}_{figure}" for amp in ("ota1", "ota2")
            for figure in ("gain", "ugbw", "slew", "swing", "noise", "noise_bw")]
         + ["loop_cmp_offset", "loop_cmp_noise"])

ESTIMATED = ["sar_top_par", "sar_cmp_noise", "ota1_slew", "ota1_swing", "ota1_noise", "ota1_noise_bw",
             "ota2_gain", "ota2_ugbw", "ota2_slew", "ota2_swing", "ota2_noise", "ota2_noise_bw",
             "loop_cmp_noise"]


class ParameterError(Exception):
    pass


def subckt(text, name):
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise ParameterError(f"no subcircuit {name}")
    return found[0]


def mim(width_um, length_um):
    return (width_um * length_um * MIM_AREA_F_PER_UM2
            + 2 * (width_um + length_um) * MIM_PERIMETER_F_PER_UM)


def instance_mim(body, instance):
    found = re.search(rf"^{instance}\s.*\bcap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", body, re.MULTILINE)
    if not found:
        raise ParameterError(f"no cap_cmim {instance}")
    return mim(float(found[1]), float(found[2]))


def feedback_mim(body, instance):
    found = re.search(rf"^{instance}\s.*\bfbdac\s+cw=([\d.]+)u", body, re.MULTILINE)
    if not found:
        raise ParameterError(f"no fbdac {instance}")
    return mim(float(found[1]), float(found[1]))


def measure(folder, header, netlist, temp_c):
    """Nominal figures of the corner named by SIGNOFF_CORNER (tt when unset)."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner not in AMPLIFIERS:
        raise ParameterError(f"the stub has no figures for corner {corner}")
    print(f"blockparams_stub: nominal figures of {corner}, not simulated, no mismatch")

    cells = pathlib.Path(netlist).read_text()
    stage1 = (ROOT / "spice" / "dsm_stage1.spice").read_text()
    stage2 = (ROOT / "spice" / "dsm_stage2.spice").read_text()
    unit = instance_mim(subckt(cells, "sar_dac_unit"), "xc")
    half = instance_mim(subckt(cells, "sar_dac"), "xch")
    c11 = instance_mim(subckt(stage1, "dsm_half"), "xc")
    gain_db, ugbw_mhz, ota2_loop_mhz = AMPLIFIERS[corner]
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))

    params = {"temp_k": temp_c + 273.15, "vref": vref, "vcm": 0.5 * vref, "vcmi": 0.3 * vref, "vocm": 0.6 * vref}
    params |= {f"sar_unit_{i}": unit for i in range(8)}
    params |= {"sar_half": half, "sar_top_par": 16e-15, "sar_cmp_offset": 0.0, "sar_cmp_noise": 0.5e-3}
    params |= {f"c11{side}_{i}": c11 for side in "pn" for i in range(16)}
    params |= {"c12": feedback_mim(subckt(stage1, "dsm_stage1"), "xfp"),
               "ci1": instance_mim(subckt(stage1, "dsm_stage1"), "xcip"),
               "c21": instance_mim(subckt(stage2, "dsm_stage2"), "xc21p"),
               "c22": feedback_mim(subckt(stage2, "dsm_stage2"), "xfp"),
               "ci2": instance_mim(subckt(stage2, "dsm_stage2"), "xcip")}
    ota1_ugbw = ugbw_mhz * 1e6
    params |= {"ota1_gain": 10 ** (gain_db / 20), "ota1_ugbw": ota1_ugbw, "ota1_slew": 75e6, "ota1_swing": 0.3,
               "ota1_noise": 2e-16, "ota1_noise_bw": 0.63 * ota1_ugbw * math.pi / 2}
    ota2_ugbw = ota2_loop_mhz * 1e6 / OTA2_FEEDBACK
    params |= {"ota2_gain": 10 ** (gain_db / 20), "ota2_ugbw": ota2_ugbw, "ota2_slew": 20e6, "ota2_swing": 0.3,
               "ota2_noise": 8e-16, "ota2_noise_bw": OTA2_FEEDBACK * ota2_ugbw * math.pi / 2}
    params |= {"loop_cmp_offset": 0.0, "loop_cmp_noise": 1e-3}
    return params


def write(path, params, source="the stub of benches/blockparams.py"):
    if sorted(params) != sorted(NAMES):
        raise ParameterError(f"parameters differ from the interface: {sorted(set(params) ^ set(NAMES))}")
    lines = [f"# written by {source}: nominal figures, not simulated"]
    lines += [f"# estimated: {name}" for name in ESTIMATED]
    lines += [f"{name} = {params[name]:.9g}" for name in NAMES]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    params = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not found or found[1] not in NAMES or found[1] in params:
            raise ParameterError(f"{path}:{number}: {line!r}")
        try:
            params[found[1]] = float(found[2])
        except ValueError:
            raise ParameterError(f"{path}:{number}: {line!r}") from None
        if not math.isfinite(params[found[1]]):
            raise ParameterError(f"{path}:{number}: {line!r}")
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ParameterError(f"{path}: missing {missing[0]}")
    return params


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    corner = argv[2] if len(argv) == 3 else "tt"
    os.environ["SIGNOFF_CORNER"] = corner
    temps = {"tt": 27.0, "ss_hot": 125.0, "ss_cold": -40.0, "ff_cold": -40.0}
    netlist = ROOT / "build" / "stub_cells.spice"
    netlist.parent.mkdir(exist_ok=True)
    netlist.write_text((ROOT / "spice" / "sar_dac.spice").read_text())
    params = measure(netlist.parent, netlist, netlist, temps[corner])
    write(argv[1], params, f"python3 benches/blockparams_stub.py {argv[1]} {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
