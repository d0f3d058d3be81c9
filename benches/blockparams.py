#!/usr/bin/env python3
"""Block parameters of the real-number model, simulated at the corner and sample of the run."""

import math
import os
import pathlib
import re
import resource
import shutil
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import coreloads  # noqa: E402
import ota_measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

AMPLIFIER_FIGURES = ("gain", "ugbw", "slew", "swing", "noise", "noise_bw")
NAMES = (
    ["temp_k", "vref", "vcm", "vcmi", "vocm"]
    + [f"sar_unit_{index}" for index in range(8)]
    + ["sar_half", "sar_top_par", "sar_cmp_offset", "sar_cmp_noise"]
    + [f"c11p_{index}" for index in range(16)]
    + [f"c11n_{index}" for index in range(16)]
    + ["c12", "ci1", "c21", "c22", "ci2"]
    + [f"ota1_{figure}" for figure in AMPLIFIER_FIGURES]
    + [f"ota2_{figure}" for figure in AMPLIFIER_FIGURES]
    + ["loop_cmp_offset", "loop_cmp_noise"]
)

# ngspice has no periodic noise analysis and its devices are silent in transient, so
# every noise figure is a .noise floor of a block frozen in one phase, over a bandwidth
# worked out for that phase. The amplifier floors leave their flicker out, and the
# run log gives its coefficient.
ESTIMATED = frozenset({"ota1_noise", "ota1_noise_bw", "ota2_noise", "ota2_noise_bw",
                       "sar_cmp_noise", "loop_cmp_noise"})

CELLS = ("ota1", "ota2", "bias", "refgen", "fbdac", "sar_dac", "sar_comparator", "loop_comparator")
LEVELS = ("sar_core", "dsm_stage1", "dsm_stage2", "rakezoom")
CLOCK_HZ = 2e6
PROBE_HZ = 1e6
PRECISE = "method=gear reltol=1e-4 abstol=1e-11"
# a transient that stops on a small timestep is tried once more with trap
TRANSIENT = [PRECISE, "method=trap reltol=1e-4 abstol=1e-11"]



def capacitor_paths():
    """Instances, by their path in rakezoom, that each figure is measured on.

    Each figure is the mean of its groups, and a group the sum of its instances, so
    C21 is the sixteen units of one side and c12 one feedback half.
    """
    paths = {f"sar_unit_{index}": [[f"xsar.xdac.xu{index}.xc"]] for index in range(8)}
    paths["sar_half"] = [["xsar.xdac.xch"]]
    for side in "pn":
        for index in range(8):
            paths[f"c11{side}_{index}"] = [[f"xs1.xh{side}{index}.xc"]]
        for index in range(4):
            paths[f"c11{side}_{8 + index}"] = [[f"xs1.xch{side}{index}"]]
            paths[f"c11{side}_{12 + index}"] = [[f"xs1.xcl{side}{index}"]]
    paths["c12"] = [["xs1.xfp.xca"], ["xs1.xfp.xcb"], ["xs1.xfn.xca"], ["xs1.xfn.xcb"]]
    paths["ci1"] = [["xs1.xcip"], ["xs1.xcin"]]
    paths["c21"] = [[f"xs2.xc21{side}{unit}" for unit in range(16)] for side in "pn"]
    paths["c22"] = [["xs2.xfp.xca"], ["xs2.xfp.xcb"], ["xs2.xfn.xca"], ["xs2.xfn.xcb"]]
    paths["ci2"] = [["xs2.xcip"], ["xs2.xcin"]]
    return paths


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
VALUE_LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)$")
ESTIMATE_LINE = re.compile(r"^#\s*estimated:\s*(\S+)$")


class ParamsError(Exception):
    pass


# parameter file

