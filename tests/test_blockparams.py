import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blockparams  # noqa: E402
from blockparams import ParamsError  # noqa: E402


def distinct_params():
    return {name: (index + 1) * 1.234567891e-15 for index, name in enumerate(blockparams.NAMES)}


# parameter file

def test_round_trip(tmp_path):
    params = distinct_params()
    params["sar_cmp_offset"] = -3.1e-3
    blockparams.write(tmp_path / "params.txt", params)
    assert blockparams.read(tmp_path / "params.txt") == params
    text = (tmp_path / "params.txt").read_text()
    for name in blockparams.ESTIMATED:
        assert f"# estimated: {name}\n" in text
    assert "# estimated: ota1_gain" not in text


def test_write_refuses_missing_unknown_and_nan(tmp_path):
    params = distinct_params()
    del params["ci2"]
    with pytest.raises(ParamsError, match="ci2"):
        blockparams.write(tmp_path / "params.txt", params)
    with pytest.raises(ParamsError, match="bogus"):
        blockparams.write(tmp_path / "params.txt", {**distinct_params(), "bogus": 1.0})
    with pytest.raises(ParamsError, match="nan"):
        blockparams.write(tmp_path / "params.txt", {**distinct_params(), "vcm": float("nan")})


def written(tmp_path, edit):
    blockparams.write(tmp_path / "params.txt", distinct_params())
    lines = (tmp_path / "params.txt").read_text().splitlines()
    (tmp_path / "params.txt").write_text("\n".join(edit(lines)) + "\n")
    return tmp_path / "params.txt"


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("c21 ")], "missing c21"),
    (lambda lines: lines + ["c13 = 1e-15"], "unknown name c13"),
    (lambda lines: lines + ["vcm = 0.5"], "vcm given twice"),
    (lambda lines: [line.replace("vref = ", "vref ") for line in lines], "not 'name = value'"),
    (lambda lines: [line.replace("=", ":") if line.startswith("vcmi") else line for line in lines],
     "not 'name = value'"),
    (lambda lines: ["ota1_gain = sixty" if line.startswith("ota1_gain") else line for line in lines],
     "not a number"),
    (lambda lines: ["ota1_gain = inf" if line.startswith("ota1_gain") else line for line in lines], "inf"),
    (lambda lines: lines + ["# estimated: ota1_gain"], "not an estimated figure"),
])
def test_read_refuses(tmp_path, edit, message):
    with pytest.raises(ParamsError, match=message):
        blockparams.read(written(tmp_path, edit))


def test_read_missing_file(tmp_path):
    with pytest.raises(ParamsError, match="no such file"):
        blockparams.read(tmp_path / "absent.txt")


# netlist reading

def test_numbers():
    assert blockparams.number("5.77u") == pytest.approx(5.77e-6)
    assert blockparams.number("30f") == pytest.approx(30e-15)
    assert blockparams.number("1meg") == pytest.approx(1e6)
    assert blockparams.number("1m") == pytest.approx(1e-3)
    assert blockparams.number("{cw}", {"cw": 2.04e-6}) == pytest.approx(2.04e-6)
    with pytest.raises(ParamsError):
        blockparams.number("{cw * 2}", {"cw": 1.0})
    with pytest.raises(ParamsError):
        blockparams.number("wide")


NETLIST = """* cells
.subckt half top bot cw=3u
xc top bot cap_cmim w={cw} l={cw}
xm bot g 0 0 sg13_lv_nmos w=1u l=0.13u
.ends half
.subckt pair a b c
xh1 a b half cw=5u
xh2 a c half
+ cw=2u
xbig a 0 cap_cmim w=10u l=20u m=2
cwire a 0 15f
.ends pair
"""


