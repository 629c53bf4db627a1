import re
import tomllib
from pathlib import Path

import pytest

from tairo.layout import magic
from tairo.flow.build import MIM_ARRAYS
from tairo.layout.drawing import LayoutError, nm
from tairo.flow.corners import cap
from tairo.primitives.mim import (MAX_SIZE, MIN_SIZE, ModelError, PLATE_SURROUND, UNIT_SPACE, by_hand,
                       mim_array, model_parameters, unit_spice, units)
from tairo.sizing.study import CINT_F

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "primitives.limits.toml"

CASES = Path(__file__).resolve().parent / "cases" / "primitives"


def devices(primitive):
    return [line for line in primitive.spice.splitlines() if line.startswith("X")]


# PARAMETERS
@pytest.mark.parametrize("rows, columns", [(1, 1), (2, 3), (4, 2)])
def test_device_counts_follow_the_parameters(rows, columns):
    primitive = mim_array(5.0, 7.0, rows, columns, name="mim_case")
    assert primitive.drawing.devices == rows * columns
    assert len(devices(primitive)) == rows * columns
    assert primitive.drawing.lines.count("paint mimcap") == rows * columns
    assert primitive.spice.startswith(".subckt mim_case top bottom\n")


def test_each_unit_is_a_kit_device_top_plate_first():
    for line in devices(mim_array(5.0, 7.0, 2, 2)):
        assert re.fullmatch(r"X\d top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=7", line)


def test_ports_are_labelled_top_on_metal4_and_bottom_on_metal3():
    primitive = mim_array(5.0, 5.0, 2, 2)
    assert primitive.drawing.ports == ["top", "bottom"]
    lines = primitive.drawing.lines
    assert "label top c metal4" in lines
    assert "label bottom c metal3" in lines


def test_units_keep_the_kit_spacing():
    boxes = units(4.0, 6.0, 2, 2)
    assert boxes[1].x1 - boxes[0].x2 == UNIT_SPACE
    assert boxes[2].y1 - boxes[0].y2 == UNIT_SPACE
    assert UNIT_SPACE >= 840 and PLATE_SURROUND >= 140


def test_zero_rows_or_columns_fail():
    with pytest.raises(LayoutError, match="rows = 0"):
        mim_array(5.0, 5.0, 0, 2)
    with pytest.raises(LayoutError, match="columns = 0"):
        mim_array(5.0, 5.0, 2, 0)


def test_garbled_counts_fail():
    with pytest.raises(LayoutError, match="rows"):
        mim_array(5.0, 5.0, 1.5, 2)
    with pytest.raises(LayoutError, match="columns"):
        mim_array(5.0, 5.0, 2, True)
    with pytest.raises(LayoutError, match="not a number"):
        mim_array("5", 5.0, 2, 2)


def test_unit_below_the_kit_minimum_fails():
    mim_array(MIN_SIZE, MIN_SIZE, 1, 1)
    with pytest.raises(LayoutError, match="below the kit's minimum"):
        mim_array(MIN_SIZE - 0.005, 5.0, 1, 1)
    with pytest.raises(LayoutError, match="below the kit's minimum"):
        mim_array(5.0, MIN_SIZE - 0.005, 1, 1)


def test_unit_above_the_kit_largest_fails():
    mim_array(MAX_SIZE, MAX_SIZE, 1, 1)
    with pytest.raises(LayoutError, match="above the kit's largest"):
        mim_array(MAX_SIZE + 0.005, 5.0, 1, 1)
    with pytest.raises(LayoutError, match="above the kit's largest"):
        mim_array(5.0, MAX_SIZE + 0.005, 1, 1)


def test_unit_off_the_grid_fails():
    mim_array(5.005, 5.0, 1, 1)
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        mim_array(5.002, 5.0, 1, 1)
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        mim_array(5.0, 5.0025, 1, 1)


def test_unit_netlist_holds_one_unit_and_the_count():
    text = unit_spice("mim_case", 5.0, 7.0, 2, 3)
    assert len([line for line in text.splitlines() if line.startswith("X")]) == 1
    assert ".csparam mim_case_count = 6" in text
    with pytest.raises(LayoutError):
        unit_spice("mim_case", 5.0, 7.0, 0, 3)


