import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

VALUES = """row,where,value,unit,netlist
ota1_gain,tt,66.0,dB,schematic
ota1_gain,ss_hot,61.5,dB,schematic
ota1_gain,ff_cold,70.25,dB,schematic
codes_dc,tt vin_mv=-387.1,-0.5,LSB12,schematic
codes_dc,tt vin_mv=21.3,0.25,LSB12,schematic
codes_dc,tt vin_mv=446.6,1.5,LSB12,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain | at least 60 | 61.5 | dB | ss_hot | 61.5 | 70.25 | met on the schematic |
| worst \\|error\\| | at most 4 | 1.5 | LSB12 | tt | -0.5 | 1.5 | met on the schematic |
"""

ROWS = [{"name": "ota1_gain", "bench": "ota1_ac", "about": "open-loop gain", "unit": "dB", "limit": "min 60",
         "stretch": False},
        {"name": "codes_dc", "bench": "convert", "about": "worst |error|", "unit": "LSB12",
         "limit": "min -4, max 4", "stretch": False},
        {"name": "snr", "bench": "model_snr", "about": "snr", "unit": "dB", "limit": "min 74", "stretch": False}]


def write(tmp_path, values=VALUES, table=TABLE):
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "table.md").write_text(table)
    return datasheet.read_values(tmp_path / "values.csv"), datasheet.read_status(tmp_path / "table.md")


def test_least_typical_greatest(tmp_path):
    values, status = write(tmp_path)
    gain, codes, snr = datasheet.characteristics(ROWS, values, status)
    assert (gain["least"], gain["typical"], gain["greatest"]) == ("61.5", "66", "70.25")
    assert gain["status"] == "met" and gain["level"] == "schematic"
    assert (codes["least"], codes["typical"], codes["greatest"]) == ("-0.5", "0.25", "1.5")
    assert codes["status"] == "met"
    assert snr["least"] == "" and snr["status"] == "not in the run"


def test_model_rows_say_model(tmp_path):
    values, status = write(tmp_path, VALUES + "snr,ss_hot,78.6,dB,schematic\n")
    snr = datasheet.characteristics(ROWS, values, status)[2]
    assert snr["level"] == "model" and snr["least"] == "78.6"


def test_order_of_values_does_not_matter(tmp_path):
    lines = VALUES.splitlines()
    values, status = write(tmp_path, "\n".join([lines[0]] + lines[:0:-1]) + "\n")
    gain = datasheet.characteristics(ROWS, values, status)[0]
    assert (gain["least"], gain["greatest"]) == ("61.5", "70.25")


def test_locked_rows_are_read():
    names = [row["name"] for row in datasheet.rows()]
    assert "coarse_residue" in names and "ota1_gain" in names and "snr" in names


def test_missing_files_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_status(tmp_path / "table.md")


def test_garbled_input_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        write(tmp_path, values=VALUES.replace("66.0", "sixty"))
    with pytest.raises(datasheet.DatasheetError):
        write(tmp_path, values=VALUES.replace("netlist", "level"))
    with pytest.raises(datasheet.DatasheetError):
        write(tmp_path, table=TABLE + "| a | b |\n")