def write(path, params):
    unknown = sorted(set(params) - set(NAMES))
    missing = [name for name in NAMES if name not in params]
    if unknown or missing:
        raise ParamsError(f"unknown {unknown}, missing {missing}")
    lines = []
    for name in NAMES:
        value = float(params[name])
        if not math.isfinite(value):
            raise ParamsError(f"{name} is {value}")
        lines.append(f"{name} = {value!r}")
    lines += [f"# estimated: {name}" for name in NAMES if name in ESTIMATED]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("#"):
            estimate = ESTIMATE_LINE.match(line)
            if estimate and estimate[1] not in ESTIMATED:
                raise ParamsError(f"{path}:{number}: {estimate[1]} is not an estimated figure")
            continue
        match = VALUE_LINE.match(line)
        if not match:
            raise ParamsError(f"{path}:{number}: not 'name = value': {line!r}")
        name, text = match.groups()
        if name not in NAMES:
            raise ParamsError(f"{path}:{number}: unknown name {name}")
        if name in params:
            raise ParamsError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise ParamsError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ParamsError(f"{path}:{number}: {name} is {text}")
        params[name] = value
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ParamsError(f"{path}: missing {', '.join(missing)}")
    return params


# netlist reading

def number(text, scope=None):
    """A SPICE value with its suffix, or a parameter of the enclosing subcircuit."""
    text = text.strip().lower()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1].strip()
    if scope and text in scope:
        return scope[text]
    match = NUMBER.match(text)
    if not match:
        raise ParamsError(f"not a value: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def subcircuits(text):
    """Ports, default parameters and element lines of each .subckt in the text."""
    lines = []
    for raw in text.lower().splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ParamsError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    circuits = {}
    current = None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None or len(tokens) < 2:
                raise ParamsError(f"nested or empty .subckt: {line!r}")
            name = tokens[1]
            if name in circuits:
                raise ParamsError(f"{name} defined twice")
            defaults = dict(token.split("=", 1) for token in tokens[2:] if "=" in token)
            current = circuits[name] = {"defaults": defaults, "elements": []}
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and not tokens[0].startswith("."):
            if "=" in tokens:
                raise ParamsError(f"spaces around '=': {line!r}")
            current["elements"].append(tokens)
    return circuits


def cmim_instances(circuits, top, scope=None, prefix=""):
    """(path, w, l, m) of every cap_cmim under top; subcircuits not in the text are left out."""
    circuit = circuits[top]
    inner = {key: number(value) for key, value in circuit["defaults"].items()}
    inner.update(scope or {})
    found = []
    for tokens in circuit["elements"]:
        if not tokens[0].startswith("x"):
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        model = positional[-1]
        path = prefix + tokens[0]
        if model == "cap_cmim":
            if "w" not in params or "l" not in params:
                raise ParamsError(f"{path}: cap_cmim without w and l")
            found.append((path, number(params["w"], inner), number(params["l"], inner),
                          int(number(params.get("m", "1"), inner))))
        elif model in circuits:
            values = {key: number(value, inner) for key, value in params.items()}
            found += cmim_instances(circuits, model, values, path + ".")
    return found


def plain_capacitors(circuits, cell):
    """Values of the C elements (wire loads) of one subcircuit, by element name."""
    if cell not in circuits:
        raise ParamsError(f"no subcircuit {cell}")
    return {tokens[0]: number(tokens[3]) for tokens in circuits[cell]["elements"]
            if tokens[0].startswith("c") and len(tokens) >= 4}


def converter_circuits(netlist_text):
    """The netlist's cells with the schematic levels above them, as ngspice would read them."""
    text = netlist_text
    for level in LEVELS:
        if f".subckt {level} " not in netlist_text.lower():
            text += "\n" + (ROOT / "spice" / f"{level}.spice").read_text()
    return subcircuits(text)


def capacitor_roles(circuits):
    """(figure, group, path, w, l, m) for each instance that a capacitance figure is measured on."""
    built = {path: (w, length, count) for path, w, length, count in cmim_instances(circuits, "rakezoom")}
    roles = []
    for name, groups in capacitor_paths().items():
        for group, paths in enumerate(groups):
            for path in paths:
                if path not in built:
                    raise ParamsError(f"no cap_cmim {path} in the converter for {name}")
                roles.append((name, group, path) + built[path])
    return roles


# measurements

def crossing(x, y, level=0.0):
    """The one x where y crosses level, interpolated; none or several fail."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - level
    signs = np.sign(y)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    exact = np.nonzero(signs == 0)[0]
    if len(changes) + len(exact) != 1:
        raise ParamsError(f"{len(changes) + len(exact)} crossings of {level:g}, expected one")
    if len(exact):
        return float(x[exact[0]])
    index = changes[0]
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def swing(vin, vout, gain):
    """Largest output either side of zero over which the incremental gain stays above gain / 2."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(vin) < 5 or len(vin) != len(vout) or np.any(np.diff(vin) <= 0):
        raise ParamsError("the sweep needs at least five rising points")
    if gain <= 0:
        raise ParamsError(f"reference gain {gain}")
    slope = np.gradient(vout, vin)
    centre = int(np.argmin(np.abs(vout)))
    if slope[centre] < gain / 2:
        raise ParamsError(f"gain {slope[centre]:.4g} at zero output, under half of {gain:.4g}")
    high = centre
    while high + 1 < len(vin) and slope[high + 1] >= gain / 2:
        high += 1
    low = centre
    while low > 0 and slope[low - 1] >= gain / 2:
        low -= 1
    if high == len(vin) - 1 or low == 0:
        raise ParamsError("the gain stays above half at the end of the sweep")
    top = np.interp(gain / 2, [slope[high + 1], slope[high]], [vout[high + 1], vout[high]])
    bottom = np.interp(gain / 2, [slope[low - 1], slope[low]], [vout[low - 1], vout[low]])
    if top <= 0 or bottom >= 0:
        raise ParamsError(f"output range {bottom:.4g} to {top:.4g} V does not span zero")
    return float(min(top, -bottom))


def noise_bandwidth(frequency, open_loop, loop_gain):
    """Noise bandwidth in Hz of the closed loop A / (1 + T).

    The closed loop is taken as flat below a hundredth of the loop's unity-gain frequency,
    where the cut testbench's gate leakage would otherwise raise its gain, and is normalised
    to its gain there. It is integrated up to a hundred times that frequency, because the
    capacitive feedthrough from the driven gates leaves a floor above it that the
    amplifier's own noise does not see.
    """
    frequency = np.asarray(frequency, dtype=float)
    open_loop = np.asarray(open_loop, dtype=complex)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) < 3 or len(frequency) != len(open_loop) or np.any(np.diff(frequency) <= 0):
        raise ParamsError("frequency not rising")
    magnitude = np.abs(loop_gain)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ParamsError("the loop gain does not cross unity")
    upper = below[0]
    share = math.log(magnitude[upper - 1]) / (math.log(magnitude[upper - 1]) - math.log(magnitude[upper]))
    unity = frequency[upper - 1] * (frequency[upper] / frequency[upper - 1]) ** share
    low, high = unity / 100, unity * 100
    if low < frequency[0] or high > frequency[-1]:
        raise ParamsError(f"the sweep does not cover {low:.3g} to {high:.3g} Hz")
    closed = np.abs(open_loop / (1 + loop_gain))

    def at(point):
        return np.exp(np.interp(math.log(point), np.log(frequency), np.log(closed)))

    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    power = (np.concatenate([[at(low)], closed[inside], [at(high)]]) / at(low)) ** 2
    if power[-1] > 1e-3:
        raise ParamsError(f"the closed loop is still at {power[-1]:.2g} of its power at {high:.3g} Hz")
    return float(low + np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)))


