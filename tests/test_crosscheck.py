import copy
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tairo.sizing import crosscheck

from tairo.flow import ngspice, sizes
from tairo.sizing.crosscheck import CrosscheckError, TOLERANCES

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crosscheck"


def case(name):
    return (CASES / name).read_text()


def core_devices():
    _, devices = crosscheck.read_core(CASES)
    return devices


def corner(name="tt_m40", **figures):
    devices = {"M3": {"id": 1.5e-6, "gm_id": 26.1, "vgs": 0.512},
               "M6": {"id": 1.5e-6, "gm_id": 14.0, "vgs": 1.26}}
    found = {"corner": name, "devices": devices, "gain_db": 41.8, "col_n": 1.21}
    found.update(figures)
    return found


def failed(rows):
    return [(row.item, row.quantity) for row in rows if not row.passed]


# COMPARISON
VALUES = {"id": 1.5e-6, "gm_id": 26.1, "vgs": 0.512, "gain_db": 41.8, "col_n": 1.21,
          "noise_uvrms": 180.0}


def place(found, quantity, value):
    if quantity in crosscheck.QUANTITIES:
        found["devices"]["M3"][quantity] = value
    else:
        found[quantity] = value


@pytest.mark.parametrize("quantity", list(VALUES))
@pytest.mark.parametrize("sign", [1, -1])
def test_each_tolerance_holds_inside_and_fails_past(quantity, sign):
    value = VALUES[quantity]
    tolerance = TOLERANCES[quantity]
    limit = tolerance.limit * (value if tolerance.relative else 1)
    predicted = corner(noise_uvrms=180.0)
    place(predicted, quantity, value)
    item = "M3" if quantity in crosscheck.QUANTITIES else "core"
    for share, passes in ((0.99, True), (1.01, False)):
        measured = copy.deepcopy(predicted)
        place(measured, quantity, value + sign * share * limit)
        rows = crosscheck.compare(predicted, measured)
        assert failed(rows) == ([] if passes else [(item, quantity)])


def every_group(**values):
    groups = {group: 20.0 for group in crosscheck.column_noise.GROUPS}
    groups.update(values)
    return groups


@pytest.mark.parametrize("sign", [1, -1])
def test_noise_group_tolerance_holds_inside_and_fails_past(sign):
    groups = every_group(pair=145.0, load=60.0)
    predicted = corner(noise_uvrms=165.0, noise_groups=groups)
    limit = TOLERANCES[crosscheck.NOISE_GROUP].limit * 60.0
    assert TOLERANCES[crosscheck.NOISE_GROUP].limit > TOLERANCES["noise_uvrms"].limit
    for share, passes in ((0.99, True), (1.01, False)):
        measured = copy.deepcopy(predicted)
        measured["noise_groups"]["load"] = 60.0 + sign * share * limit
        assert failed(crosscheck.compare(predicted, measured)) == ([] if passes else [("load", "noise_uvrms")])


@pytest.mark.parametrize("side", ["predicted", "measured"])
def test_missing_noise_group_fails_on_either_side(side):
    sides = {name: corner(noise_uvrms=165.0, noise_groups=every_group(pair=145.0, load=60.0))
             for name in ("predicted", "measured")}
    del sides[side]["noise_groups"]["load"]
    assert failed(crosscheck.compare(sides["predicted"], sides["measured"])) == [("load", "noise_uvrms")]


def test_prediction_without_noise_groups_fails_against_a_measurement():
    predicted = corner(noise_uvrms=165.0)
    measured = corner(noise_uvrms=165.0, noise_groups=every_group())
    assert failed(crosscheck.compare(predicted, measured)) == [(group, "noise_uvrms")
                                                              for group in crosscheck.column_noise.GROUPS]


@pytest.mark.parametrize("sign", [1, -1])
def test_switch_has_its_own_gm_id_tolerance(sign):
    predicted = corner()
    predicted["devices"]["M5"] = {"id": 3.5e-6, "gm_id": 9.0, "vgs": 0.85}
    limit = TOLERANCES[("M5", "gm_id")].limit * 9.0
    assert TOLERANCES[("M5", "gm_id")].limit > TOLERANCES["gm_id"].limit
    for share, passes in ((0.99, True), (1.01, False)):
        measured = copy.deepcopy(predicted)
        measured["devices"]["M5"]["gm_id"] = 9.0 + sign * share * limit
        assert failed(crosscheck.compare(predicted, measured)) == ([] if passes else [("M5", "gm_id")])
    # The pair keeps the general tolerance
    measured = copy.deepcopy(predicted)
    measured["devices"]["M3"]["gm_id"] = 26.1 * 1.12
    assert failed(crosscheck.compare(predicted, measured)) == [("M3", "gm_id")]


