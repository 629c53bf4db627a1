import math
import tomllib
from pathlib import Path

import pytest

from tairo.flow import sizes as sizes_module
from tairo.flow.build import primitives
from tairo.sizing.kit_model import Geometry
from tairo.layout.drawing import LayoutError
from tairo.layout.row import Row
from tairo.primitives.switch import (DECK, DIFF_ORDER, HandError, LEVELS, MAX_WIDTH, bias, by_hand, main,
                          level, mismatch_by_hand, row_switch, run_figures, source_levels,
                          switch_fingers)

CASE = Path(__file__).parent / "cases" / "primitives" / "row_switch.toml"


def devices_of(primitive):
    return [line for line in primitive.spice.splitlines() if line.startswith("X")]


# DRAWING AND NETLIST
@pytest.mark.parametrize("kind", ["n", "p"])
def test_device_count_follows_the_parameter(kind):
    single = row_switch(kind, 4.0, 0.5, 1, name="single")
    double = row_switch(kind, 10.0, 1.0, 2, name="double")
    assert single.drawing.devices == len(devices_of(single)) == 1
    assert double.drawing.devices == len(devices_of(double)) == 2
    assert single.spice.startswith(".subckt single drain source gate body\n")
    assert double.spice.startswith(".subckt double drain_a source_a drain_b source_b gate body\n")
    assert double.drawing.ports == double.ports


def test_pair_devices_are_alike():
    a, b = devices_of(row_switch("n", 10.0, 1.0, 2))
    assert a.split()[1:] == ["drain_a", "gate", "source_a", "body", "sky130_fd_pr__nfet_01v8",
                             "w=10", "l=1", "nf=1"]
    assert b.replace("_b", "_a").split()[1:] == a.split()[1:]
    fingers = switch_fingers("n", 10.0, 1.0, 2)
    assert [(f.left, f.right) for f in fingers] == [("source_a", "drain_a"), ("source_b", "drain_b")]
    # Device a has the first and last diffusion bus, b the two between
    order = DIFF_ORDER[2]
    depth = {net: order.index(net) for net in order}
    assert depth["source_a"] + depth["drain_a"] == depth["source_b"] + depth["drain_b"]


def test_fingers_take_the_nets_of_a_larger_cell():
    nets = {"gate": "row", "drain_a": "col_out", "source_a": "d3", "drain_b": "col_n", "source_b": "d4"}
    fingers = switch_fingers("n", 10.0, 1.0, 2, nets)
    assert [(f.gate, f.left, f.right) for f in fingers] == [("row", "d3", "col_out"), ("row", "d4", "col_n")]


@pytest.mark.parametrize("devices", [0, 3, True, 1.0, "2"])
def test_device_count_other_than_one_or_two_fails(devices):
    with pytest.raises(LayoutError, match="1 or 2 devices"):
        row_switch("n", 4.0, 0.5, devices)


def test_kind_other_than_n_or_p_fails():
    with pytest.raises(LayoutError, match="neither"):
        row_switch("nmos", 4.0, 0.5, 1)


def test_length_below_the_kit_minimum_fails():
    with pytest.raises(LayoutError, match="kit's minimum"):
        row_switch("n", 4.0, 0.145, 1)


def test_length_below_what_a_row_draws_fails():
    row_switch("n", 4.0, 0.5, 1)
    with pytest.raises(LayoutError, match="0.5 um or longer"):
        row_switch("n", 4.0, 0.495, 1)


def test_width_below_the_kit_minimum_fails():
    row_switch("p", 0.42, 0.5, 2)
    with pytest.raises(LayoutError, match="kit's minimum"):
        row_switch("p", 0.415, 0.5, 2)


def test_width_above_the_widest_model_bin_fails():
    assert row_switch("n", MAX_WIDTH, 1.0, 2).drawing.devices == 2
    with pytest.raises(LayoutError, match="widest model bin"):
        row_switch("n", MAX_WIDTH + 0.005, 1.0, 2)


@pytest.mark.parametrize("w, l", [("4", 0.5), (4.0, float("nan")), (4.002, 0.5)])
def test_garbled_size_fails(w, l):
    with pytest.raises(LayoutError):
        row_switch("n", w, l, 1)


def test_tall_long_pair_gets_a_tap_stripe_between_its_devices():
    # Two fingers taller than 20 um reach the ring across each other up to L = 12.3 um
    assert Row(switch_fingers("n", 30.0, 12.3, 2), "body").stripes == []
    assert len(Row(switch_fingers("n", 30.0, 12.35, 2), "body").stripes) == 1
    assert row_switch("n", 30.0, 12.35, 2).drawing.devices == 2
    # Short fingers reach the ring's top and bottom, and one finger has it at both sides
    assert Row(switch_fingers("n", 20.0, 13.0, 2), "body").stripes == []
    assert Row(switch_fingers("n", 40.0, 27.0, 1), "body").stripes == []


def test_tall_pair_with_a_stripe_draws_up_to_the_rows_reach():
    # Row refuses a finger whose middle is out of a tap's reach from both sides
    assert row_switch("n", 30.0, 28.6, 2).drawing.devices == 2
    with pytest.raises(LayoutError, match="out of a tap's reach"):
        row_switch("n", 30.0, 28.7, 2)