def white_floor(frequency, density, low, high):
    """White floor a (V^2/Hz) and flicker coefficient b (V^2) of a + b / f fitted to a noise
    density in V/sqrt(Hz), each point weighted by its own power."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 5:
        raise ParamsError(f"fewer than five points from {low:g} to {high:g} Hz")
    if np.any(power[band] <= 0):
        raise ParamsError("noise power not positive")
    basis = np.stack([1 / power[band], 1 / (frequency[band] * power[band])], axis=1)
    (floor, flicker), *_ = np.linalg.lstsq(basis, np.ones(np.count_nonzero(band)), rcond=None)
    if floor <= 0 or flicker < 0:
        raise ParamsError(f"floor {floor:.3g} and flicker {flicker:.3g} do not fit a + b/f")
    return float(floor), float(flicker)


def slew_rate(time, vout, start):
    """Mean rate (V/s) at which vout covers 20 to 80% of its move from start to the end of the run."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    after = time >= start
    if np.count_nonzero(after) < 10:
        raise ParamsError("too few points after the step")
    time, vout = time[after], vout[after]
    first, last = vout[0], vout[-1]
    if abs(last - first) == 0:
        raise ParamsError("the output does not move")
    share = (vout - first) / (last - first)

    def reached(level):
        index = np.nonzero(share >= level)[0]
        if len(index) == 0 or index[0] == 0:
            raise ParamsError(f"the output never passes {level:.0%} of its move")
        index = index[0]
        return np.interp(level, share[index - 1:index + 1], time[index - 1:index + 1])

    return float(0.6 * abs(last - first) / (reached(0.8) - reached(0.2)))