def test_relative_error_is_against_the_model():
    predicted = corner()
    measured = copy.deepcopy(predicted)
    measured["devices"]["M3"]["id"] = 1.65e-6
    row = next(row for row in crosscheck.compare(predicted, measured)
               if (row.item, row.quantity) == ("M3", "id"))
    assert row.error == pytest.approx(0.10)
    assert row.model == 1.5e-6 and row.ngspice == 1.65e-6


@pytest.mark.parametrize("side", ["predicted", "measured"])
def test_missing_device_quantity_fails_on_either_side(side):
    sides = {"predicted": corner(), "measured": corner()}
    del sides[side]["devices"]["M6"]["gm_id"]
    rows = crosscheck.compare(sides["predicted"], sides["measured"])
    assert failed(rows) == [("M6", "gm_id")]
    row = next(row for row in rows if not row.passed)
    assert math.isinf(row.error)


@pytest.mark.parametrize("side", ["predicted", "measured"])
def test_missing_device_fails_on_either_side(side):
    sides = {"predicted": corner(), "measured": corner()}
    del sides[side]["devices"]["M6"]
    rows = crosscheck.compare(sides["predicted"], sides["measured"])
    assert failed(rows) == [("M6", "id"), ("M6", "gm_id"), ("M6", "vgs")]


@pytest.mark.parametrize("side", ["predicted", "measured"])
@pytest.mark.parametrize("figure", ["gain_db", "col_n", "noise_uvrms"])
def test_missing_figure_fails_on_either_side(side, figure):
    sides = {"predicted": corner(noise_uvrms=180.0), "measured": corner(noise_uvrms=180.0)}
    del sides[side][figure]
    assert failed(crosscheck.compare(sides["predicted"], sides["measured"])) == [("core", figure)]


def test_noise_is_compared_only_where_given():
    rows = crosscheck.compare(corner(), corner())
    assert "noise_uvrms" not in [row.quantity for row in rows]
    assert all(row.passed for row in rows)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.5e-6", None, True])
def test_value_that_is_not_a_finite_number_fails(value):
    measured = corner()
    measured["devices"]["M3"]["vgs"] = value
    assert failed(crosscheck.compare(corner(), measured)) == [("M3", "vgs")]


def test_device_that_is_not_an_object_fails():
    measured = corner()
    measured["devices"]["M6"] = 1.5e-6
    assert failed(crosscheck.compare(corner(), measured)) == [("M6", "id"), ("M6", "gm_id"),
                                                              ("M6", "vgs")]


def test_corners_must_agree():
    with pytest.raises(CrosscheckError, match="ff_85"):
        crosscheck.compare(corner("tt_m40"), corner("ff_85"))


@pytest.mark.parametrize("first, second, expected", [(0.5, 0.8, "M6"), (0.8, 0.5, "M3")])
def test_worst_row_in_both_orders(first, second, expected):
    predicted = corner()
    measured = copy.deepcopy(predicted)
    # Shares of the 30 mV tolerance
    measured["devices"]["M3"]["vgs"] += first * 0.030
    measured["devices"]["M6"]["vgs"] += second * 0.030
    row = crosscheck.worst(crosscheck.compare(predicted, measured))
    assert (row.item, row.quantity) == (expected, "vgs")


def test_worst_row_is_a_missing_one():
    predicted = corner()
    measured = copy.deepcopy(predicted)
    measured["devices"]["M6"]["vgs"] += 0.029
    del measured["devices"]["M3"]["id"]
    row = crosscheck.worst(crosscheck.compare(predicted, measured))
    assert (row.item, row.quantity) == ("M3", "id")


def test_worst_of_nothing_fails():
    with pytest.raises(CrosscheckError):
        crosscheck.worst([])


# READING NGSPICE
def measured_case(name="op_tt_m40.txt", text=None):
    text = case(name) if text is None else text
    printed = crosscheck.read_printed(text)
    return crosscheck.operating_point("tt_m40", printed, core_devices(), fingers=crosscheck.finger_values(text))


def test_reads_the_operating_point():
    found = measured_case()
    assert set(found["devices"]) == set(crosscheck.INSTANCES)
    assert found["gain_db"] == pytest.approx(41.404312275, abs=1e-6)
    assert found["col_n"] == pytest.approx(1.3546402001, abs=1e-8)
    m3 = found["devices"]["M3"]
    assert m3["id"] == pytest.approx(1.6424957689e-06)
    assert m3["gm_id"] == pytest.approx(5.0663874034e-05 / 1.6424957689e-06)
    # Ma conducts from col_out into gs, so its physical source is its drain terminal
    ma = found["devices"]["Ma"]
    assert ma["vgs"] == pytest.approx(1.1159, abs=1e-4)
    # M7 is a string of four fingers: the rail finger's current and the string's gm
    m7 = found["devices"]["M7"]
    assert m7["id"] == pytest.approx(1.65772e-06)
    assert 5.0 < m7["gm_id"] < 6.54464e-06 / 1.65772e-06 * 2


