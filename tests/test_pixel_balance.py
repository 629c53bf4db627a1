import copy
import tomllib
from pathlib import Path

import pytest

from tairo.checks import pixel_balance
from tairo.checks.pixel_balance import (BalanceError, CORE_NETS, DETECTOR_OFFSET, GATE_DENSITY,
                                        LIMIT_PCT, SUM_TOLERANCE, by_hand, core_deck, deck, figures, judge, levels,
                                        measure, parse, part, read, read_core, wiring)
from tairo.flow import sizes
from tairo.primitives import mim

ROOT = Path(__file__).resolve().parent.parent
SMALL = (ROOT / "tests" / "cases" / "pixel" / "small.spice").read_text()
CORE = {"tail": 0.223, "cs": 0.233, "d3": 0.412, "d4": 0.412, "col_n": 1.333, "col_out": 1.333}


def fixed(corner_lines, folder):
    return levels(sizes.load(), CORE)


def test_reads_ports_devices_and_capacitors():
    ports, devices, capacitors = parse(SMALL)
    assert ports[:2] == ["pix", "ref"] and ports[-1] == "vss"
    assert [device[0] for device in devices] == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert devices[2][1] == ["d3", "pix__label0xt2", "cs", "vss"]
    assert len(capacitors) == 5


@pytest.mark.parametrize("text, reason", [
    ("", "0 subcircuits"),
    (SMALL + SMALL, "2 subcircuits"),
    (SMALL.replace(".ends small\n", ""), "no .ends"),
    (SMALL.replace("1.0e-15", "1.0e-1x"), "not a number"),
    (SMALL.replace("Rw1 pix pix__label0xt2 7.25", "Rw1 pix pix__label0xt2 inf"), "not finite"),
    (SMALL.replace("Cw4 cs d3", "L4 cs d3"), "unparsed line"),
    (SMALL.replace("X4 pix rst vant vss sky130_fd_pr__nfet_01v8", "X4 pix rst vant vss nfet"),
     "cannot read the device"),
    (SMALL.replace(" ref vant vant_ref", " vant vant_ref", 1), "no port ref"),
])
def test_missing_or_garbled_netlist_fails(text, reason):
    with pytest.raises(BalanceError, match=reason):
        parse(text)


def test_parts_of_each_node():
    _, devices, _ = parse(SMALL)
    assert [part(device, "pix") for device in devices] == ["capacitor", None, "gate", None, "diffusion", None]
    assert [part(device, "ref") for device in devices] == [None, "capacitor", None, "gate", None, "diffusion"]


def test_device_on_a_node_in_another_way_fails():
    device = ("X9", ["vss", "pix"], "sky130_fd_pr__diode_pw2nd_05v5", ["area=1"])
    with pytest.raises(BalanceError, match="X9"):
        part(device, "pix")
    body = ("X8", ["d3", "cs", "vss", "pix"], "sky130_fd_pr__nfet_01v8", [])
    with pytest.raises(BalanceError, match="X8"):
        part(body, "pix")


def test_wiring_joins_the_pieces_of_a_net():
    _, _, capacitors = parse(SMALL)
    assert wiring(capacitors, "pix") == pytest.approx({"vss": 1.0e-15, "ref": 5.0e-16})
    assert wiring(capacitors, "ref") == pytest.approx({"vss": 1.2e-15, "pix": 5.0e-16})


def test_detector_sources_sit_below_the_nodes():
    voltages = levels(sizes.load(), CORE)
    assert voltages["pix"] == voltages["ref"] == sizes.load()["bias"]["vant"]
    assert voltages["vant"] == voltages["vant_ref"] == pytest.approx(voltages["pix"] - DETECTOR_OFFSET)


def test_net_without_a_level_fails():
    _, devices, capacitors = parse(SMALL)
    voltages = levels(sizes.load(), CORE)
    del voltages["cs"]
    with pytest.raises(BalanceError, match="no level for net cs"):
        deck(devices, capacitors, voltages, "")


def test_deck_drives_each_copy_alone():
    _, devices, capacitors = parse(SMALL)
    text = deck(devices, capacitors, levels(sizes.load(), CORE), "")
    assert "Vgate_pix gate_pix 0 dc 0.8 ac 1" in text
    assert "X2_gate_pix d3 gate_pix cs vss sky130_fd_pr__nfet_01v8" in text
    assert "X5_diffusion_ref vant_ref rst_ref diffusion_ref vss" in text
    # A capacitor between two pieces of one net carries nothing and is left out
    assert "C3_whole_pix" not in text
    assert "C1_whole_ref pix whole_ref 5.000000e-16" in text