def test_instances_through_levels():
    circuits = blockparams.subcircuits(NETLIST)
    assert blockparams.cmim_instances(circuits, "pair") == [
        ("xh1.xc", pytest.approx(5e-6), pytest.approx(5e-6), 1),
        ("xh2.xc", pytest.approx(2e-6), pytest.approx(2e-6), 1),
        ("xbig", pytest.approx(10e-6), pytest.approx(20e-6), 2),
    ]
    assert blockparams.cmim_instances(circuits, "half") == [
        ("xc", pytest.approx(3e-6), pytest.approx(3e-6), 1)]
    assert blockparams.plain_capacitors(circuits, "pair") == {"cwire": pytest.approx(15e-15)}


def test_garbled_netlists():
    with pytest.raises(ParamsError, match="defined twice"):
        blockparams.subcircuits(NETLIST + NETLIST)
    with pytest.raises(ParamsError, match="without w and l"):
        blockparams.cmim_instances(blockparams.subcircuits(NETLIST.replace(" l={cw}", "")), "pair")
    with pytest.raises(ParamsError, match="spaces"):
        blockparams.subcircuits(NETLIST.replace("cw=5u", "cw = 5u"))


def project_circuits():
    text = "".join((ROOT / "spice" / f"{cell}.spice").read_text() + "\n" for cell in blockparams.CELLS)
    return blockparams.converter_circuits(text)


def test_roles_of_the_project():
    roles = blockparams.capacitor_roles(project_circuits())
    assert len(roles) == 8 + 1 + 32 + 4 + 2 + 32 + 4 + 2
    sizes = {(name, path): (width, length) for name, _, path, width, length, _ in roles}
    # C21 is the sixteen units of each side, summed within the side
    assert sorted({group for name, group, *_ in roles if name == "c21"}) == [0, 1]
    assert sizes[("c21", "xs2.xc21n15")] == (pytest.approx(2.04e-6), pytest.approx(2.04e-6))
    assert sizes[("sar_unit_3", "xsar.xdac.xu3.xc")] == (pytest.approx(5e-6), pytest.approx(5e-6))
    assert sizes[("c11n_13", "xs1.xcln1")] == (pytest.approx(5.77e-6), pytest.approx(5.77e-6))
    assert sizes[("c22", "xs2.xfn.xcb")] == (pytest.approx(2.04e-6), pytest.approx(2.04e-6))
    assert sizes[("ci1", "xs1.xcip")] == (pytest.approx(32.66e-6), pytest.approx(32.66e-6))


def test_loads_of_the_project():
    circuits = project_circuits()
    first = blockparams.amplifier_load(circuits, "xs1", {"p": "0", "n": "0"}).splitlines()
    assert sum(line.startswith("xinp") for line in first) == 18
    assert "cwirep retn 0 4.5e-14" in first
    assert "cwireoutp outp 0 5e-14" in first
    second = blockparams.amplifier_load(circuits, "xs2", {"p": "botp", "n": "botn"}).splitlines()
    assert sum(line.startswith("xinn") for line in second) == 18
    assert "xinn0 retp botn cap_cmim w=2.04e-06 l=2.04e-06" in second
    assert any("loop_comparator" in line for line in second)


def test_measure_needs_every_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text()
                               for cell in blockparams.CELLS if cell != "ota2"))
    with pytest.raises(ParamsError, match="lacks ota2"):
        blockparams.measure(tmp_path, tmp_path / "header.spice", netlist, 27)


# measurements

def test_crossing():
    x = np.linspace(-1, 1, 41)
    assert blockparams.crossing(x, 3 * (x - 0.123)) == pytest.approx(0.123)
    assert blockparams.crossing(x, -3 * (x + 0.4)) == pytest.approx(-0.4)
    with pytest.raises(ParamsError, match="2 crossings"):
        blockparams.crossing(x, x ** 2 - 0.25)
    with pytest.raises(ParamsError, match="0 crossings"):
        blockparams.crossing(x, x + 5)


def tanh_stage(vin, gain, high, low):
    """Output that saturates at +high and -low with small-signal gain `gain`."""
    return np.where(vin >= 0, high * np.tanh(gain * vin / high), low * np.tanh(gain * vin / low))