def test_string_transconductance_against_hand_calculation():
    rail = {"gm": 6e-6, "gmbs": 1.5e-6, "gds": 40e-6}
    drain = {"gm": 20e-6, "gmbs": 5e-6, "gds": 0.1e-6}
    # Both fingers carry i: gm_a + gds_a v1 = gm_b - (gm_b + gmbs_b + gds_b) v1
    inner = (drain["gm"] - rail["gm"]) / (rail["gds"] + drain["gm"] + drain["gmbs"] + drain["gds"])
    assert crosscheck.string_transconductance([rail, drain]) == pytest.approx(rail["gm"] + rail["gds"] * inner)
    # Equal fingers leave the inner node still, so the string has one finger's gm
    assert crosscheck.string_transconductance([rail, rail]) == pytest.approx(rail["gm"])


def test_string_in_the_netlist_is_ordered_from_the_rail():
    devices = core_devices()
    assert devices["M7"].fingers == ("XM7[3]", "XM7[2]", "XM7[1]", "XM7[0]")
    assert devices["M7"].source == "vdd" and devices["M7"].drain == "col_out"
    assert devices["Mg"].fingers[0] == "XMg[0]" and devices["Mg"].drain == "gs"
    assert devices["M3"].fingers == ("XM3",)


@pytest.mark.parametrize("change, reason", [
    (lambda line: line.replace("XM7[1] m7_n[1]", "XM7[1] m7_n[9]"), "not one string in series"),
    (lambda line: line.replace("XM7[2] m7_n[2] load_gate", "XM7[2] m7_n[2] col_n"), "differ in gate"),
    (lambda line: line.replace("XM7[0] col_out", "XM7[0] m7_n[3]"), "not one string in series"),
])
def test_broken_string_fails(tmp_path, change, reason):
    (tmp_path / "readout_core.spice").write_text("\n".join(change(line) for line in case("readout_core.spice").splitlines()))
    with pytest.raises(CrosscheckError, match=reason):
        crosscheck.read_core(tmp_path)


def test_one_finger_of_a_vector_alone_fails(tmp_path):
    text = "\n".join(line for line in case("readout_core.spice").splitlines()
                     if not line.startswith(("XM7[1]", "XM7[2]", "XM7[3]")))
    (tmp_path / "readout_core.spice").write_text(text)
    with pytest.raises(CrosscheckError, match="one finger of a vector"):
        crosscheck.read_core(tmp_path)


def test_finger_without_a_shown_value_fails():
    text = case("op_tt_m40.txt")
    start = text.index("finger xm6[2]")
    block = text[start:text.index("\n\n", start)]
    text = text.replace(block, "\n".join(line for line in block.splitlines() if "gmbs" not in line))
    with pytest.raises(CrosscheckError, match="showed no gmbs of XM6\\[2\\]"):
        measured_case(text=text)


@pytest.mark.parametrize("value, reason", [("1.2.3e-06", "not a number"), ("nan", "not finite")])
def test_garbled_shown_value_fails(value, reason):
    text = case("op_tt_m40.txt")
    start = text.index("finger xm7[0]")
    line = next(line for line in text[start:].splitlines() if line.strip().startswith("gm "))
    with pytest.raises(CrosscheckError, match=reason):
        crosscheck.finger_values(text.replace(line, f"         gm           {value}", 1))


@pytest.mark.parametrize("name, reason", [
    ("op_garbled.txt", "not a number"),
    ("op_missing.txt", "no gain_db"),
    ("op_not_finite.txt", "not finite"),
])
def test_garbled_or_missing_output_fails(name, reason):
    with pytest.raises(CrosscheckError, match=reason):
        measured_case(name)


def test_empty_output_fails():
    with pytest.raises(CrosscheckError, match="no supply_current|no id_"):
        crosscheck.operating_point("tt_m40", crosscheck.read_printed(""), core_devices())


def test_name_printed_twice_with_two_values_fails():
    with pytest.raises(CrosscheckError, match="twice"):
        crosscheck.read_printed("gain_db = 41.8\ngain_db = 42.0\n")


def test_currents_per_finger_fail_the_supply_sum():
    # M6 and M7 have two strings a side; one string's current each leaves the supply short
    text = case("op_tt_m40.txt")
    for finger in ("xm6[3]", "xm7[3]"):
        start = text.index(f"finger {finger}")
        line = next(line for line in text[start:].splitlines() if line.strip().startswith("id "))
        value = float(line.split()[1])
        text = text[:start] + text[start:].replace(line, f"         id           {value / 2:.6e}", 1)
    with pytest.raises(CrosscheckError, match="carry"):
        measured_case(text=text)