def regeneration_tau(time, difference, start, low=10e-3, high=100e-3):
    """Time constant of exponential growth of |difference| from low to high after start."""
    time = np.asarray(time, dtype=float)
    size = np.abs(np.asarray(difference, dtype=float))
    after = time >= start
    time, size = time[after], size[after]

    def first_above(level):
        index = np.nonzero(size >= level)[0]
        if len(index) == 0 or index[0] == 0:
            raise ParamsError(f"the difference never rises through {level:g} V after {start:g} s")
        pair = slice(index[0] - 1, index[0] + 1)
        return np.interp(math.log(level), np.log(size[pair] + 1e-30), time[pair])

    span = first_above(high) - first_above(low)
    if span <= 0:
        raise ParamsError("no growth between the levels")
    return float(span / math.log(high / low))


def comparator_noise(floor, tau):
    """rms input noise of a latch whose input pair has the white floor (V^2/Hz) over the
    noise bandwidth 1 / (4 tau) of its regeneration."""
    if floor <= 0 or tau <= 0:
        raise ParamsError(f"floor {floor} and tau {tau}")
    return math.sqrt(floor / (4 * tau))


def figure(log, name):
    """Value of 'name = number' in an ngspice log, printed exactly once."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ParamsError(f"{name}: {len(found)} values in the log")
    return float(found[0])


# decks

def fill(template, **values):
    text = (BENCHES / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise ParamsError(f"{template}: {sorted(set(left))} not filled in")
    return text


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder) / "blockparams"
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist).resolve()

    def run(self, name, template, attempts=(PRECISE,), **values):
        """Run one deck in its own folder, print its CPU time and return the folder and log."""
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(BENCHES / "spiceinit", folder / ".spiceinit")
        before = cpu_seconds()
        log = spicerun.run(folder, name, lambda options: fill(
            template, header=self.header, netlist=self.netlist, options=options, name=name, **values),
            list(attempts))
        print(f"blockparams: {name} took {cpu_seconds() - before:.1f} s of CPU")
        return folder, log


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cmim_line(name, plus, minus, width, length, count=1):
    multiple = f" m={count}" if count != 1 else ""
    return f"{name} {plus} {minus} cap_cmim w={width:.6g} l={length:.6g}{multiple}"


def references(runner, half):
    # the sixteen halves at rest on vref in p2 each go from the input common mode to vref,
    # and about one feedback half a clock goes from vssa to vref
    load = CLOCK_HZ * half * (16 * 0.5 + 1.0)
    _, log = runner.run("refgen", "blockparams_refgen.sp", vref_load=f"{load:.4g}")
    return {"vref": figure(log, "vref_pin"), "vcm": figure(log, "vcm_out"),
            "vcmi": figure(log, "vcmi_out"), "vocm": figure(log, "vocm_out")}


def capacitances(runner, circuits):
    roles = capacitor_roles(circuits)
    instances, prints = [], []
    for index, (_, _, _, width, length, count) in enumerate(roles):
        instances.append(f"vcap{index} plate{index} 0 0")
        instances.append(cmim_line(f"xcap{index}", "drive", f"plate{index}", width, length, count))
        prints.append(f"let cap{index} = imag(i(vcap{index})) / (2 * pi * {PROBE_HZ:g})")
        prints.append(f"print cap{index}")
    _, log = runner.run("caps", "blockparams_caps.sp", instances="\n".join(instances),
                        prints="\n".join(prints), frequency=f"{PROBE_HZ:g}")
    groups = {}
    for index, (name, group, *_) in enumerate(roles):
        groups.setdefault(name, {}).setdefault(group, []).append(figure(log, f"cap{index}"))
    return {name: float(np.mean([sum(found) for found in by_group.values()])) for name, by_group in groups.items()}


def vx_parasitic(runner, netlist_text, vcm):
    bottoms = [f"vbot{index} xcore.xdac.xu{index}.bot 0 {vcm:.6g}" for index in range(8)]
    bottoms.append("vbothalf xcore.xdac.hbot 0 {vref}")
    array = " + ".join([f"imag(i(vbot{index}))" for index in range(8)] + ["imag(i(vbothalf))"])
    _, log = runner.run("vx", "blockparams_vx.sp",
                        levels=spicerun.level_includes(ROOT, netlist_text, ["sar_core"]),
                        loads=coreloads.lines("xcore", netlist_text), bottoms="\n".join(bottoms),
                        array=array, vcm=f"{vcm:.6g}", frequency=f"{PROBE_HZ:g}")
    total, array_value = figure(log, "total"), figure(log, "array")
    if not 0 < array_value < total:
        raise ParamsError(f"vx total {total:.4g} F against the array's {array_value:.4g} F")
    return total - array_value


def amplifier_load(circuits, stage, bottoms):
    """Lines for the integrator capacitors, summing-node and output loads of one stage in p2.

    retn is the p side's summing node (the amplifier's inn) and retp the n side's.
    """
    built = {path: (w, length, count) for path, w, length, count in cmim_instances(circuits, "rakezoom")}
    wires = plain_capacitors(circuits, "dsm_stage1" if stage == "xs1" else "dsm_stage2")
    between = plain_capacitors(circuits, "rakezoom")
    node = {"p": "retn", "n": "retp"}
    output = {"p": "outp", "n": "outn"}
    lines = []
    for side in "pn":
        feedback = built.get(f"{stage}.xci{side}")
        if feedback is None:
            raise ParamsError(f"no {stage}.xci{side}")
        lines.append(cmim_line(f"xci{side}", node[side], output[side], *feedback))
        if stage == "xs1":
            pattern, expected = rf"xs1\.(xh{side}\d+\.xc|xc[hl]{side}\d+|xf{side}\.xc[ab])", 18
        else:
            pattern, expected = rf"xs2\.(xc21{side}\d+|xf{side}\.xc[ab])", 18
        inputs = [path for path in built if re.fullmatch(pattern, path)]
        if len(inputs) != expected:
            raise ParamsError(f"{len(inputs)} input capacitors on the {side} side of {stage}, "
                              f"expected {expected}")
        for index, path in enumerate(inputs):
            lines.append(cmim_line(f"xin{side}{index}", node[side], bottoms[side], *built[path]))
        try:
            summing = wires[f"cwt{side}"] + wires[f"cws{side}"]
            loaded = wires[f"cwo{side}"] + between[f"cwx{1 if stage == 'xs1' else 2}{side}"]
        except KeyError as missing:
            raise ParamsError(f"no wire load {missing} for {stage}") from None
        lines.append(f"cwire{side} {node[side]} 0 {summing:.6g}")
        lines.append(f"cwireout{side} {output[side]} 0 {loaded:.6g}")
    if stage == "xs2":
        lines += ["* loop comparator on the outputs, in reset as in p2",
                  "xcomparator outp outn cmpclk cmpen cmpset cmpv vdda vssa loop_comparator",
                  "vcmpclk cmpclk 0 0", "vcmpen cmpen 0 {vdd}", "vcmpset cmpset 0 0"]
    return "\n".join(lines)


def amplifier(runner, circuits, ota, stage, refs):
    common = {"ota": ota, "vcmi": f"{refs['vcmi']:.6g}", "vocm": f"{refs['vocm']:.6g}"}
    folder, log = runner.run(f"{ota}_loop", "blockparams_ota.sp", span="1m", step="5u",
                             load=amplifier_load(circuits, stage, {"p": "0", "n": "0"}), **common)
    frequency, responses = ota_measure.complex_columns(folder / f"{ota}_loop_ac.dat")
    open_loop = ota_measure.loop_figures(frequency, responses["open"])
    loop = ota_measure.loop_figures(frequency, responses["returned"])
    gain = 10 ** (open_loop["gain_db"] / 20)
    sweep_in, sweep = ota_measure.real_columns(folder / f"{ota}_loop_dc.dat")
    noise_frequency, noise = ota_measure.real_columns(folder / f"{ota}_loop_noise.dat")
    ugbw = open_loop["ugbw_mhz"] * 1e6
    floor, flicker = white_floor(noise_frequency, noise["inoise_spectrum"], 1e3, ugbw / 4)
    print(f"blockparams: {ota} input offset {figure(log, 'input_offset') * 1e3:.3f} mV, "
          f"loop {loop['ugbw_mhz']:.2f} MHz at {loop['pm_deg']:.1f} deg, "
          f"flicker {flicker:.3g} V^2 (corner {flicker / floor / 1e3:.1f} kHz), not in {ota}_noise")

    start, edge, stop, step = 20e-9, 1e-9, 150e-9, 0.5
    vcm = refs["vcm"]
    folder, _ = runner.run(f"{ota}_step", "blockparams_step.sp", TRANSIENT,
                           load=amplifier_load(circuits, stage, {"p": "botp", "n": "botn"}),
                           vcm=f"{vcm:.6g}", start=f"{start:g}", end=f"{start + edge:g}",
                           stop=f"{stop:g}", step=f"{step:g}", bottom_high=f"{vcm + step / 2:.6g}",
                           bottom_low=f"{vcm - step / 2:.6g}", **common)
    time, step_columns = ota_measure.real_columns(folder / f"{ota}_step_step.dat")
    return {
        f"{ota}_gain": gain,
        f"{ota}_ugbw": ugbw,
        f"{ota}_slew": slew_rate(time, step_columns["vod"], start + edge),
        f"{ota}_swing": swing(sweep_in, sweep["vod"], gain),
        f"{ota}_noise": floor,
        f"{ota}_noise_bw": noise_bandwidth(frequency, responses["open"], responses["returned"]),
    }


COMPARATORS = {
    "sar_cmp": {
        "title": "sar_comparator",
        "dut": "xdut neg pos clk out vdda 0 sar_comparator",
        "source": "20k",
        # the array's capacitance on each input, so that the kickback lands as it does on vx and vr
        "input_load": "xloadpos pos 0 cap_cmim w=5u l=5u m=9\nxloadneg neg 0 cap_cmim w=5u l=5u m=9",
    },
    "loop_cmp": {
        "title": "loop_comparator",
        # en is latched while clk is low, so with clk held high the operating point must be
        # told which state the latch holds, or it may find the clock gate shut
        "dut": "xdut pos neg clk en vset out vdda 0 loop_comparator\nven en 0 {vdd}\nvvset vset 0 0\n"
               ".nodeset v(xdut.enb)=0",
        "source": "2k",
        "input_load": "",
    },
}
BISECTION_RANGE = 0.03
BISECTION_STEPS = 10


def comparator(runner, name, common):
    setup = COMPARATORS[name]
    folder, log = runner.run(name, "blockparams_cmp.sp", TRANSIENT, title=setup["title"],
                             dut=setup["dut"], source=setup["source"], input_load=setup["input_load"],
                             common=f"{common:.6g}", big=f"{2 * BISECTION_RANGE:g}",
                             range=f"{BISECTION_RANGE:g}", steps=BISECTION_STEPS, regen_step="10p")
    after_high, after_low = figure(log, "after_high"), figure(log, "after_low")
    resolution = 2 * BISECTION_RANGE / 2 ** BISECTION_STEPS
    for value in (after_high, after_low):
        if abs(value) > BISECTION_RANGE - 2 * resolution:
            raise ParamsError(f"{name}: offset {value:.4g} V at the end of the search range")
    time, columns = ota_measure.real_columns(folder / f"{name}_regen.dat")
    clock = columns["v(xdut.ck)"]
    edge = crossing(time, clock, np.max(clock) / 2)
    tau = regeneration_tau(time, columns["v(xdut.outp)"] - columns["v(xdut.outn)"], edge)

    folder, _ = runner.run(f"{name}_noise", "blockparams_cmp_noise.sp", title=setup["title"],
                           dut=setup["dut"], common=f"{common:.6g}")
    noise_frequency, noise = ota_measure.real_columns(folder / f"{name}_noise_noise.dat")
    floor, flicker = white_floor(noise_frequency, noise["inoise_spectrum"], 1e3, 1e9)
    print(f"blockparams: {name} offset {after_high * 1e3:.3f} mV after a high decision, "
          f"{after_low * 1e3:.3f} mV after a low one, tau {tau * 1e12:.1f} ps, "
          f"floor {floor:.3g} V^2/Hz, flicker {flicker:.3g} V^2")
    return {f"{name}_offset": (after_high + after_low) / 2, f"{name}_noise": comparator_noise(floor, tau)}


def measure(folder, header, netlist, temp_c):
    netlist_text = pathlib.Path(netlist).read_text()
    missing = [cell for cell in CELLS if f".subckt {cell} " not in netlist_text.lower()]
    if missing:
        raise ParamsError(f"the netlist lacks {', '.join(missing)}; list them in the bench's cell")
    circuits = converter_circuits(netlist_text)
    runner = Runner(folder, header, netlist)

    params = {"temp_k": float(temp_c) + 273.15}
    params.update(capacitances(runner, circuits))
    refs = references(runner, params["c12"])
    params.update(refs)
    params["sar_top_par"] = vx_parasitic(runner, netlist_text, refs["vcm"])
    params.update(amplifier(runner, circuits, "ota1", "xs1", refs))
    params.update(amplifier(runner, circuits, "ota2", "xs2", refs))
    params.update(comparator(runner, "sar_cmp", refs["vcm"]))
    params.update(comparator(runner, "loop_cmp", refs["vocm"]))
    return params


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    params = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     float(os.environ["SIGNOFF_TEMP"]))
    write(folder / "blockparams.txt", params)
    for name in NAMES:
        print(f"{name} = {params[name]:.6g}")
    spicerun.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (ParamsError, ota_measure.MeasureError, spicerun.SpiceError, KeyError, OSError) as error:
        print(f"blockparams: {error}", file=sys.stderr)
        sys.exit(1)