def test_swing_of_a_tanh():
    vin = np.linspace(-2e-3, 2e-3, 4001) + 37e-6
    vout = tanh_stage(vin - 37e-6, 2000, 0.5, 0.5)
    # the gain falls to half where tanh^2 = 1/2, at 0.5 / sqrt(2)
    assert blockparams.swing(vin, vout, 2000) == pytest.approx(0.5 / math.sqrt(2), rel=2e-3)


@pytest.mark.parametrize("high, low", [(0.6, 0.4), (0.4, 0.6)])
def test_swing_takes_the_smaller_side(high, low):
    vin = np.linspace(-2e-3, 2e-3, 4001)
    vout = tanh_stage(vin, 2000, high, low)
    assert blockparams.swing(vin, vout, 2000) == pytest.approx(0.4 / math.sqrt(2), rel=2e-3)


def test_swing_refuses():
    vin = np.linspace(-2e-3, 2e-3, 4001)
    vout = tanh_stage(vin, 2000, 0.5, 0.5)
    with pytest.raises(ParamsError, match="under half"):
        blockparams.swing(vin, vout, 5000)
    with pytest.raises(ParamsError, match="end of the sweep"):
        blockparams.swing(vin[1900:2100], vout[1900:2100], 2000)
    with pytest.raises(ParamsError, match="rising"):
        blockparams.swing(vin[::-1], vout[::-1], 2000)


def single_pole_loop(frequency, gain, pole, feedback):
    open_loop = gain / (1 + 1j * frequency / pole)
    return open_loop, feedback * open_loop


def test_noise_bandwidth_of_a_single_pole():
    frequency = np.logspace(2, 13, 1101)
    open_loop, loop = single_pole_loop(frequency, 3000, 10e3, 0.4)
    closed_pole = 10e3 * (1 + 0.4 * 3000)
    assert blockparams.noise_bandwidth(frequency, open_loop, loop) == pytest.approx(
        math.pi / 2 * closed_pole, rel=1e-2)


def test_noise_bandwidth_ignores_low_frequency_leakage():
    frequency = np.logspace(2, 13, 1101)
    open_loop, loop = single_pole_loop(frequency, 3000, 10e3, 0.4)
    leaky = loop * (1j * frequency / 2e3) / (1 + 1j * frequency / 2e3)
    assert blockparams.noise_bandwidth(frequency, open_loop, leaky) == pytest.approx(
        math.pi / 2 * 10e3 * 1201, rel=1e-2)


def test_noise_bandwidth_ignores_the_feedthrough_floor():
    frequency = np.logspace(2, 13, 1101)
    open_loop, loop = single_pole_loop(frequency, 3000, 10e3, 0.4)
    assert blockparams.noise_bandwidth(frequency, open_loop + 1e-3, loop) == pytest.approx(
        math.pi / 2 * 10e3 * 1201, rel=1e-2)


def test_noise_bandwidth_refuses():
    for frequency in (np.logspace(2, 8, 601), np.logspace(6, 13, 701)):
        open_loop, loop = single_pole_loop(frequency, 3000, 10e3, 0.4)
        with pytest.raises(ParamsError, match="does not cover"):
            blockparams.noise_bandwidth(frequency, open_loop, loop)
    frequency = np.logspace(2, 13, 1101)
    open_loop, loop = single_pole_loop(frequency, 3000, 10e3, 0.4)
    with pytest.raises(ParamsError, match="does not cross"):
        blockparams.noise_bandwidth(frequency, open_loop, loop * 1e-9)
    with pytest.raises(ParamsError, match="still at"):
        blockparams.noise_bandwidth(frequency, open_loop + 0.1, loop)


def test_white_floor_and_flicker():
    frequency = np.logspace(2, 9, 71)
    density = np.sqrt(6e-16 + 4e-11 / frequency)
    floor, flicker = blockparams.white_floor(frequency, density, 1e3, 5e6)
    assert floor == pytest.approx(6e-16, rel=1e-3)
    assert flicker == pytest.approx(4e-11, rel=1e-3)
    with pytest.raises(ParamsError, match="fewer than five"):
        blockparams.white_floor(frequency, density, 2e9, 3e9)


