"""The kit's smallest sg13_lv channel: 0.15 um of width per finger, 0.13 um of length.

The model simulates a narrower channel without a warning, so every MOS instance
of the netlists and decks is read here, with the parameters that each
subcircuit is given where it is placed.
"""

import ast
import glob
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SOURCES = ["spice/*.spice", "benches/*.sp", "benches/*/*.spice", "benches/*/*.cir"]
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIN_WIDTH = 0.15e-6
MIN_LENGTH = 0.13e-6
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    scale = SCALES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def evaluate(text, names):
    """A parameter value: a SPICE number, or an expression in braces over known names."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    try:
        tree = ast.parse(text[1:-1].strip(), mode="eval")
    except SyntaxError:
        raise NetlistError(f"not an expression: {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if names.get(node.id.lower()) is None:
                raise NetlistError(f"unknown or unreadable parameter {node.id} in {text!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else float("nan")}[type(node.op)]
        raise NetlistError(f"unsupported expression {text!r}")

    return walk(tree)


def logical_lines(text, source):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]\s|;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def split_parameters(fields, where):
    """Positional fields and name=value pairs, with spaces around '=' allowed."""
    joined = re.sub(r"\s*=\s*", "=", " ".join(fields))
    positional, named = [], {}
    for field in re.findall(r"[^\s=]+=\{[^}]*\}|[^\s=]+=\S*|\{[^}]*\}|\S+", joined):
        if "=" in field:
            name, _, value = field.partition("=")
            if not name or not value:
                raise NetlistError(f"{where}: garbled parameter {field!r}")
            named[name.lower()] = value
        else:
            if named:
                raise NetlistError(f"{where}: {field!r} after the parameters")
            positional.append(field)
    return positional, named


def read_netlists(texts):
    """Subcircuits and top-level placements of a set of netlists.

    texts maps a source name to its text. The result maps each subcircuit name
    (None for the top level) to its defaults and its body, a list of
    (where, positional fields, named parameters).
    """
    cells = {None: {"defaults": {}, "body": []}}
    for source, text in texts.items():
        current = None
        for number, line in logical_lines(text, source):
            where = f"{source}:{number}"
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if current is not None or len(fields) < 2:
                    raise NetlistError(f"{where}: unexpected .subckt")
                current = fields[1].lower()
                _, defaults = split_parameters(fields[2:], where)
                cells[current] = {"defaults": defaults, "body": []}
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends outside a subcircuit")
                current = None
            elif keyword == ".param":
                _, named = split_parameters(fields[1:], where)
                cells[None]["defaults"].update(named)
            elif keyword.startswith("x"):
                positional, named = split_parameters(fields, where)
                cells[current]["body"].append((where, positional, named))
        if current is not None:
            raise NetlistError(f"{source}: .subckt {current} without .ends")
    return cells


def evaluate_or_none(text, names):
    """A value that is not a number (a file name, say) is kept as unreadable until a device uses it."""
    try:
        return evaluate(text, names)
    except NetlistError:
        return None


def environments(cells, top_names):
    """Every set of parameter values that each subcircuit is placed with.

    A subcircuit that no netlist here places (the top level, or a block whose
    parent is written by a bench script) is taken with its defaults.
    """
    placed = {positional[-1].lower() for cell in cells.values() for _, positional, _ in cell["body"]}
    found = {name: [] for name in cells}
    pending = []
    for name, cell in cells.items():
        if name is None or name not in placed:
            values = dict(top_names)
            for key, text in cell["defaults"].items():
                values[key] = evaluate_or_none(text, values)
            found[name].append(values)
            pending.append(name)
    while pending:
        parent = pending.pop()
        for names in found[parent]:
            for where, positional, named in cells[parent]["body"]:
                child = positional[-1].lower()
                if child not in cells:
                    continue
                values = dict(top_names)
                for key, text in cells[child]["defaults"].items():
                    values[key] = evaluate_or_none(text, values)
                for key, text in named.items():
                    values[key] = evaluate_or_none(text, names)
                if values not in found[child]:
                    found[child].append(values)
                    pending.append(child)
    return found


def devices(texts, top_names=None):
    """(where, model, width per finger, length) of every sg13_lv MOS instance in every placement."""
    top_names = {key.lower(): value for key, value in (top_names or {"vdd": 1.2, "vref": 1.0}).items()}
    cells = read_netlists(texts)
    sizes = []
    for name, placements in environments(cells, top_names).items():
        for where, positional, named in cells[name]["body"]:
            model = positional[-1].lower()
            if model not in MODELS:
                continue
            if len(positional) != 6:
                raise NetlistError(f"{where}: a MOS instance needs four terminals")
            for key in ("w", "l"):
                if key not in named:
                    raise NetlistError(f"{where}: no {key}")
            for names in placements:
                width = evaluate(named["w"], names)
                length = evaluate(named["l"], names)
                fingers = evaluate(named.get("ng", "1"), names)
                if fingers < 1 or fingers != int(fingers):
                    raise NetlistError(f"{where}: ng = {fingers:g}")
                sizes.append((where, model, width / fingers, length))
    return sizes


def violations(sizes):
    found = []
    for where, model, width, length in sizes:
        if width < MIN_WIDTH * (1 - 1e-9):
            found.append(f"{where}: {model} w/ng = {width * 1e6:.4g} um")
        if length < MIN_LENGTH * (1 - 1e-9):
            found.append(f"{where}: {model} l = {length * 1e6:.4g} um")
    return found


def project_texts():
    texts = {}
    for pattern in SOURCES:
        for path in sorted(glob.glob(os.path.join(ROOT, pattern))):
            with open(path) as handle:
                texts[os.path.relpath(path, ROOT)] = handle.read()
    return texts


def test_project_devices_are_legal():
    texts = project_texts()
    sizes = devices(texts)
    mentions = sum(1 for text in texts.values() for line in text.splitlines()
                   if re.search(r"\bsg13_lv_[np]mos\b", line) and not line.lstrip().startswith("*"))
    assert len({where for where, *_ in sizes}) == mentions
    assert violations(sizes) == []


def test_narrow_switch_of_the_first_cut_is_caught():
    first_cut = """.subckt ota2_switch held other on onb vdda vssa
