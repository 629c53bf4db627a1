import json
import math
import subprocess

import numpy as np
import pytest

from tairo import kit_model
from tairo.kit_model import Geometry, ModelError, Polarity

UT = kit_model.thermal_voltage(27)


def geometry(w=10.0, l=2.0, flicker_points=(), vt0=0.5, n=1.4, ispec=1e-6, **changes):
    values = dict(kind="nfet", w=w, l=l, vt0=vt0, n=n, n_body=1.2, ispec=ispec,
                  va_weak=5.0, va_strong=15.0, ut=UT, flicker_points=flicker_points)
    values.update(changes)
    return Geometry(**values)


def polarity(*geometries):
    return Polarity(kind="nfet", geometries=geometries, avt=4e-3, abeta=1e-3)


# EKV
def test_gm_id_at_ic_1_is_the_hand_figure():
    device = geometry()
    assert device.gm_id(1e-6) == pytest.approx((1 - 1 / math.e) / (1.4 * UT), rel=1e-12)


def test_vgs_at_ic_1_is_the_hand_figure():
    device = geometry()
    assert device.vgs(1e-6) == pytest.approx(0.5 + 2 * 1.4 * UT * math.log(math.e - 1), abs=1e-12)


def test_vgs_adds_the_body_effect_and_m_divides_the_current():
    device = geometry()
    assert device.vgs(4e-6, vsb=0.3, m=4) == pytest.approx(device.vgs(1e-6) + 0.2 * 0.3, abs=1e-12)
    assert device.ic(4e-6, m=4) == pytest.approx(1.0)
    assert device.ispec_square == pytest.approx(1e-6 * 2 / 10)


def test_weak_inversion_gm_id_tends_to_one_over_n_ut():
    assert geometry().gm_id(1e-12) == pytest.approx(1 / (1.4 * UT), rel=1e-3)


@pytest.mark.parametrize("current, m", [(0.0, 1), (-1e-6, 1), (1e-6, 0)])
def test_current_and_m_must_be_positive(current, m):
    with pytest.raises(ModelError):
        geometry().gm_id(current, m)


@pytest.mark.parametrize("weak, strong", [(5.0, 15.0), (15.0, 5.0)])
def test_early_voltage_follows_log_ic_and_holds_outside(weak, strong):
    device = geometry(va_weak=weak, va_strong=strong)
    assert device.va(0.1e-6) == pytest.approx(weak)
    assert device.va(10e-6) == pytest.approx(strong)
    assert device.va(1e-6) == pytest.approx((weak + strong) / 2)
    assert device.va(0.01e-6) == pytest.approx(weak)
    assert device.va(100e-6) == pytest.approx(strong)


# FIT
@pytest.mark.parametrize("vt0, n, ispec", [(0.55, 1.45, 2e-6), (1.1, 1.9, 3e-7)])
def test_fit_recovers_synthetic_ekv_data(vt0, n, ispec):
    vg = np.arange(0.0, 1.8001, 0.005)
    current = kit_model.vg_curve(vg, vt0, n, ispec, UT)
    found = kit_model.fit_ekv(vg, current, UT)
    assert found[0] == pytest.approx(vt0, abs=1e-5)
    assert found[1] == pytest.approx(n, rel=1e-5)
    assert found[2] == pytest.approx(ispec, rel=1e-4)
    assert found[3] < 1e-6


def test_fit_without_enough_current_fails():
    vg = np.arange(0.0, 1.8001, 0.005)
    with pytest.raises(ModelError, match="fewer than ten"):
        kit_model.fit_ekv(vg, np.full_like(vg, 1e-13), UT)


def test_gate_voltage_at_a_current_interpolates_in_log_current():
    vg = np.array([0.4, 0.5, 0.6])
    current = np.array([1e-9, 1e-8, 1e-7])
    assert kit_model.vg_at_current(vg, current, math.sqrt(1e-9 * 1e-8)) == pytest.approx(0.45)
    with pytest.raises(ModelError, match="does not cross"):
        kit_model.vg_at_current(vg, current, 2e-7)
    with pytest.raises(ModelError, match="does not cross"):
        kit_model.vg_at_current(vg, current, 1e-10)


# FLICKER
@pytest.mark.parametrize("short, long", [(1e-10, 4e-10), (4e-10, 1e-10)])
def test_flicker_takes_the_nearest_length(short, long):
    model = polarity(geometry(l=2, flicker_points=((0.1, short, 0.8), (10, short, 0.8))),
                     geometry(l=20, flicker_points=((0.1, long, 1.0), (10, long, 1.0))))
    assert model.flicker(3, 1.0) == pytest.approx((short, 0.8))
    assert model.flicker(15, 1.0) == pytest.approx((long, 1.0))
    # The boundary in log L is sqrt(40), 6.32 um
    assert model.flicker(6.3, 1.0)[0] == pytest.approx(short)
    assert model.flicker(6.4, 1.0)[0] == pytest.approx(long)