def test_device_without_current_fails():
    text = case("op_tt_m40.txt")
    line = next(line for line in text.splitlines() if line.startswith("id_xma ="))
    with pytest.raises(CrosscheckError, match="Ma carries no current"):
        measured_case(text=text.replace(line, "id_xma = 0"))


@pytest.mark.parametrize("log, reason", [
    ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nError: no such vector\n", "no such vector"),
    ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nnoise simulation(s) aborted\n", "aborted"),
    ("Circuit: crosscheck\n", "no analysis"),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "not at the corner"),
])
def test_log_of_a_failed_run_fails(log, reason):
    with pytest.raises(CrosscheckError, match=reason):
        crosscheck.check_log(log, -40.0)


def noise_case(text=None):
    printed = crosscheck.read_printed(case("noise_tt_m40.txt") if text is None else text)
    spectrum = crosscheck.read_spectrum(CASES / "spectrum_tt_m40.txt")
    return crosscheck.noise_figures("tt_m40", printed, spectrum, core_devices())


def test_reads_the_noise():
    found = noise_case()
    assert found["noise_uvrms"] == pytest.approx(133.69754808, abs=1e-6)
    assert found["density_10khz"] < found["density_1hz"]
    # M7 is four fingers, each with its own generators
    fingers = (1.6818040896e-05, 1.3602806534e-05, 1.4649660180e-05, 1.5663800179e-05)
    assert found["noise_devices"]["M7"] == pytest.approx(math.sqrt(sum(v ** 2 for v in fingers)) * 1e6)
    assert found["noise_parts"]["M7"]["flicker"] < found["noise_parts"]["M7"]["total"]
    pair = math.hypot(found["noise_devices"]["M3"], found["noise_devices"]["M4"])
    assert found["noise_groups"]["pair"] == pytest.approx(pair)
    # The groups hold every device that makes noise
    assert math.sqrt(sum(v ** 2 for v in found["noise_groups"].values())) == pytest.approx(
        found["noise_uvrms"], rel=1e-4)
    assert found["unmapped_uvrms"] < 0.01


def test_noise_without_a_device_total_fails():
    text = "\n".join(line for line in case("noise_tt_m40.txt").splitlines()
                     if not line.startswith("onoise_total.m.xcore.xm7[0].msky130_fd_pr__pfet_01v8 ="))
    with pytest.raises(CrosscheckError, match="no noise total for xm7\\[0\\] of M7"):
        noise_case(text)


@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False)])
def test_noise_of_an_unmapped_device_past_its_share_fails(share, passes):
    total = 1.3369754808e-04
    text = case("noise_tt_m40.txt").replace(
        "onoise_total.m.xcore.xm9.msky130_fd_pr__pfet_01v8 = 0.0000000000e+00",
        f"onoise_total.m.xcore.xm9.msky130_fd_pr__pfet_01v8 = {share * total:.10e}")
    if passes:
        assert noise_case(text)["unmapped_uvrms"] == pytest.approx(share * total * 1e6, rel=1e-3)
    else:
        with pytest.raises(CrosscheckError, match="no group takes"):
            noise_case(text)


def test_noise_table_has_a_row_for_each_device_and_group():
    found = noise_case()
    predicted = {"tt_m40": {"noise_uvrms": 137.5, "noise_groups": {"pair": 121.6},
                            "noise_devices": {"M3": 86.0}}}
    text = crosscheck.noise_table_rst(predicted, [found])
    rows = sum(len(members) + 1 for members in crosscheck.column_noise.GROUPS.values()) + 1
    assert text.count("   * - ") == rows + 1
    assert "86.0 / " in text and "121.6 / 119.2" in text and "missing / " in text


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("frequency onoise_spectrum\n1 1e-5\n10 abc\n", "not a number"),
    ("frequency inoise_spectrum\n1 1e-5\n10 1e-6\n", "not frequency and onoise_spectrum"),
    ("frequency onoise_spectrum\n10 1e-5\n1 1e-6\n", "rising"),
    ("frequency onoise_spectrum\n1 1e-5\n10 0\n", "not positive"),
])
def test_garbled_spectrum_fails(tmp_path, text, reason):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(CrosscheckError, match=reason):
        crosscheck.read_spectrum(path)


def test_spectrum_short_of_a_density_frequency_fails():
    printed = crosscheck.read_printed(case("noise_tt_m40.txt"))
    frequency, density = crosscheck.read_spectrum(CASES / "spectrum_tt_m40.txt")
    with pytest.raises(CrosscheckError, match="does not reach 10000 Hz"):
        crosscheck.noise_figures("tt_m40", printed, (frequency[:70], density[:70]), core_devices())


