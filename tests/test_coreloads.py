import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import coreloads  # noqa: E402


def test_schematic_core_gets_every_load_on_its_own_instance():
    text = coreloads.lines("xdut.xsar", ".subckt sar_dac a b\n.ends\n")
    assert "cwire_xdut_xsar_vx xdut.xsar.vx 0 5f" in text
    assert "cwire_xdut_xsar_bs xdut.xsar.bs 0 10f" in text
    assert text.count("\ncwire_") == len(coreloads.LOADS)


def test_extracted_core_brings_its_own_loads():
    assert coreloads.lines("xcore", "* extracted\n.SUBCKT sar_core inp inn\n.ends\n") == ""


def test_two_instances_give_distinct_names():
    names = lambda text: {line.split()[0] for line in text.splitlines() if line.startswith("cwire_")}
    assert not names(coreloads.lines("xa", "")) & names(coreloads.lines("xb", ""))


@pytest.mark.parametrize("instance", ["", "x core", None])
def test_garbled_instance_fails(instance):
    with pytest.raises((ValueError, TypeError)):
        coreloads.lines(instance, "")
