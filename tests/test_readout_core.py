import copy
from pathlib import Path

import pytest

from tairo.flow import sizes
from tairo.flow import build
from tairo.flow.build import check_stack, check_strings, xschem_sizes
from tairo.cells.readout_core import PORTS, readout_core
from tairo.layout.drawing import LayoutError

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("count", [1, 2])
def test_core_draws_every_finger(count):
    data = copy.deepcopy(sizes.load())
    data["gain_setting"]["sink_fingers"] = count
    project = sizes.load()
    base = readout_core(project).devices
    drawing = readout_core(data)
    assert drawing.devices == base - project["gain_setting"]["sink_fingers"] + count
    assert drawing.ports == PORTS


@pytest.mark.parametrize("count", [1, 2, 17])
def test_core_draws_every_column_capacitor_finger(count):
    project = sizes.load()
    data = copy.deepcopy(project)
    data["column_capacitor"]["fingers"] = count
    base = readout_core(project).devices
    assert readout_core(data).devices == base - project["column_capacitor"]["fingers"] + count


def test_core_without_column_capacitor_fingers_fails():
    data = copy.deepcopy(sizes.load())
    data["column_capacitor"]["fingers"] = 0
    with pytest.raises(LayoutError, match="at least one finger"):
        readout_core(data)


def test_schematic_reads_the_column_capacitor_sizes():
    data = copy.deepcopy(sizes.load())
    data["column_capacitor"].update(finger_w=40.0, finger_l=15.0, fingers=12)
    text = xschem_sizes(data)
    for line in ("set ::column_capacitor_w 40", "set ::column_capacitor_l 15",
                 "set ::column_capacitor_m 12"):
        assert line + "\n" in text


def test_schematic_draws_the_column_capacitor_from_the_sizes():
    text = (ROOT / "xschem" / "readout_core.sch").read_text()
    block = text.split("{name=Mcol\n", 1)[1].split("}\n", 1)[0]
    for attribute in ('W="tcleval($::column_capacitor_w)"', 'L="tcleval($::column_capacitor_l)"',
                      'mult="tcleval($::column_capacitor_m)"', "model=nfet_01v8"):
        assert attribute in block
    assert "name=l_Mcol_G sig_type=std_logic lab=col_out}" in text


def test_schematic_and_sizes_must_agree_on_the_strings():
    data = copy.deepcopy(sizes.load())
    text = "".join(f"XM{device}[{index}] a b c d pfet\n"
                   for device in ("6", "7", "15") for index in range(3))
    data["load"]["series"] = 3
    check_strings(data, text)
    for wrong in (2, 4):
        data["load"]["series"] = wrong
        with pytest.raises(SystemExit, match="3 fingers in series"):
            check_strings(data, text)
    data["load"]["series"] = 3
    with pytest.raises(SystemExit, match="0 fingers in series for M15"):
        check_strings(data, text.replace("XM15", "XM16"))


def stack_text(count):
    return "XMgd vdd vdd vdd vdd pfet\n" + "".join(f"XMg[{index}] a b c d nfet\n" for index in range(count))


def test_schematic_and_sizes_must_agree_on_the_sink_stack():
    data = copy.deepcopy(sizes.load())
    data["gain_setting"]["sink_fingers"] = 5
    check_stack(data, stack_text(5))
    for wrong in (4, 6):
        data["gain_setting"]["sink_fingers"] = wrong
        with pytest.raises(SystemExit, match="5 fingers in series for Mg"):
            check_stack(data, stack_text(5))
    data["gain_setting"]["sink_fingers"] = 5
    with pytest.raises(SystemExit, match="0 fingers in series for Mg"):
        check_stack(data, stack_text(5).replace("XMg[", "XMh["))


def test_schematic_draws_the_sink_stack_of_the_sizes():
    count = sizes.load()["gain_setting"]["sink_fingers"]
    text = (ROOT / "xschem" / "readout_core.sch").read_text()
    assert f"{{name=Mg[{count - 1}:0]\n" in text
    assert f"name=l_Mg_D sig_type=std_logic lab=gs,s[{count - 1}:1]}}" in text
    assert f"name=l_Mg_S sig_type=std_logic lab=s[{count - 1}:1],vss}}" in text


def test_layout_of_an_unknown_cell_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    with pytest.raises(SystemExit, match="no cell named readout_cor"):
        build.layout(sizes.load(), 1, ["readout_cor"])
    assert not list((tmp_path / "gds").iterdir())