# NETLIST AND RUNS
def test_core_maps_every_device():
    ports, devices = crosscheck.read_core(CASES)
    assert ports == "vdd vss pix ref row ibias_col col_n col_out vkeep tail".split()
    assert devices["Mt"].instance == "XM12" and not devices["Mt"].pfet
    assert devices["Ma"].pfet and devices["Ma"].drain == "col_out"


def test_decks_are_the_benches_at_the_corner(tmp_path):
    setting = crosscheck.corner_setting("ff_85")
    ports, devices = crosscheck.read_core(CASES)
    op = crosscheck.op_deck(setting, tmp_path, ports, devices)
    assert op.startswith("readout gain at the design's operating point\n.lib ")
    assert f".include {tmp_path / 'readout_core.spice'}\n" in op
    assert f".include {tmp_path / 'bias.spice'}\n" in op and "$ROOT" not in op
    # The op is read before the bench's own gain
    assert op.index("print id_xm3") < op.index("tf v(col_out) Vdelta") < op.index("print gain_db")
    noise = crosscheck.noise_deck(setting, tmp_path, ports, 2345.6)
    assert "RM1 vant pix 2345.6\nCpix pix vss 8e-12\n" in noise and "Vpix pix 0" not in noise
    assert "RM1r vant ref 2345.6\n" in noise
    assert noise.count(".control") == 1 and "noise v(col_out) Vant" in noise
    assert "Xcore vdd vss pix ref row ibias_col col_n col_out vkeep tail readout_core\n" in noise
    # The benches' sources on rst and rst_ref reach no port of a core without detectors
    xcore = [line for line in op.splitlines() if line.startswith("Xcore ")]
    assert xcore and all(" rst" not in line for line in xcore)


@pytest.mark.parametrize("value", [None, 0.0, float("nan"), "2500"])
def test_core_without_detectors_needs_the_model_rch(tmp_path, value):
    ports, _ = crosscheck.read_core(CASES)
    with pytest.raises(CrosscheckError, match="no Rch for its stand-ins"):
        crosscheck.noise_deck(crosscheck.corner_setting("tt_m40"), tmp_path, ports, value)


def test_bench_without_a_control_block_fails(tmp_path, monkeypatch):
    (tmp_path / "dcgain.sp").write_text("title\nR1 a 0 1k\n.end\n")
    monkeypatch.setattr(crosscheck, "BENCHES", tmp_path)
    with pytest.raises(CrosscheckError, match="no .control block"):
        crosscheck.bench_deck("dcgain", crosscheck.corner_setting("tt_m40"), tmp_path, ["vdd"])


def test_op_bench_that_no_longer_drives_pix_fails(tmp_path, monkeypatch):
    text = (crosscheck.BENCHES / "op.sp").read_text().replace("Vpix pix 0 {vant}", "Vpix pix 0 0.7")
    (tmp_path / "op.sp").write_text(text)
    monkeypatch.setattr(crosscheck, "BENCHES", tmp_path)
    with pytest.raises(CrosscheckError, match="no longer drives pix"):
        crosscheck.noise_deck(crosscheck.corner_setting("tt_m40"), tmp_path, crosscheck.read_core(CASES)[0],
                              2500.0)


def test_netlist_without_a_mapped_device_fails(tmp_path):
    text = case("readout_core.spice")
    (tmp_path / "readout_core.spice").write_text(
        "\n".join(line for line in text.splitlines() if not line.startswith("XM12 ")))
    with pytest.raises(CrosscheckError, match="no instance XM12 for Mt"):
        crosscheck.read_core(tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="cannot read"):
        crosscheck.read_core(tmp_path)


def test_kit_not_on_this_machine_fails_before_any_run(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")

    def no_run(*args, **kwargs):
        raise AssertionError("ngspice was started")
    monkeypatch.setattr(subprocess, "run", no_run)
    for step in (crosscheck.measure, crosscheck.noise):
        with pytest.raises(CrosscheckError, match="missing"):
            step("tt_m40", tmp_path / "run", CASES)
    assert not (tmp_path / "run").exists()


def test_unknown_corner_fails():
    with pytest.raises(CrosscheckError, match="not a corner"):
        crosscheck.corner_setting("tt_40")


def test_corner_sets_the_supply_and_temperature():
    setting = crosscheck.corner_setting("ff_85")
    assert setting.temp == 85
    assert ".temp 85\n" in setting.lines and ".param vdd=1.8\n" in setting.lines


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None)
    with pytest.raises(CrosscheckError, match="ngspice is not on PATH"):
        crosscheck.run_deck(tmp_path, "op", "title\n.end\n", -40.0)