@pytest.mark.parametrize("weak, strong", [(1e-10, 4e-10), (4e-10, 1e-10)])
def test_flicker_interpolates_in_log_ic(weak, strong):
    model = polarity(geometry(flicker_points=((10, strong, 1.0), (0.1, weak, 0.8))))
    assert model.flicker(2, 0.1) == pytest.approx((weak, 0.8))
    assert model.flicker(2, 10) == pytest.approx((strong, 1.0))
    assert model.flicker(2, 1.0) == pytest.approx((math.sqrt(weak * strong), 0.9))
    assert model.flicker(2, 0.01) == pytest.approx((weak, 0.8))
    assert model.flicker(2, 100) == pytest.approx((strong, 1.0))


def test_flicker_takes_the_widest_device_at_the_nearest_length():
    model = polarity(geometry(w=0.55, l=20, flicker_points=((0.1, 9e-10, 0.8), (10, 9e-10, 0.8))),
                     geometry(w=50, l=20, flicker_points=((0.1, 3e-10, 0.8), (10, 3e-10, 0.8))))
    assert model.flicker(20, 1.0)[0] == pytest.approx(3e-10)


# LOOK-UPS
def test_geometry_not_extracted_fails():
    model = polarity(geometry(w=10, l=2))
    assert model.geometry(10, 2).l == 2
    with pytest.raises(ModelError, match="not extracted"):
        model.geometry(10, 2.5)


def cgg_polarity():
    curve = tuple(1e-15 * (1 + index) for index in range(len(kit_model.CGG_VGS)))
    return Polarity(kind="nfet", geometries=(geometry(),), avt=4e-3, abeta=1e-3,
                    cgg_table=((8.0, (curve, tuple(2 * value for value in curve))),),
                    cap_table=tuple(1e-15 for _ in kit_model.CAP_GATE))


def test_cgg_inside_and_just_past_its_grid():
    model = cgg_polarity()
    assert model.cgg(8, 0.3, "saturated") == pytest.approx(1e-15)
    assert model.cgg(8, 0.9, "linear") == pytest.approx(2 * 31e-15)
    assert model.cgg(8, 0.31, "saturated") == pytest.approx(1.5e-15)
    for vgs in (0.299, 0.901):
        with pytest.raises(ModelError, match="outside"):
            model.cgg(8, vgs, "saturated")
    with pytest.raises(ModelError, match="L = 12"):
        model.cgg(12, 0.5, "saturated")
    with pytest.raises(ModelError, match="state"):
        model.cgg(8, 0.5, "off")


def test_mos_capacitor_just_past_its_grid():
    model = cgg_polarity()
    assert model.cap(1.8) == pytest.approx(1e-15)
    for gate in (-0.001, 1.801):
        with pytest.raises(ModelError, match="outside"):
            model.cap(gate)


def test_pfet_has_no_gate_capacitance():
    model = Polarity(kind="pfet", geometries=(geometry(kind="pfet"),), avt=1e-3, abeta=1e-3)
    with pytest.raises(ModelError, match="nfet only"):
        model.cgg(8, 0.5, "saturated")
    with pytest.raises(ModelError, match="nfet only"):
        model.cap(1.0)


@pytest.mark.parametrize("rows, expected", [([("a", 0.002), ("b", -0.005)], "b"),
                                            ([("b", -0.005), ("a", 0.002)], "b")])
def test_worst_takes_the_largest_magnitude_in_both_orders(rows, expected):
    assert kit_model.worst(rows, 1)[0] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        kit_model.worst([], 1)


# FILES
def test_load_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        kit_model.load(tmp_path / "model.json")


def minimal_data():
    curve = [1e-15] * len(kit_model.CGG_VGS)
    entry = {"w": 10, "l": 2, "vt0": 0.6, "n": 1.4, "n_body": 1.2, "ispec": 1e-6, "va_weak": 5,
             "va_strong": 15, "flicker": [{"ic": 0.1, "kf": 3e-10, "af": 0.84}, {"ic": 10, "kf": 3e-10, "af": 0.84}]}
    section = {"geometries": [entry], "mismatch": [], "avt": 4e-3, "abeta": 1e-4}
    data = {"format": kit_model.FORMAT, "name": "tt_m40", "process": "tt", "temp_c": -40,
            "ut": kit_model.thermal_voltage(-40), "nfet": dict(section), "pfet": dict(section)}
    data["nfet"]["cgg"] = {"vgs": list(kit_model.CGG_VGS), "curves": [{"l": 8, "saturated": curve, "linear": curve}]}
    data["nfet"]["cap"] = {"v": list(kit_model.CAP_GATE), "c": [1e-15] * len(kit_model.CAP_GATE)}
    return data


def test_load_reads_a_written_model(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(minimal_data()))
    model = kit_model.load(path)
    assert model.nfet.geometry(10, 2).vgs(1e-6) == pytest.approx(0.6 + 2 * 1.4 * model.ut * math.log(math.e - 1))
    assert model.pfet.kind == "pfet"


def garble(change):
    data = minimal_data()
    change(data)
    return json.dumps(data)