def test_slew_rate_after_a_jump():
    time = np.linspace(0, 200e-9, 4001)
    start = 21e-9
    # the output jumps by 0.3 V at the step, then falls at 12 V/us for 0.6 V and stays
    ramp = np.clip(0.3 - 12e6 * (time - start), -0.3, 0.3)
    vout = np.where(time < start, 0.0, ramp)
    assert blockparams.slew_rate(time, vout, start) == pytest.approx(12e6, rel=5e-3)
    assert blockparams.slew_rate(time, -vout, start) == pytest.approx(12e6, rel=5e-3)
    with pytest.raises(ParamsError, match="does not move"):
        blockparams.slew_rate(time, np.zeros_like(time), start)


def test_regeneration_tau():
    time = np.linspace(0, 2e-9, 2001)
    start = 0.5e-9
    difference = np.where(time < start, 1e-6, 1e-6 * np.exp((time - start) / 60e-12))
    assert blockparams.regeneration_tau(time, -difference, start) == pytest.approx(60e-12, rel=1e-2)
    with pytest.raises(ParamsError, match="never rises"):
        blockparams.regeneration_tau(time, np.full_like(time, 1e-6), start)


def test_comparator_noise():
    assert blockparams.comparator_noise(1e-16, 50e-12) == pytest.approx(math.sqrt(1e-16 / 200e-12))
    with pytest.raises(ParamsError):
        blockparams.comparator_noise(-1e-16, 50e-12)


def test_figure_from_a_log():
    log = "vcm_out = 4.99945e-01\nnoise\ncap3 = 3.83e-14\ncap3 = 3.84e-14\n"
    assert blockparams.figure(log, "vcm_out") == pytest.approx(0.499945)
    with pytest.raises(ParamsError, match="2 values"):
        blockparams.figure(log, "cap3")
    with pytest.raises(ParamsError, match="0 values"):
        blockparams.figure(log, "vocm_out")


def test_fill_leaves_nothing_out():
    with pytest.raises(ParamsError, match="not filled in"):
        blockparams.fill("blockparams_refgen.sp", header="h.spice", netlist="n.spice")


# the capacitance deck, on the kit's own models

def caps_header(path, seed, mismatch):
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    corner = "cap_typ_mismatch" if mismatch else "cap_typ"
    path.write_text(f".lib {models / 'cornerCAP.lib'} {corner}\n.option seed={seed}\n.temp 27\n"
                    ".param vdd=1.2\n.param vref=1.0\n")
    return path


def caps(tmp_path, seed, mismatch):
    folder = tmp_path / f"seed{seed}_{mismatch}"
    folder.mkdir()
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text() + "\n"
                               for cell in blockparams.CELLS))
    runner = blockparams.Runner(folder, caps_header(folder / "header.spice", seed, mismatch), netlist)
    return blockparams.capacitances(runner, blockparams.converter_circuits(netlist.read_text()))


def test_caps_deck_typical(tmp_path):
    values = caps(tmp_path, 1, False)
    # area 1.5 fF/um2 and perimeter 40 aF/um of the kit's card
    assert values["sar_unit_5"] == pytest.approx(1.5e-15 * 25 + 40e-18 * 20, rel=1e-4)
    assert values["ci1"] == pytest.approx(1.5e-15 * 32.66 ** 2 + 40e-18 * 4 * 32.66, rel=1e-4)
    assert values["c22"] == pytest.approx(1.5e-15 * 2.04 ** 2 + 40e-18 * 4 * 2.04, rel=1e-4)


def test_caps_deck_mismatch_differs_by_unit_and_sample(tmp_path):
    first, second = caps(tmp_path, 1, True), caps(tmp_path, 2, True)
    units = [first[f"sar_unit_{index}"] for index in range(8)]
    assert len(set(units)) == 8
    assert all(abs(value / 38.3e-15 - 1) < 0.01 for value in units)
    assert any(first[name] != second[name] for name in first)