def test_build_signs_off_three_switches():
    cells = primitives(sizes_module.load())
    assert len(devices_of(cells["row_switch_cascode"])) == 2
    assert len(devices_of(cells["row_switch_m5"])) == 1
    assert "pfet_01v8" in cells["row_switch_pfet"].spice


# BENCH LEVELS AND FIGURES
def test_bench_levels_are_read_from_the_deck():
    levels = source_levels(DECK.read_text())
    assert set(levels) == set(LEVELS)
    assert level(levels, "tail", -40) == levels["tail_cold"]
    assert level(levels, "tail", 85) == pytest.approx(levels["tail_hot"])


@pytest.mark.parametrize("text, match", [
    (".param tail_cold=0.2 tail_hot=0.3 drains_cold=0.4\n", "drains_hot"),
    (".param tail_cold=0.2 tail_hot=0.3 drains_cold=0.4 drains_hot=high\n", "not a number"),
    (".param tail_cold=0.2 tail_hot=0.3 drains_cold=0.4 drains_hot=2.4\n", "outside"),
    ("", "no level"),
])
def test_missing_or_garbled_levels_fail(text, match):
    with pytest.raises(HandError, match=match):
        source_levels(text)


def test_missing_run_fails(tmp_path):
    with pytest.raises(HandError, match="cannot read"):
        run_figures(tmp_path, ["tt_m40"])
    (tmp_path / "tt_m40").mkdir()
    (tmp_path / "tt_m40" / "run.log").write_text("ron_m5_ohm = 2.2e+03\n")
    with pytest.raises(HandError, match="no ron_cascode_a_ohm"):
        run_figures(tmp_path, ["tt_m40"])


# HAND FIGURE
def case_corners():
    data = tomllib.loads(CASE.read_text())
    return data["corner"]


def geometry_of(corner, kind, w, l):
    for entry in corner["geometry"]:
        if entry["kind"] == kind and entry["w"] == w and entry["l"] == l:
            values = {key: entry[key] for key in ("w", "l", "vt0", "n", "n_body", "ispec")}
            return Geometry(kind=kind, va_weak=1.0, va_strong=1.0, ut=corner["ut"],
                            table=tuple(tuple(row) for row in entry["table"]), **values)
    raise AssertionError(f"{CASE} holds no {kind} {w}/{l} at {corner['name']}")


@pytest.mark.parametrize("corner", case_corners(), ids=lambda corner: corner["name"])
def test_hand_figure_against_the_signoff_run(corner):
    # The kit model's tables are of the saturated device at |Vds| = 0.6 V. M5's short
    # channel and the pfet's inversion level above the tables put their hand figures
    # 17 to 25 % under the extracted ones; 30 % still catches a factor of 2.
    cells = bias(sizes_module.load(), source_levels(DECK.read_text()), corner["temp_c"])
    for cell, (polarity, w, l, vgs, vsb) in cells.items():
        hand = by_hand(geometry_of(corner, polarity, w, l), vgs, vsb)
        assert hand == pytest.approx(corner[cell], rel=0.3), cell


def test_mismatch_by_hand_against_the_signoff_run():
    corner = case_corners()[0]
    assert corner["name"] == "tt_m40"
    _, w, l, vgs, vsb = bias(sizes_module.load(), source_levels(DECK.read_text()), -40)["row_switch_cascode"]
    sigma = mismatch_by_hand(geometry_of(corner, "nfet", w, l), vgs, vsb,
                             corner["nfet_avt"], corner["nfet_abeta"])
    assert sigma == pytest.approx(corner["cascode_mismatch_sigma_pct"], rel=0.3)


@pytest.mark.parametrize("avt, abeta", [(-1e-3, 0.0), (4e-3, math.nan), (None, 0.0)])
def test_garbled_mismatch_coefficients_fail(avt, abeta):
    geometry = geometry_of(case_corners()[0], "nfet", 10.0, 1.0)
    with pytest.raises(HandError, match="zero or more"):
        mismatch_by_hand(geometry, 0.7, 0.4, avt, abeta)


def test_hand_figure_falls_as_the_gate_rises():
    corner = case_corners()[0]
    geometry = geometry_of(corner, "nfet", 10.0, 1.0)
    low, high = by_hand(geometry, 0.70, 0.40), by_hand(geometry, 0.75, 0.40)
    assert high < low
    # and rises with the source at one Vgs, through the threshold's body effect
    assert by_hand(geometry, 0.70, 0.45) > low


@pytest.mark.parametrize("vgs, vsb", [(0.0, 0.4), (3.0, 0.4), (math.nan, 0.4), (0.7, None)])
def test_gate_level_out_of_reach_or_garbled_fails(vgs, vsb):
    geometry = geometry_of(case_corners()[0], "nfet", 10.0, 1.0)
    with pytest.raises(HandError):
        by_hand(geometry, vgs, vsb)


def test_hand_table_without_the_kit_model_fails(tmp_path, capsys):
    assert main(["--models", str(tmp_path), "tt_m40"]) == 1
    assert "cannot read" in capsys.readouterr().err