def test_failed_run_fails(tmp_path):
    deck = "broken deck\nX1 a b no_such_cell\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(CrosscheckError, match="ngspice exited"):
        crosscheck.run_deck(tmp_path, "op", deck, 27.0)
    assert (tmp_path / "op.log").is_file()


# PREDICTIONS AND COMMAND
def write_predictions(path, entries):
    path.write_text(json.dumps(entries))
    return path


def test_reads_predictions(tmp_path):
    path = write_predictions(tmp_path / "p.json", [corner("tt_m40"), corner("ff_85", noise_uvrms=190.0)])
    found = crosscheck.load_predictions(path)
    assert list(found) == ["tt_m40", "ff_85"]
    assert found["ff_85"]["noise_uvrms"] == 190.0


@pytest.mark.parametrize("entries, reason", [
    ("[", "not valid JSON"),
    ({}, "not a list"),
    ([], "not a list"),
    ([corner("tt_40")], "not one of"),
    ([corner(), corner()], "twice"),
    ([corner(gain_db="41.8")], "not a finite number"),
    ([corner(col_n=float("nan"))], "not a finite number"),
    ([corner(gain=41.8)], "unknown keys"),
    ([corner(devices=[1, 2])], "devices is not an object"),
    ([corner(devices={"M3": {"id": 1e-6, "gm": 2e-5}})], "unknown keys"),
    ([corner(noise_groups=[145.0])], "noise_groups is not an object"),
    ([corner(noise_devices={"M3": float("nan")})], "not a finite number"),
    ([corner(noise_groups={"pair": "145"})], "not a finite number"),
])
def test_garbled_predictions_fail(tmp_path, entries, reason):
    path = tmp_path / "p.json"
    path.write_text(entries if isinstance(entries, str) else json.dumps(entries))
    with pytest.raises(CrosscheckError, match=reason):
        crosscheck.load_predictions(path)


def test_missing_predictions_fail(tmp_path):
    with pytest.raises(CrosscheckError, match="cannot read"):
        crosscheck.load_predictions(tmp_path / "absent.json")


def stand_in(monkeypatch, measured):
    """The command with each corner's measurement taken from a mapping."""
    monkeypatch.setattr(crosscheck, "read_core", lambda netlist=None: ([], {}))

    def check_corner(name, prediction, runs=None, netlist=None):
        if isinstance(measured[name], Exception):
            raise measured[name]
        return crosscheck.compare(prediction, measured[name]), None
    monkeypatch.setattr(crosscheck, "check_corner", check_corner)


def test_command_passes_and_writes_the_table(monkeypatch, tmp_path, capsys):
    path = write_predictions(tmp_path / "p.json", [corner("tt_m40"), corner("ff_85")])
    stand_in(monkeypatch, {"tt_m40": corner("tt_m40"), "ff_85": corner("ff_85")})
    table = tmp_path / "table.rst"
    assert crosscheck.main(["--predictions", str(path), "--table", str(table)]) == 0
    assert "16 of 16 rows pass" in capsys.readouterr().out
    text = table.read_text()
    assert text.startswith(".. list-table::")
    assert text.count("   * - ") == 17


def test_command_fails_on_a_failed_row(monkeypatch, tmp_path, capsys):
    path = write_predictions(tmp_path / "p.json", [corner("tt_m40"), corner("ff_85")])
    stand_in(monkeypatch, {"tt_m40": corner("tt_m40"), "ff_85": corner("ff_85", gain_db=42.4)})
    assert crosscheck.main(["--predictions", str(path)]) == 1
    out = capsys.readouterr().out
    assert "FAIL" in out and "worst: ff_85 core gain_db" in out


def test_command_fails_when_a_corner_cannot_run(monkeypatch, tmp_path, capsys):
    path = write_predictions(tmp_path / "p.json", [corner("tt_m40"), corner("ff_85")])
    stand_in(monkeypatch, {"tt_m40": corner("tt_m40"), "ff_85": CrosscheckError("ngspice exited 1")})
    table = tmp_path / "table.rst"
    assert crosscheck.main(["--predictions", str(path), "--table", str(table)]) == 2
    assert "ff_85: ngspice exited 1" in capsys.readouterr().err
    assert not table.exists()


def test_command_runs_only_the_corners_asked(monkeypatch, tmp_path, capsys):
    path = write_predictions(tmp_path / "p.json", [corner("tt_m40"), corner("ff_85")])
    stand_in(monkeypatch, {"tt_m40": corner("tt_m40"), "ff_85": CrosscheckError("not to be run")})
    assert crosscheck.main(["--predictions", str(path), "--corners", "tt_m40"]) == 0
    assert crosscheck.main(["--predictions", str(path), "--corners", "ss_85"]) == 2
    assert "predicts no ss_85" in capsys.readouterr().err