def output(values):
    return "".join(f"c_{name} = {value}\n" for name, value in values.items())


def edited(values, change):
    """values with each name of change set to its value, or dropped where it is None."""
    found = dict(values)
    for name, value in change.items():
        if value is None:
            del found[name]
        else:
            found[name] = value
    return found


GOOD = {f"{piece}_{node}": 1e-12 for node in ("pix", "ref")
        for piece in ("capacitor", "gate", "diffusion", "whole")}


def test_reads_each_copy():
    assert read(output(GOOD)) == pytest.approx(GOOD)


@pytest.mark.parametrize("change, reason", [
    ({"gate_ref": None}, "printed 0 times"),
    ({"whole_pix": "abc"}, "not a number"),
    ({"whole_pix": "nan"}, "not finite"),
    ({"gate_pix": "-1e-18"}, "not a capacitance"),
    ({"whole_ref": "0"}, "not a capacitance"),
])
def test_garbled_or_missing_output_fails(change, reason):
    with pytest.raises(BalanceError, match=reason):
        read(output(edited(GOOD, change)))


def test_copy_printed_twice_fails():
    with pytest.raises(BalanceError, match="printed 2 times"):
        read(output(GOOD) + "c_whole_pix = 2e-12\n")


def test_part_may_be_zero():
    assert read(output(dict(GOOD, diffusion_pix="0")))["diffusion_pix"] == 0


def nodes(pix, ref, wiring_pix=0.0):
    found = {}
    for node, whole in (("pix", pix), ("ref", ref)):
        wire = wiring_pix if node == "pix" else 0.0
        found[node] = {"capacitor": 8e-12, "gate": whole - 8e-12 - wire, "diffusion": 0.0,
                       "wiring": wire, "whole": whole}
    return found


@pytest.mark.parametrize("first, second", [(70e-12, 70e-12 * (1 + 0.99 * LIMIT_PCT / 100)),
                                           (70e-12 * (1 + 0.99 * LIMIT_PCT / 100), 70e-12)])
def test_difference_just_inside_the_limit_passes(first, second):
    assert judge(nodes(first, second)) == []


@pytest.mark.parametrize("first, second", [(70e-12, 70e-12 * (1 + 1.01 * LIMIT_PCT / 100)),
                                           (70e-12 * (1 + 1.01 * LIMIT_PCT / 100), 70e-12)])
def test_difference_just_past_the_limit_fails(first, second):
    findings = judge(nodes(first, second))
    assert len(findings) == 1 and "pix and ref differ" in findings[0]


@pytest.mark.parametrize("share, failed", [(0.99, False), (1.01, True)])
def test_parts_must_add_up_to_the_whole(share, failed):
    found = nodes(70e-12, 70e-12)
    found["ref"]["gate"] += share * SUM_TOLERANCE * 70e-12
    findings = judge(found)
    assert bool(findings) == failed
    assert not failed or findings[0].startswith("ref: the parts add up")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(BalanceError, match="no corner nokit_m40"):
        measure(SMALL, fixed, ["nokit_m40"], work=tmp_path)


def test_missing_netlist_fails(tmp_path, capsys):
    assert pixel_balance.main(["--netlist", str(tmp_path / "absent.spice")]) == 2
    assert "absent.spice" in capsys.readouterr().err


def test_small_netlist_in_ngspice(tmp_path):
    found = measure(SMALL, fixed, ["tt_m40"], jobs=1, work=tmp_path)["tt_m40"]
    assert judge(found, limit_pct=100) == []
    unit = mim.by_hand(10.0, 10.0, 1, 1) * 1e-12
    for node in ("pix", "ref"):
        assert found[node]["capacitor"] == pytest.approx(unit, rel=1e-4)
        assert found[node]["gate"] > 0 and found[node]["diffusion"] > 0
    assert found["pix"]["wiring"] == pytest.approx(1.5e-15)
    assert found["ref"]["wiring"] == pytest.approx(1.7e-15)
    # The two sides differ by their wiring alone
    difference = found["pix"]["whole"] - found["ref"]["whole"]
    assert difference == pytest.approx(-0.2e-15, abs=0.02e-15)


