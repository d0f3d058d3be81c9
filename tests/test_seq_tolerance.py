import importlib.util
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("fine_weight", ROOT / "scripts" / "fine_weight.py")
fine_weight = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fine_weight)

BENCH = ROOT / "tests" / "seq" / "seq_bench.sv"


def bench_tolerance(text):
    found = re.findall(r"^\s*localparam int TOLERANCE = (\d+);\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("seq_bench must set TOLERANCE exactly once")
    return int(found[0])


def worst_against_rounded(u):
    codes = fine_weight.decode(fine_weight.coi(fine_weight.ideal_loop(u)), 0, 87955, -33)
    return int(np.max(np.abs(codes - np.floor(u * fine_weight.FINE_LSB16 + 0.5))))


def test_bench_tolerance_is_the_loop_worst_within_0_8():
    # a grid 25 times finer than the generator's, where the worst sits at u = 0.7647
    u = np.linspace(-0.8, 0.8, 400001)
    assert worst_against_rounded(u) == bench_tolerance(BENCH.read_text())


def test_tolerance_parse():
    assert bench_tolerance("    localparam int TOLERANCE = 8;\n") == 8
    with pytest.raises(ValueError):
        bench_tolerance("    localparam int TOLERANCE = eight;\n")
    with pytest.raises(ValueError):
        bench_tolerance("")
    with pytest.raises(ValueError):
        bench_tolerance("    localparam int TOLERANCE = 8;\n    localparam int TOLERANCE = 16;\n")