# SCHEMATIC CORE
@pytest.fixture(scope="module")
def netlist():
    """The netlist of the current schematic, built as make netlist does."""
    result = subprocess.run([sys.executable, "-m", "tairo.flow.build", "netlist"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "netlist"


def test_operating_point_of_the_schematic_core(netlist, tmp_path):
    found = crosscheck.measure("tt_m40", tmp_path, netlist)
    devices = found["devices"]
    assert set(devices) == set(crosscheck.INSTANCES)
    assert devices["M3"]["id"] == pytest.approx(devices["Mt"]["id"] / 2, rel=0.01)
    assert devices["M3"]["id"] == pytest.approx(devices["M4"]["id"], rel=1e-3)
    bias = sizes.load()["bias"]["ibias_col_ua"] * 1e-6
    assert devices["Mb"]["id"] == pytest.approx(bias, rel=1e-3)
    assert 35 < found["gain_db"] < 50
    assert 1.0 < found["col_n"] < 1.4
    assert 20 < devices["M3"]["gm_id"] < 40
    assert all(0.3 < quantities["vgs"] < 1.5 for quantities in devices.values())


def test_noise_of_the_schematic_core(netlist, tmp_path):
    found = crosscheck.noise("tt_m40", tmp_path, netlist)
    assert found["density_1hz"] > found["density_100hz"] > found["density_10khz"] > 0
    parts = math.sqrt(sum(value ** 2 for value in found["noise_groups"].values()))
    assert parts == pytest.approx(found["noise_uvrms"], rel=1e-3)
    assert found["noise_groups"]["pair"] > found["noise_groups"]["detector"] > 0
    # M1 at about 2 kOhm in the dump state, near the 3 kOhm stand-in's 24 uVrms
    assert 10 < found["noise_devices"]["M1"] < 30
    assert found["noise_devices"]["M1"] == pytest.approx(found["noise_devices"]["M1r"], rel=0.02)
    assert found["noise_parts"]["M1"]["flicker"] < 0.01 * found["noise_parts"]["M1"]["channel"]


# THE CORE OF PIXEL AND COLUMN LOAD
PIXEL = CASES / "pixel"


def test_core_of_two_cells_maps_every_device_through_them():
    ports, devices = crosscheck.read_core(PIXEL)
    assert ports == "vdd vss pix ref vant vant_ref rst rst_ref row ibias_col col_n col_out vkeep tail".split()
    assert devices["M3"].instance == "xpixel.XM3"
    assert (devices["M3"].drain, devices["M3"].gate, devices["M3"].source) == ("xpixel.d3", "pix", "xpixel.cs")
    assert devices["M5"].source == "tail" and devices["M3c"].drain == "col_out"
    assert devices["M7"].fingers == ("xcolload.XM7[3]", "xcolload.XM7[2]", "xcolload.XM7[1]", "xcolload.XM7[0]")
    assert devices["M7"].source == "vdd" and devices["Mg"].drain == "xcolload.gs"
    assert devices["Mt"].instance == "xcolload.XM12"
    detectors = crosscheck.read_detectors(PIXEL)
    assert set(detectors) == {"M1", "M1r"}
    assert (detectors["M1r"].drain, detectors["M1r"].gate, detectors["M1r"].source) == ("ref", "rst_ref", "vant_ref")
    assert crosscheck.read_detectors(CASES) == {}
    assert crosscheck._device_path(devices["M3"]) == "m.xcore.xpixel.xm3.msky130_fd_pr__nfet_01v8"
    assert crosscheck._node(devices["M3"].drain, ports) == "xcore.xpixel.d3"


def test_decks_of_the_core_of_two_cells(tmp_path):
    setting = crosscheck.corner_setting("tt_m40")
    ports, devices = crosscheck.read_core(PIXEL)
    op = crosscheck.op_deck(setting, tmp_path, ports, devices)
    line = "Xcore vdd vss pix ref vant vant_ref rst rst_ref row ibias_col col_n col_out vkeep tail readout_core\n"
    assert line in op
    # M1 and M1r off, pix and ref on the bench's sources
    for source in ("Vrst rst 0 0\n", "Vrst_ref rst_ref 0 0\n", "Vant vant 0 {vant}\n", "Vant_ref vant_ref 0 {vant}\n",
                   "Vref ref 0 {vant}\n"):
        assert op.count(source) == 1
    assert op.index("Vrst rst 0 0\n") < op.index(line)
    assert "print id_xpixel_xm3" in op and "show m.xcore.xcolload.xm7[0].msky130_fd_pr__pfet_01v8" in op
    noise = crosscheck.noise_deck(setting, tmp_path, ports)
    for source in ("Vrst rst 0 {vdd}\n", "Vrst_ref rst_ref 0 {vdd}\n", "Vant vant 0 {vant} ac 1\n",
                   "Vant_ref vant_ref vant 0\n"):
        assert noise.count(source) == 1
    assert "Vpix" not in noise and "Vref" not in noise and "RM1" not in noise and line in noise


def test_bench_that_drives_the_reset_itself_is_driven_once(tmp_path, monkeypatch):
    text = (crosscheck.BENCHES / "op.sp").read_text().replace("Vrow row", "Vrst rst 0 0.5\nVant vant 0 0.7\nVrow row")
    (tmp_path / "op.sp").write_text(text)
    monkeypatch.setattr(crosscheck, "BENCHES", tmp_path)
    noise = crosscheck.noise_deck(crosscheck.corner_setting("tt_m40"), tmp_path, crosscheck.read_core(PIXEL)[0])
    assert "Vrst rst 0 0.5" not in noise and noise.count("Vrst rst 0 {vdd}\n") == 1
    assert "Vant vant 0 0.7" not in noise and noise.count("Vant vant 0 {vant} ac 1\n") == 1


def test_bench_without_one_core_line_fails(tmp_path, monkeypatch):
    text = (crosscheck.BENCHES / "op.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith("Xcore "))
    (tmp_path / "op.sp").write_text(text.replace(line, line + "\n" + line))
    monkeypatch.setattr(crosscheck, "BENCHES", tmp_path)
    with pytest.raises(CrosscheckError, match="2 Xcore lines"):
        crosscheck.bench_deck("op", crosscheck.corner_setting("tt_m40"), tmp_path, ["vdd"])


@pytest.mark.parametrize("ports", [["vdd", "rst"], ["vant", "vant_ref", "rst"]])
def test_core_with_part_of_the_detector_ports_fails(ports):
    with pytest.raises(CrosscheckError, match="not all of"):
        crosscheck.detector_mode(ports)


@pytest.mark.parametrize("name, expected", [
    ("onoise_total.m.xcore.xcolload.xm7[0].msky130_fd_pr__pfet_01v8.1overf", ("xcolload.xm7[0]", "1overf")),
    ("onoise_total.m.xcore.xpixel.xm1.msky130_fd_pr__nfet_01v8", ("xpixel.xm1", "total")),
    ("onoise_total.m.xcore.xm3.msky130_fd_pr__nfet_01v8.id", ("xm3", "id")),
    ("onoise_total_rm1", None),
    ("onoise_total.m.xcore.xm3", None),
])
def test_noise_names_through_the_hierarchy(name, expected):
    assert crosscheck._device_part(name) == expected


def broken_pixel(tmp_path, change):
    text = (PIXEL / "readout_core.spice").read_text()
    (tmp_path / "readout_core.spice").write_text(change(text))
    return tmp_path


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("XM12 tail", "XM3 tail"), "XM3 is in more than one cell"),
    (lambda text: text.replace("col_out col_n vss pixel", "col_out vss pixel"), "gives 11 nets to pixel"),
    (lambda text: text.rstrip().removesuffix(".ends"), "no .ends"),
    (lambda text: text.replace(".subckt colload", ".subckt pixel"), "2 subcircuits named pixel"),
    (lambda text: text.replace("XM1r ref rst_ref", "XM1q ref rst_ref"), "no instance XM1r for M1r"),
])
def test_broken_core_of_two_cells_fails(tmp_path, change, reason):
    folder = broken_pixel(tmp_path, change)
    with pytest.raises(CrosscheckError, match=re.escape(reason)):
        crosscheck.read_core(folder)
        crosscheck.read_detectors(folder)


# SUMMARY
@pytest.mark.parametrize("errors", [(0.02, 0.05), (0.05, 0.02)])
def test_summary_keeps_the_worst_corner_in_both_orders(errors):
    rows = []
    for name, error in zip(("tt_m40", "ff_85"), errors):
        predicted = corner(name)
        measured = copy.deepcopy(predicted)
        measured["devices"]["M3"]["id"] = 1.5e-6 * (1 + error)
        rows += crosscheck.compare(predicted, measured)
    line = next(line for line in crosscheck.summary(rows) if line[:2] == ["M3", "id"])
    assert line[3] == "+5.0 %"
    assert line[4] == ("ff_85" if errors[1] == 0.05 else "tt_m40")
    assert line[5] == "2 of 2"


def test_summary_shows_a_missing_value_as_failed():
    predicted = corner()
    measured = copy.deepcopy(predicted)
    del measured["devices"]["M3"]["vgs"]
    line = next(line for line in crosscheck.summary(crosscheck.compare(predicted, measured))
                if line[:2] == ["M3", "vgs"])
    assert line[3] == "none" and line[5] == "0 of 1"
    assert "Generated by" in crosscheck.summary_rst(crosscheck.compare(predicted, measured))