@pytest.mark.parametrize("text", [
    "{\"format\": 1, ",
    "",
    garble(lambda data: data.pop("ut")),
    garble(lambda data: data["nfet"]["geometries"][0].pop("ispec")),
    garble(lambda data: data["nfet"]["geometries"][0].update(vt0="0.6")),
    garble(lambda data: data["pfet"].update(avt=None)),
    garble(lambda data: data["nfet"]["cap"].update(c=[1e-15])),
    garble(lambda data: data.update(format=0)),
    "[1, 2]",
], ids=["truncated", "empty", "no ut", "no ispec", "text number", "null avt", "short cap", "format", "list"])
def test_load_of_a_garbled_file_fails(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        kit_model.load(path)


def test_load_rejects_a_value_that_is_not_finite(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(garble(lambda data: data["nfet"]["geometries"][0].update(n=float("nan"))))
    with pytest.raises(ModelError, match="finite"):
        kit_model.load(path)


# NGSPICE OUTPUT
def test_missing_ngspice_output_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        kit_model.read_table(tmp_path / "sweep.txt", ["i(Vsn0)"])
    with pytest.raises(ModelError, match="cannot read"):
        kit_model.read_scalars(tmp_path / "op.txt", ["vg_n0_0"])


def test_table_with_an_unparsed_line_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(Vsn0)\n 0.0 1e-12\n 0.005 oops\n 0.01 3e-12\n")
    with pytest.raises(ModelError, match="line 3"):
        kit_model.read_table(path, ["i(Vsn0)"])


def test_table_with_other_columns_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(Vsn1)\n 0.0 1e-12\n 0.005 2e-12\n")
    with pytest.raises(ModelError, match="columns"):
        kit_model.read_table(path, ["i(Vsn0)"])


def test_scalars_read_and_an_unparsed_line_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vg_n0_0 = 5.4e-01\ndid_n0_0 = 4.7e-07\n")
    assert kit_model.read_scalars(path, ["vg_n0_0", "did_n0_0"]) == {"vg_n0_0": 0.54, "did_n0_0": 4.7e-07}
    with pytest.raises(ModelError, match="missing"):
        kit_model.read_scalars(path, ["vg_n0_0", "dgm_n0_0"])
    path.write_text("vg_n0_0 = 5.4e-01\nError: no such vector dgm_n0_0\n")
    with pytest.raises(ModelError, match="line 2"):
        kit_model.read_scalars(path, ["vg_n0_0"])
    path.write_text("vg_n0_0 = nan\n")
    with pytest.raises(ModelError, match="finite"):
        kit_model.read_scalars(path, ["vg_n0_0"])


def test_kit_not_on_this_machine_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")

    def refuse(*args, **kwargs):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(subprocess, "run", refuse)
    with pytest.raises(ModelError, match="missing"):
        kit_model.extract("tt_m40", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_corner_not_in_the_specification_fails(tmp_path):
    with pytest.raises(ModelError, match="not one of"):
        kit_model.extract("tt_40", tmp_path / "run")


def test_ngspice_failure_is_caught(tmp_path):
    deck = "broken\nX1 d g 0 0 no_such_model w=1 l=1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ModelError, match="ngspice failed"):
        kit_model.run_ngspice(tmp_path, deck, ["op.txt"])


# END TO END
def test_extract_at_tt_m40(tmp_path):
    model = kit_model.extract("tt_m40", tmp_path / "tt_m40")
    assert model.name == "tt_m40" and model.temp_c == -40
    assert model.ut == pytest.approx(0.020091, abs=1e-6)
    # The plan's operating point, read from the kit in ngspice
    assert model.nfet.geometry(10, 2).vgs(1e-6) == pytest.approx(0.60, abs=0.015)
    for kind in ("nfet", "pfet"):
        polarity = getattr(model, kind)
        for device in polarity.geometries:
            assert 1.1 < device.n < 2.2 and 1.1 < device.n_body < 1.4
            assert 0 < device.va_weak and 0 < device.va_strong
    # The kit's sigma of delvto gives 1.77 mV for a 4/2 nfet pair; sixty pairs read it within 20 %
    assert model.nfet.mismatch[0]["sigma_dvgs"] == pytest.approx(1.77e-3, rel=0.2)
    assert model.nfet.cgg(8, 0.9, "linear") > model.nfet.cgg(8, 0.3, "saturated")
    kf, af = model.nfet.flicker(20, 1.0)
    # 0.55 uV/rtHz at 1 Hz for 1000 um^2 in the plan
    assert math.sqrt(kf / 1000) == pytest.approx(0.55e-6, rel=0.15)
    again = kit_model.load(tmp_path / "tt_m40" / "model.json")
    assert again == model
    # The seed gives the same draws twice
    first = kit_model.read_table(tmp_path / "tt_m40" / "mismatch" / "mismatch.txt",
                                 kit_model.mismatch_deck(kit_model.mismatch_lines("tt_m40"))[1])
    second = kit_model.run_mismatch(kit_model.mismatch_lines("tt_m40"), tmp_path / "again")
    assert np.array_equal(first[1], second[1])
    assert np.std(first[1][-1, 0::2] / first[1][-1, 1::2]) > 0