# DRAWING IN MAGIC
def test_magic_draws_the_units_on_one_plate(tmp_path):
    primitive = mim_array(3.0, 4.0, 2, 3, name="mim_case")
    script = primitive.tcl(str(tmp_path / "mim_case.gds")).replace(
        "select top cell", f"select top cell\nsave {tmp_path / 'mim_case'}")
    magic.run(script, tmp_path)
    text = (tmp_path / "mim_case.mag").read_text()
    sections = dict(re.findall(r"<< (\w+) >>\n((?:rect .*\n)+)", text))
    # Magic splits each mimcap into a ring around its contact
    assert len(sections["mimcapcontact"].splitlines()) == 6
    assert len(sections["metal3"].splitlines()) == 1
    assert re.search(r"label metal4 .* top\n", text)
    assert re.search(r"label metal3 .* bottom\n", text)


# HAND CALCULATION
def test_model_parameters_of_the_kit():
    ca, dw = model_parameters("typ")
    assert ca == pytest.approx(2.0e-3)
    assert dw == pytest.approx(0.15)
    high, low = model_parameters("high"), model_parameters("low")
    assert high[0] > ca > low[0]
    assert high[1] > dw > low[1]


def test_by_hand_grows_with_each_parameter_in_both_orders():
    base = by_hand(5.0, 5.0, 2, 2)
    assert base == pytest.approx(4 * 2.0e-3 * 5.15 ** 2)
    assert by_hand(6.0, 5.0, 2, 2) > base < by_hand(5.0, 6.0, 2, 2)
    assert by_hand(5.0, 6.0, 2, 2) == pytest.approx(by_hand(6.0, 5.0, 2, 2))
    assert by_hand(5.0, 5.0, 3, 2) == pytest.approx(by_hand(5.0, 5.0, 2, 3))
    assert by_hand(5.0, 5.0, 2, 2, "high") > base > by_hand(5.0, 5.0, 2, 2, "low")


def test_by_hand_refuses_what_cannot_be_drawn():
    with pytest.raises(LayoutError):
        by_hand(1.0, 5.0, 2, 2)
    with pytest.raises(LayoutError):
        by_hand(5.0, 5.0, 0, 2)


def test_cint_is_8_pf_with_wiring_in_40_um():
    shape = MIM_ARRAYS["mim_cint"]
    hand = by_hand(**shape)
    # Magic's extraction adds about 4.4 % of metal4 over the plate
    assert hand * 1.044 == pytest.approx(CINT_F * 1e12, rel=0.01)
    width = shape["columns"] * nm(shape["unit_w"]) + (shape["columns"] - 1) * UNIT_SPACE \
        + 2 * PLATE_SURROUND
    assert width <= 40000


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model_parameters("typ", folder=tmp_path)


def test_garbled_model_file_fails(tmp_path):
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "parameters_cap_nom.spice").write_text(
        ".param sw_cap_mim_ca = 2e-15\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n")
    with pytest.raises(ModelError, match="sw_cap_mim_ca"):
        model_parameters("typ", folder=tmp_path)
    (tmp_path / "continuous" / "parameters_cap_nom.spice").write_text(
        ".param sw_cap_mim_ca = {2e-9+corner_factor*0.0}\n"
        ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n")
    with pytest.raises(ModelError, match="out of any sense"):
        model_parameters("typ", folder=tmp_path)


def test_unknown_cap_corner_fails():
    with pytest.raises(ModelError, match="none of"):
        model_parameters("nominal")


# AGAINST THE SIGNOFF RUN
def recorded():
    return tomllib.loads((CASES / "mim_array.toml").read_text())["figure"]


@pytest.mark.parametrize("index", range(9))
def test_hand_figure_against_the_signoff_run(index):
    case = recorded()[index]
    hand = by_hand(**MIM_ARRAYS[case["cell"]], cap=cap(case["corner"], LIMITS))
    assert case["unit"] == "pF"
    # The extraction adds the metal4 over the plate, 3 to 6 %. Half the array,
    # or the figure of one unit taken for the whole, would not pass.
    assert case["value"] == pytest.approx(hand, rel=0.08)
    assert case["value"] > hand


def test_recorded_run_covers_every_array_at_three_corners():
    cases = recorded()
    assert len(cases) == 9
    assert {case["cell"] for case in cases} == set(MIM_ARRAYS)
    assert {cap(case["corner"], LIMITS) for case in cases} == {"typ", "high", "low"}