def test_figures_take_the_wiring_from_the_netlist():
    _, _, capacitors = parse(SMALL)
    found = figures(GOOD, capacitors)
    assert found["pix"]["wiring"] == pytest.approx(1.5e-15)
    assert found["ref"]["whole"] == 1e-12


# CORE LEVELS
def test_levels_take_the_core_nets():
    voltages = levels(sizes.load(), CORE)
    assert all(voltages[net] == CORE[net] for net in CORE_NETS)
    with pytest.raises(BalanceError, match="no level of the core for d4"):
        levels(sizes.load(), {net: value for net, value in CORE.items() if net != "d4"})


def test_core_deck_is_the_op_bench_with_a_print_of_the_inner_nets():
    text = core_deck("", "/netlists", "xcore.xpixel")
    bench = (ROOT / "benches" / "op.sp").read_text()
    core_line = next(line for line in bench.splitlines() if line.startswith("Xcore "))
    assert "\n" + core_line + "\n" in text
    assert ".include /netlists/readout_core.spice" in text and ".include /netlists/bias.spice" in text
    assert "$ROOT" not in text and text.count(".control") == 1 and "icol_ua" not in text
    assert "print v(tail) v(xcore.xpixel.cs) v(xcore.xpixel.d3) v(xcore.xpixel.d4) v(col_n) v(col_out)" in text


def test_core_deck_without_its_bench_fails(tmp_path):
    with pytest.raises(BalanceError, match="cannot read"):
        core_deck("", "/netlists", bench=tmp_path / "absent.sp")
    (tmp_path / "op.sp").write_text("title\nXcore a b readout_core\n.end\n")
    with pytest.raises(BalanceError, match="no .control block"):
        core_deck("", "/netlists", bench=tmp_path / "op.sp")


def core_output(values):
    names = {"tail": "v(tail)", "cs": "v(xcore.xpixel.cs)", "d3": "v(xcore.xpixel.d3)", "d4": "v(xcore.xpixel.d4)",
             "col_n": "v(col_n)", "col_out": "v(col_out)"}
    return "".join(f"{names[net]} = {value}\n" for net, value in values.items())


def test_reads_the_core_levels():
    assert read_core(core_output(CORE)) == pytest.approx(CORE)


@pytest.mark.parametrize("change, reason", [
    ({"d3": None}, "prints no v\\(xcore.xpixel.d3\\)"),
    ({"cs": "abc"}, "not a number"),
    ({"cs": "0"}, "outside 0 to 1.8 V"),
    ({"col_n": "1.8"}, "outside 0 to 1.8 V"),
])
def test_garbled_or_missing_core_level_fails(change, reason):
    with pytest.raises(BalanceError, match=reason):
        read_core(core_output(edited(CORE, change)))


def test_core_level_just_inside_the_supply_is_read():
    assert read_core(core_output(dict(CORE, cs=1e-6, col_n=1.799)))["col_n"] == 1.799


# HAND CALCULATION
RECORDED = tomllib.loads((ROOT / "tests" / "cases" / "pixel" / "balance.toml").read_text())


def test_hand_figure_is_the_density_times_the_area():
    data = copy.deepcopy(sizes.load())
    data["cint"].update(unit_w=10.0, unit_l=20.0, units=3)
    data["pair"].update(finger_w=50.0, finger_l=4.0, fingers=2)
    capacitor, gate = by_hand(data)
    assert capacitor == pytest.approx(3 * 2.0e-3 * 10.15 * 20.15, rel=1e-6)
    assert gate == pytest.approx(GATE_DENSITY * 400 / 1000)


@pytest.mark.parametrize("corner", sorted(RECORDED))
def test_hand_figure_against_the_recorded_run(corner):
    # The MiM part is the kit's model itself. The gate's density is one figure
    # for every corner, 6 % under the run at tt_m40 and 1 % over it at tt_85.
    capacitor, gate = by_hand(sizes.load())
    recorded = RECORDED[corner]
    assert capacitor == pytest.approx(recorded["capacitor"], rel=1e-4)
    assert gate == pytest.approx(recorded["gate"], rel=0.10)
    assert capacitor + gate == pytest.approx(recorded["whole_pix"], rel=0.10)


@pytest.mark.parametrize("corner", sorted(RECORDED))
def test_recorded_run_is_balanced(corner):
    recorded = RECORDED[corner]
    found = {node: {"whole": recorded[f"whole_{node}"]} for node in ("pix", "ref")}
    assert abs(pixel_balance.difference_pct(found)) < LIMIT_PCT / 10