xn held on other vssa sg13_lv_nmos w=0.125u l=0.13u ng=1 m=1
xp held onb other vdda sg13_lv_pmos w=0.25u l=0.13u ng=1 m=1
xnd held onb held vssa sg13_lv_nmos w=0.0625u l=0.13u ng=1 m=1
xpd held on held vdda sg13_lv_pmos w=0.125u l=0.13u ng=1 m=1
.ends ota2_switch
"""
    assert len(violations(devices({"ota2.spice": first_cut}))) == 3


def test_passed_parameters_are_resolved():
    sizes = devices(project_texts())
    inverters = [width for where, model, width, _ in sizes if where.startswith("spice/phases.spice")
                 and model == "sg13_lv_pmos"]
    assert pytest.approx(4e-6) in inverters and pytest.approx(1e-6) in inverters


def test_known_good_line():
    text = "xm1 d g s b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"
    assert violations(devices({"good.sp": text})) == []


def test_known_bad_lines():
    assert len(violations(devices({"bad.sp": "xm1 d g s b sg13_lv_nmos w=0.125u l=0.13u\n"}))) == 1
    assert len(violations(devices({"bad.sp": "xm1 d g s b sg13_lv_pmos w=0.4u l=0.13u ng=4\n"}))) == 1
    assert len(violations(devices({"bad.sp": "xm1 d g s b sg13_lv_nmos w=1u l=0.12u\n"}))) == 1


def test_bad_width_passed_from_a_placement():
    text = """.subckt inv a y vdda vssa wn=0.5u
xmn y a vssa vssa sg13_lv_nmos w={wn} l=0.13u
.ends inv
.subckt pair a y vdda vssa wide=1u
x1 a m vdda vssa inv wn={wide/8}
x2 m y vdda vssa inv
.ends pair
xtop a y vdda 0 pair
"""
    found = violations(devices({"passed.sp": text}))
    assert len(found) == 1 and "passed.sp:2" in found[0] and "0.125" in found[0]


@pytest.mark.parametrize("line", [
    "xm1 d g s b sg13_lv_nmos w=0,5u l=0.13u\n",
    "xm1 d g s b sg13_lv_nmos w= l=0.13u\n",
    "xm1 d g s b sg13_lv_nmos l=0.13u\n",
    "xm1 d g s sg13_lv_nmos w=0.5u l=0.13u\n",
    "xm1 d g s b sg13_lv_nmos w={wx} l=0.13u\n",
])
def test_garbled_line_fails(line):
    with pytest.raises(NetlistError):
        devices({"garbled.sp": line})
