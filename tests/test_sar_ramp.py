import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sar_ramp", ROOT / "benches" / "sar_ramp.py")
sar_ramp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sar_ramp)


def write_codes(path, codes):
    path.write_text("".join(f"{index} {k} {int(k == 8)}\n" for index, k in enumerate(codes)))


def nearest(vdiff_mv):
    return [max(-8, min(8, round(vdiff / sar_ramp.STEP_MV))) for vdiff in vdiff_mv]


def test_ideal_ramp_leaves_half_a_step():
    residue = sar_ramp.residue_max_mv(sar_ramp.VDIFF_MV, nearest(sar_ramp.VDIFF_MV))
    # 467.742 mV is the ramp point farthest from its level (7)
    assert residue == pytest.approx(30.242, abs=1e-3)


def test_known_answer():
    assert sar_ramp.residue_max_mv([100.0, -200.0, 10.0], [2, -3, 0]) == pytest.approx(25.0)


def test_factor_of_two_in_step_is_caught():
    codes = [k * 2 for k in nearest(sar_ramp.VDIFF_MV)]
    assert sar_ramp.residue_max_mv(sar_ramp.VDIFF_MV, codes) > 400.0


def test_swapped_sign_is_caught():
    codes = [-k for k in nearest(sar_ramp.VDIFF_MV)]
    assert sar_ramp.residue_max_mv(sar_ramp.VDIFF_MV, codes) == pytest.approx(1000.0)


def test_worst_found_in_either_order():
    assert sar_ramp.residue_max_mv([0.0, 70.0], [0, 0]) == pytest.approx(70.0)
    assert sar_ramp.residue_max_mv([70.0, 0.0], [0, 0]) == pytest.approx(70.0)
    assert sar_ramp.residue_max_mv([-90.0, 10.0], [0, 0]) == pytest.approx(90.0)


def test_codes_read_by_index(tmp_path):
    path = tmp_path / "k.txt"
    path.write_text("1 -3 0\n0 5 0\n2 8 1\n")
    assert sar_ramp.read_codes(path, 3) == [5, -3, 8]


def test_whole_file_round_trip(tmp_path):
    path = tmp_path / "k.txt"
    codes = nearest(sar_ramp.VDIFF_MV)
    write_codes(path, codes)
    assert sar_ramp.read_codes(path, sar_ramp.CONVERSIONS) == codes


def test_missing_file_fails(tmp_path):
    with pytest.raises(sar_ramp.RampError):
        sar_ramp.read_codes(tmp_path / "absent.txt", 32)


def test_short_file_fails(tmp_path):
    path = tmp_path / "k.txt"
    write_codes(path, nearest(sar_ramp.VDIFF_MV)[:31])
    with pytest.raises(sar_ramp.RampError):
        sar_ramp.read_codes(path, 32)


@pytest.mark.parametrize("line", ["0 x 0", "0 3", "0 3 0 7", "0 12 0", "0 3 2", "0 3 0\n0 4 0"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "k.txt"
    path.write_text(line + "\n")
    with pytest.raises(sar_ramp.RampError):
        sar_ramp.read_codes(path, 1)


def test_mismatched_lengths_fail():
    with pytest.raises(sar_ramp.RampError):
        sar_ramp.residue_max_mv([0.0, 1.0], [0])
    with pytest.raises(sar_ramp.RampError):
        sar_ramp.residue_max_mv([], [])


def test_every_attempt_keeps_reltol_1e3_or_tighter():
    for method, max_step_ns, reltol, rshunt in sar_ramp.ATTEMPTS:
        text = sar_ramp.deck("header.spice", "/dev/null", pathlib.Path("/r"),
                             (method, max_step_ns, reltol, rshunt))
        assert f".option method={method} reltol={reltol:g} rshunt={rshunt:g} klu\n" in text
        assert "xtrtol" not in text
        assert method in ("gear", "trap") and reltol <= 1e-3 and rshunt >= 1e11
        assert f" 0 {max_step_ns:g}n\n" in text


def test_first_attempt_is_the_plain_deck():
    assert sar_ramp.ATTEMPTS[0] == ("gear", 50.0, 1e-3, 1e12)
    assert len(set(sar_ramp.ATTEMPTS)) == len(sar_ramp.ATTEMPTS)


def test_deck_takes_references_from_refgen(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sar_dac a b\n.ends sar_dac\n")
    text = sar_ramp.deck("header.spice", netlist, pathlib.Path("/r"))
    assert ".include /r/spice/refgen.spice" in text and ".include /r/spice/sar_core.spice" in text
    assert "xref vref vcm vcmi vocm 0 refgen" in text
    assert "rcm " not in text and "vcms " not in text
    # ngspice lowercases the vvp string, so the deck names a copy in the run folder, never a path
    assert 'sar_ramp_top vvp="sar_ramp_top.vvp"' in text


def test_listed_refgen_is_not_included_twice(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt refgen vref vcm vcmi vocm vssa\n.ends refgen\n")
    text = sar_ramp.deck("header.spice", netlist, pathlib.Path("/r"))
    assert "refgen.spice" not in text and ".include /r/spice/sar_core.spice" in text


@pytest.mark.parametrize("index", [0, 1, 15, 16, 30, 31])
def test_input_source_selects_the_ramp_point(index):
    vdd = 1.2
    values = {}
    for sign in (+1, -1):
        expression = sar_ramp.input_source(sign).replace("{vdd}", str(vdd))
        for bit in range(5):
            expression = expression.replace(f"v(index{bit})", str(vdd * ((index >> bit) & 1)))
        values[sign] = eval(expression)
    assert values[+1] - values[-1] == pytest.approx(sar_ramp.VDIFF_MV[index] / 1000.0, abs=1e-9)
    assert (values[+1] + values[-1]) / 2 == pytest.approx(sar_ramp.COMMON_MODE)
