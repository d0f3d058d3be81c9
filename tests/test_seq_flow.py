import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import seq_flow  # noqa: E402

STA = """OpenROAD 26Q2
worst slack max 197.110
worst slack min 0.412
Startpoint: rst_n (input port clocked by clk)
"""

DRC = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.5, 20.4 ) on Layer Metal2
violation type: Metal2 spacing
\tsrcs: net7 net9
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer Metal2
"""


def test_slack_picks_setup_and_hold():
    assert seq_flow.slack(STA, "max") == pytest.approx(197.110)
    assert seq_flow.slack(STA, "min") == pytest.approx(0.412)


def test_slack_order_of_lines_does_not_matter():
    swapped = "worst slack min -0.250\nworst slack max 12.500\n"
    assert seq_flow.slack(swapped, "max") == pytest.approx(12.5)
    assert seq_flow.slack(swapped, "min") == pytest.approx(-0.25)


def test_slack_missing_or_garbled_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.slack("worst slack max 1.0\n", "min")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.slack("worst slack max INF\nworst slack min 0.1\n", "max")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.slack(STA + STA, "max")


def test_drc_count(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(DRC)
    assert seq_flow.drc_count(report) == 2
    report.write_text("")
    assert seq_flow.drc_count(report) == 0
    with pytest.raises(seq_flow.FlowError):
        seq_flow.drc_count(tmp_path / "absent.rpt")


def test_antenna_count():
    assert seq_flow.antenna_count("[INFO ANT-0002] Found 3 net violations.\n") == 3
    with pytest.raises(seq_flow.FlowError):
        seq_flow.antenna_count("[INFO ANT-0001] Found 0 pin violations.\n")


COUNTS = """violations max_slew 2
violations max_capacitance 0
violations max_fanout 5
"""


def test_electrical_count_adds_the_three_checks():
    assert seq_flow.electrical_count(STA + COUNTS) == 7
    assert seq_flow.electrical_count("violations max_fanout 1\nviolations max_slew 0\n"
                                     "violations max_capacitance 3\n") == 4


def test_electrical_count_missing_or_garbled_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.electrical_count("violations max_slew 2\nviolations max_fanout 5\n")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.electrical_count(COUNTS.replace("0", "-1"))
    with pytest.raises(seq_flow.FlowError):
        seq_flow.electrical_count(COUNTS + COUNTS)
