import json
import math
import subprocess

import numpy as np
import pytest

from tairo.sizing import kit_model
from tairo.sizing.kit_model import Geometry, ModelError, Polarity

UT = kit_model.thermal_voltage(27)
TABLE_IC = (0.01, 0.1, 1.0, 10.0)
VA_IC = (0.1, 10.0)
VA_VDS = (0.3, 0.6)


def ekv_table(n=1.4, vt0=0.5, ut=UT, slopes=None, gms=(1.3, 1.28, 1.26, 1.25)):
    """A gm/Id table of an EKV device, or of one whose slope factor takes the given values."""
    slopes = slopes or (n,) * len(TABLE_IC)
    return tuple((ic, kit_model.ekv_shape(ic) / (slope * ut), ratio,
                  vt0 + 2 * n * ut * math.log(math.expm1(math.sqrt(ic))))
                 for ic, slope, ratio in zip(TABLE_IC, slopes, gms))


def va_table(values=((4.0, 5.0), (10.0, 15.0))):
    """(ic, vds, va) with values[ic index][vds index]."""
    return tuple((ic, vds, values[row][column]) for row, ic in enumerate(VA_IC)
                 for column, vds in enumerate(VA_VDS))


def geometry(w=10.0, l=2.0, flicker_points=(), vt0=0.5, n=1.4, ispec=1e-6, **changes):
    values = dict(kind="nfet", w=w, l=l, vt0=vt0, n=n, n_body=1.2, ispec=ispec,
                  va_weak=5.0, va_strong=15.0, ut=UT, flicker_points=flicker_points,
                  table=ekv_table(n, vt0), va_table=va_table())
    values.update(changes)
    return Geometry(**values)


def polarity(*geometries):
    return Polarity(kind="nfet", geometries=geometries, avt=4e-3, abeta=1e-3)


# EKV
def test_gm_id_at_ic_1_is_the_hand_figure():
    device = geometry()
    assert device.gm_id(1e-6) == pytest.approx((1 - 1 / math.e) / (1.4 * UT), rel=1e-12)
    assert device.ekv_gm_id(1e-6) == pytest.approx((1 - 1 / math.e) / (1.4 * UT), rel=1e-12)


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


# TABLES
@pytest.mark.parametrize("low, high", [(1.5, 2.0), (2.0, 1.5)])
def test_slope_takes_the_neighbours_in_log_ic(low, high):
    device = geometry(table=ekv_table(slopes=(1.3, low, high, 1.7)))
    middle = math.sqrt(0.1 * 1.0)
    assert device.slope(middle * 1e-6) == pytest.approx((low + high) / 2)
    assert device.gm_id(middle * 1e-6) == pytest.approx(kit_model.ekv_shape(middle) / (UT * (low + high) / 2))
    assert device.gm_id(1e-6) == pytest.approx(kit_model.ekv_shape(1.0) / (UT * high))
    # A quarter of the way in log IC from IC 1 to IC 10
    assert device.slope(10 ** 0.25 * 1e-6) == pytest.approx(high + (1.7 - high) / 4)


@pytest.mark.parametrize("weak, strong", [(1.3, 1.7), (1.7, 1.3)])
def test_just_outside_the_table_holds_the_end_value(weak, strong):
    device = geometry(table=ekv_table(slopes=(weak, 1.5, 1.5, strong), gms=(weak, 1.2, 1.2, strong)))
    for ic, end in ((0.0099, weak), (1e-5, weak), (10.1, strong), (1e3, strong)):
        assert device.slope(ic * 1e-6) == pytest.approx(end)
        assert device.gms_gm(ic * 1e-6) == pytest.approx(end)
    # Outside the table gm/Id keeps the EKV shape with the end slope factor
    assert device.gm_id(10.1e-6) == pytest.approx(kit_model.ekv_shape(10.1) / (UT * strong))


@pytest.mark.parametrize("low, high", [(1.2, 1.4), (1.4, 1.2)])
def test_source_conductance_is_linear_in_log_ic(low, high):
    device = geometry(table=ekv_table(gms=(1.3, low, high, 1.25)))
    assert device.gms_gm(math.sqrt(0.1) * 1e-6) == pytest.approx((low + high) / 2)
    assert device.gms_gm(1e-6, m=1) == pytest.approx(high)


def test_vgs_follows_the_measured_table():
    table = ekv_table()
    lifted = tuple((ic, gm_id, gms, vgs + (0.01 if ic == 1.0 else 0.0)) for ic, gm_id, gms, vgs in table)
    device = geometry(table=lifted)
    assert device.vgs(1e-6) == pytest.approx(device.ekv_vgs(1e-6) + 0.01, abs=1e-12)
    assert device.vgs(math.sqrt(10) * 1e-6) == pytest.approx(device.ekv_vgs(math.sqrt(10) * 1e-6) + 0.005)
    assert device.vgs(100e-6) == pytest.approx(device.ekv_vgs(100e-6), abs=1e-12)


@pytest.mark.parametrize("weak, strong", [(5.0, 15.0), (15.0, 5.0)])
def test_early_voltage_follows_log_ic_and_holds_outside(weak, strong):
    device = geometry(va_table=va_table(((weak - 1, weak), (strong - 1, strong))))
    assert device.va(0.1e-6) == pytest.approx(weak)
    assert device.va(10e-6) == pytest.approx(strong)
    assert device.va(1e-6) == pytest.approx((weak + strong) / 2)
    assert device.va(0.099e-6) == pytest.approx(weak)
    assert device.va(10.1e-6) == pytest.approx(strong)


@pytest.mark.parametrize("short, long", [(4.0, 8.0), (8.0, 4.0)])
def test_early_voltage_is_linear_in_drain_voltage_and_holds_outside(short, long):
    device = geometry(va_table=va_table(((short, long), (2 * short, 2 * long))))
    assert device.va(0.1e-6, vds=0.45) == pytest.approx((short + long) / 2)
    assert device.va(0.1e-6, vds=0.29) == pytest.approx(short)
    assert device.va(0.1e-6, vds=0.61) == pytest.approx(long)
    assert device.va(1e-6, vds=0.3) == pytest.approx(1.5 * short)
    assert device.va(1e-6, vds=0.45) == pytest.approx(0.75 * (short + long))


def test_a_geometry_without_tables_fails():
    device = geometry(table=(), va_table=())
    for call in (device.gm_id, device.slope, device.gms_gm, device.vgs, device.va, device.capacitances,
                 lambda current: device.stack_share(current, 16)):
        with pytest.raises(ModelError, match="table"):
            call(1e-6)


@pytest.mark.parametrize("low, high", [(1.3, 1.2), (1.2, 1.3)])
def test_lifted_source_moves_along_to_the_lifted_table(low, high):
    device = geometry(table=ekv_table(gms=(low,) * 4), lifted_table=ekv_table(gms=(high,) * 4, slopes=(1.2,) * 4))
    lift = kit_model.LIFTED_VSB
    assert device.gms_gm(1e-6) == pytest.approx(low)
    assert device.gms_gm(1e-6, vsb=lift / 4) == pytest.approx(low + (high - low) / 4)
    assert device.gms_gm(1e-6, vsb=2 * lift) == pytest.approx(high)
    assert device.slope(1e-6, vsb=lift / 2) == pytest.approx((1.4 + 1.2) / 2)
    # Without a lifted table the source's lift is not seen
    assert geometry().gms_gm(1e-6, vsb=lift) == pytest.approx(1.26)


@pytest.mark.parametrize("weak, strong", [(2e-15, 5e-15), (5e-15, 2e-15)])
def test_capacitances_follow_log_ic_and_hold_outside(weak, strong):
    device = geometry(capacitance_table=((0.1, weak, 0.0, weak / 2), (10.0, strong, 1e-16, strong / 2)))
    assert device.capacitances(1e-6) == pytest.approx(((weak + strong) / 2, 0.5e-16, (weak + strong) / 4))
    assert device.capacitances(1e-9)[0] == pytest.approx(weak)
    assert device.capacitances(1e-3)[0] == pytest.approx(strong)


@pytest.mark.parametrize("weak, strong", [(0.97, 0.89), (0.89, 0.97)])
def test_stack_share_follows_log_ic(weak, strong):
    device = geometry(stack_table=((16, 0.1, weak), (16, 10.0, strong)))
    assert device.stack_share(1e-6, 16) == pytest.approx((weak + strong) / 2)
    assert device.stack_share(100e-6, 16) == pytest.approx(strong)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_stack_share_is_of_its_own_count(order):
    rows = [((5, 0.1, 1.05), (5, 10.0, 0.95)), ((16, 0.1, 1.15), (16, 10.0, 0.85))]
    device = geometry(stack_table=rows[order[0]] + rows[order[1]])
    assert device.stack_share(0.1e-6, 5) == pytest.approx(1.05)
    assert device.stack_share(10e-6, 16) == pytest.approx(0.85)
    with pytest.raises(ModelError, match="no stack of 8 fingers; the model measures \\[5, 16\\]"):
        device.stack_share(1e-6, 8)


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


@pytest.mark.parametrize("rows, expected", [([("n", 1, 1, "diode", 0.1, 0.0, 0.01), ("n", 1, 1, "diode", 0.055, 0.0, 0.03)], 0.01),
                                            ([("n", 1, 1, "diode", 0.055, 0.0, 0.03), ("n", 1, 1, "diode", 0.1, 0.0, 0.01)], 0.01)])
def test_a_check_at_a_band_edge_goes_to_the_upper_band(rows, expected):
    first, second, third = kit_model.CHECK_BANDS
    assert kit_model.worst(kit_model.band_rows(rows, second), 6)[6] == expected
    assert kit_model.worst(kit_model.band_rows(rows, first), 6)[6] == 0.03
    assert kit_model.band_rows([("n", 1, 1, "diode", 10.0, 0.0, 0.0)], third)
    assert not kit_model.band_rows([("n", 1, 1, "diode", 10.01, 0.0, 0.0)], third)


# MISMATCH
def mismatch_gates(offsets, strong_offsets, gm_id=10.0):
    """Diode gate voltages of every mismatch device, the first device of each pair moved by the
    given offsets at IC 0.1 and at IC 10."""
    pairs = kit_model.MISMATCH_PAIRS
    columns = []
    for kind in kit_model.DEVICES:
        for _ in kit_model.MISMATCH_GEOMETRIES[kind]:
            for pair in range(pairs):
                for first in (True, False):
                    weak = 0.5 + (offsets[pair] if first else 0.0)
                    strong = 0.8 + (strong_offsets[pair] if first else 0.0)
                    levels = np.array([weak, weak + 0.001, strong, strong + math.log(1.05) / gm_id])
                    columns.append(levels if kind == "nfet" else kit_model.VDD - levels)
    return np.array(columns).T


def mismatch_ispecs():
    return {(kind, geometry): 1e-6 for kind in kit_model.DEVICES for geometry in kit_model.MISMATCH_GEOMETRIES[kind]}


def test_mismatch_figures_of_known_offsets():
    pairs = kit_model.MISMATCH_PAIRS
    offsets = np.where(np.arange(pairs) % 2 == 0, 1e-3, -1e-3)
    found = kit_model.mismatch_figures(mismatch_gates(offsets, offsets - 2e-5 * np.sign(offsets)), mismatch_ispecs())
    sigma = float(np.std(offsets, ddof=1))
    for kind in kit_model.DEVICES:
        for entry, (w, l) in zip(found[kind], kit_model.MISMATCH_GEOMETRIES[kind]):
            assert entry["sigma_dvgs"] == pytest.approx(sigma, rel=1e-9)
            assert entry["avt"] == pytest.approx(sigma * math.sqrt(w * l), rel=1e-9)
            # gm/Id 10 /V times the 20 uV left at IC 10
            assert entry["sigma_dbeta"] == pytest.approx(10 * 2e-5 * sigma / 1e-3, rel=1e-6)


def test_mismatch_table_of_the_wrong_shape_fails():
    gates = mismatch_gates(np.zeros(kit_model.MISMATCH_PAIRS), np.zeros(kit_model.MISMATCH_PAIRS))
    with pytest.raises(ModelError, match="levels"):
        kit_model.mismatch_figures(gates[:, :-1], mismatch_ispecs())
    with pytest.raises(ModelError, match="levels"):
        kit_model.mismatch_figures(gates[:3], mismatch_ispecs())


def test_mismatch_diode_that_does_not_rise_fails():
    gates = mismatch_gates(np.zeros(kit_model.MISMATCH_PAIRS), np.zeros(kit_model.MISMATCH_PAIRS))
    gates[3, 0] = gates[2, 0]
    with pytest.raises(ModelError, match="does not rise"):
        kit_model.mismatch_figures(gates, mismatch_ispecs())


# PROBES
def test_probe_text_is_read():
    found = kit_model.parse_probe("pfet:4/2:8.6e-9")
    assert (found.kind, found.w, found.l, found.current, found.vds, found.vsb, found.ic) == (
        "pfet", 4.0, 2.0, 8.6e-9, kit_model.SATURATED_VDS, 0.0, False)
    found = kit_model.parse_probe("pfet:20/20:0.65ic:0.44:0.3")
    assert (found.current, found.ic, found.vds, found.vsb) == (0.65, True, 0.44, 0.3)
    assert kit_model.parse_probe("nfet:4/0.5:3.7e-6:diode").vds is None
    assert kit_model.parse_probe(found.label) == found


@pytest.mark.parametrize("text", ["", "pfet:4/2", "mosfet:4/2:1e-9", "pfet:4:1e-9", "pfet:4/2:-1e-9",
                                  "pfet:4/2:1e-9:0", "pfet:4/2:1e-9:0.6:1.8", "pfet:4/2:1e-9:0.6:-0.1",
                                  "pfet:4/2:1e-9:0.6:0:1", "pfet:4/2:nan", "pfet:4/2:1e-9:triode"])
def test_garbled_probe_text_fails(text):
    with pytest.raises(ModelError, match="probe"):
        kit_model.parse_probe(text)


def test_probe_of_nothing_fails(tmp_path):
    with pytest.raises(ModelError, match="no probes"):
        kit_model.probe("tt_m40", tmp_path, [], model=None)


# FILES
def test_load_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        kit_model.load(tmp_path / "model.json")


def minimal_data():
    curve = [1e-15] * len(kit_model.CGG_VGS)
    ut = kit_model.thermal_voltage(-40)
    table = [{"ic": ic, "gm_id": gm_id, "gms_gm": gms, "vgs": vgs}
             for ic, gm_id, gms, vgs in ekv_table(vt0=0.6, ut=ut)]
    entry = {"w": 10, "l": 2, "vt0": 0.6, "n": 1.4, "n_body": 1.2, "ispec": 1e-6, "va_weak": 5,
             "va_strong": 15,
             "flicker": [{"ic": 0.1, "kf": 3e-10, "af": 0.84, "white": 1.5},
                         {"ic": 10, "kf": 3e-10, "af": 0.84, "white": 1.3}],
             "table": table, "va_table": [{"ic": ic, "vds": vds, "va": va} for ic, vds, va in va_table()],
             "capacitances": [{"ic": ic, "cgs": 3e-15, "cgd": 1e-16, "cgb": 1e-15} for ic in TABLE_IC],
             "lifted": [dict(point) for point in table],
             "stack": [{"fingers": count, "ic": ic, "share": 0.95}
                       for count in kit_model.STACK_COUNTS for ic in TABLE_IC]}
    channel = {"w": 5, "l": 0.5, "source": 0.8, "gates": [1.7, 1.75, 1.8], "resistances": [4000.0, 2600.0, 1800.0],
               "thermal": 0.87, "cgd": 8e-15}
    section = {"geometries": [entry], "mismatch": [], "avt": 4e-3, "abeta": 1e-4, "channels": [channel]}
    data = {"format": kit_model.FORMAT, "name": "tt_m40", "process": "tt", "temp_c": -40,
            "ut": ut, "nfet": dict(section), "pfet": dict(section)}
    data["nfet"]["cgg"] = {"vgs": list(kit_model.CGG_VGS), "curves": [{"l": 8, "saturated": curve, "linear": curve}]}
    data["nfet"]["cap"] = {"v": list(kit_model.CAP_GATE), "c": [1e-15] * len(kit_model.CAP_GATE)}
    return data


def test_load_reads_a_written_model(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(minimal_data()))
    model = kit_model.load(path)
    device = model.nfet.geometry(10, 2)
    assert device.vgs(1e-6) == pytest.approx(0.6 + 2 * 1.4 * model.ut * math.log(math.e - 1))
    assert device.gm_id(1e-6) == pytest.approx((1 - 1 / math.e) / (1.4 * model.ut))
    assert device.gms_gm(1e-6) == pytest.approx(1.26)
    assert device.va(10e-6, vds=0.45) == pytest.approx(12.5)
    assert model.pfet.kind == "pfet"


@pytest.mark.parametrize("weak, strong", [(1.5, 1.3), (1.3, 1.5)])
def test_thermal_noise_interpolates_in_log_ic(tmp_path, weak, strong):
    data = minimal_data()
    points = first_geometry(data)["flicker"]
    points[0]["white"], points[1]["white"] = weak, strong
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    model = kit_model.load(path)
    assert model.nfet.white(2, 0.1) == pytest.approx(weak)
    assert model.nfet.white(2, 10) == pytest.approx(strong)
    assert model.nfet.white(2, 1.0) == pytest.approx(math.sqrt(weak * strong))
    assert model.nfet.white(2, 0.001) == pytest.approx(weak)
    assert model.nfet.white(2, 1000) == pytest.approx(strong)


def garble(change):
    data = minimal_data()
    change(data)
    return json.dumps(data)


def first_geometry(data):
    return data["nfet"]["geometries"][0]


def first_channel(data):
    return data["nfet"]["channels"][0]


@pytest.mark.parametrize("change, message", [
    (lambda data: first_geometry(data).pop("table"), "table"),
    (lambda data: first_geometry(data).pop("va_table"), "va_table"),
    (lambda data: first_geometry(data).pop("capacitances"), "capacitances"),
    (lambda data: first_geometry(data)["capacitances"][0].update(cgs=0.0), "capacitance table value"),
    (lambda data: first_geometry(data)["capacitances"].reverse(), "capacitance table does not rise"),
    (lambda data: first_geometry(data).pop("lifted"), "lifted"),
    (lambda data: first_geometry(data)["lifted"][0].update(gms_gm=0.5), "lifted: a gm/Id table value"),
    (lambda data: first_geometry(data)["stack"][0].update(share=0.0), "stack share"),
    (lambda data: first_geometry(data)["stack"][0].update(share="0.9"), "not a finite number"),
    (lambda data: first_geometry(data)["stack"][0].update(fingers=0), "finger count is 0"),
    (lambda data: first_geometry(data)["stack"][0].update(fingers="16"), "finger count is '16'"),
    (lambda data: first_geometry(data)["stack"][0].pop("fingers"), "garbled"),
    (lambda data: first_geometry(data)["stack"][0].update(ic=100.0), "stack of 4 fingers does not rise"),
    (lambda data: first_geometry(data).update(table=first_geometry(data)["table"][:1]), "1 points"),
    (lambda data: first_geometry(data)["table"].reverse(), "does not rise"),
    (lambda data: first_geometry(data)["table"][0].update(gms_gm=0.9), "out of range"),
    (lambda data: first_geometry(data)["va_table"].pop(), "full grid"),
    (lambda data: first_geometry(data)["va_table"][-1].update(vds=0.3), "full grid"),
    (lambda data: first_geometry(data)["va_table"][0].update(va=-1), "out of range"),
    (lambda data: data.update(format=3), "extract the model again"),
    (lambda data: first_geometry(data)["flicker"][0].pop("white"), "white"),
    (lambda data: first_geometry(data)["flicker"][0].update(white=0.0), "thermal noise out of range"),
    (lambda data: first_channel(data)["resistances"].reverse(), "does not fall as the gate rises"),
    (lambda data: first_channel(data)["gates"].reverse(), "gates do not rise"),
    (lambda data: first_channel(data)["resistances"].pop(), "3 gates and 2 resistances"),
    (lambda data: first_channel(data).update(thermal=0.0), "out of range"),
    (lambda data: first_channel(data).update(cgd=-1e-15), "out of range"),
    (lambda data: first_channel(data).update(gates=[1.8], resistances=[1800.0]), "1 gates"),
    (lambda data: first_channel(data).pop("thermal"), "garbled"),
    (lambda data: data["nfet"].pop("channels"), "garbled"),
], ids=["no table", "no va table", "no capacitances", "zero cgs", "falling capacitances", "no lifted table",
        "lifted gms below gm", "zero stack share", "garbled stack share", "zero stack count",
        "garbled stack count", "no stack count", "falling stack",
        "one point", "falling", "gms below gm", "short grid", "repeated vds",
        "negative va", "old format", "no thermal noise", "zero thermal noise",
        "rising channel", "falling gates", "short channel", "zero channel noise", "negative cgd",
        "one channel point", "no channel noise", "no channels"])
def test_load_of_a_model_without_its_tables_fails(tmp_path, change, message):
    path = tmp_path / "model.json"
    path.write_text(garble(change))
    with pytest.raises(ModelError, match=message):
        kit_model.load(path)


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


# CHANNELS
def channel(gates=(1.0, 1.4, 1.8), resistances=(1e9, 1e5, 2e3)):
    return kit_model.Channel("nfet", 5.0, 0.5, 0.8, tuple(gates), tuple(resistances), 0.87, 8e-15)


def test_channel_resistance_is_log_linear_in_the_gate():
    found = channel()
    assert found.resistance(1.8) == pytest.approx(2e3)
    assert found.resistance(1.2) == pytest.approx(1e7)
    assert found.resistance(1.6) == pytest.approx(math.sqrt(1e5 * 2e3))
    assert found.gate_at(1e7) == pytest.approx(1.2)
    assert found.gate_at(found.resistance(1.55)) == pytest.approx(1.55)


@pytest.mark.parametrize("gate", [0.999, 1.801])
def test_channel_just_outside_its_gates_fails(gate):
    with pytest.raises(ModelError, match="outside the measured"):
        channel().resistance(gate)


@pytest.mark.parametrize("resistance", [1.99e3, 1.01e9])
def test_channel_just_outside_its_resistances_fails(resistance):
    with pytest.raises(ModelError, match="outside the measured"):
        channel().gate_at(resistance)


def test_channel_that_was_not_measured_fails():
    found = Polarity(kind="nfet", geometries=(), avt=4e-3, abeta=1e-3, channels=(channel(),))
    assert found.channel(5, 0.5).w == 5.0
    with pytest.raises(ModelError, match="4/0.5 was not measured; the model has 5/0.5"):
        found.channel(4, 0.5)


def channel_data(resistances, temp_c=-40.0):
    """Sweep currents of every channel geometry that give these resistances, the copy below
    carrying a leakage that the difference cancels, and a noise of twice 4kT/R."""
    gates = np.array(kit_model.CHANNEL_GATES)
    count = len(kit_model.CHANNEL_GEOMETRIES)
    currents = np.zeros((len(gates), 2 * count))
    leak = -1e-13
    for index in range(count):
        currents[:, 2 * index] = leak + kit_model.CHANNEL_STEP / resistances
        currents[:, 2 * index + 1] = leak - kit_model.CHANNEL_STEP / resistances
    kt = kit_model.BOLTZMANN_EV * kit_model.CHARGE * (temp_c + 273.15)
    total = math.sqrt(2 * 4 * kt / abs(resistances[-1]))
    noise = np.hstack([np.full((3, count), total), np.full((3, count), total / 10)])
    return gates, currents, [-8e-15] * count, noise


def test_channel_figures_against_hand_calculation():
    gates = np.array(kit_model.CHANNEL_GATES)
    resistances = 2e3 * np.exp((1.8 - gates) / 0.04)
    found = kit_model.channel_figures(-40.0, *channel_data(resistances))
    assert len(found) == len(kit_model.CHANNEL_GEOMETRIES)
    first = found[0]
    # Down to the last gate whose resistance stays at 1 TOhm or less
    kept = resistances <= kit_model.CHANNEL_RESISTANCE_MOST
    assert first["gates"] == pytest.approx(list(gates[kept]))
    assert first["resistances"] == pytest.approx(list(resistances[kept]), rel=1e-6)
    assert first["gates"][0] > gates[0]
    assert first["thermal"] == pytest.approx(2 * 0.99, rel=1e-6)
    assert first["cgd"] == pytest.approx(8e-15)
    assert first["source"] == kit_model.CHANNEL_SOURCE


def test_channel_that_does_not_fall_with_the_gate_fails():
    gates = np.array(kit_model.CHANNEL_GATES)
    resistances = 2e3 * np.exp((1.8 - gates) / 0.1)
    resistances[-5] = resistances[-7]
    with pytest.raises(ModelError, match="does not fall"):
        kit_model.channel_figures(-40.0, *channel_data(resistances))


@pytest.mark.parametrize("top", [-2e3, 2e12])
def test_channel_unresolved_at_the_top_gate_fails(top):
    gates = np.array(kit_model.CHANNEL_GATES)
    resistances = 2e3 * np.exp((1.8 - gates) / 0.1)
    resistances[-1] = top
    with pytest.raises(ModelError, match="at the top gate"):
        kit_model.channel_figures(-40.0, *channel_data(resistances))


def test_channel_tables_of_the_wrong_shape_fail():
    gates = np.array(kit_model.CHANNEL_GATES)
    data = list(channel_data(2e3 * np.exp((1.8 - gates) / 0.1)))
    with pytest.raises(ModelError, match="not the gates"):
        kit_model.channel_figures(-40.0, data[0][:-1], *data[1:])
    with pytest.raises(ModelError, match="columns"):
        kit_model.channel_figures(-40.0, data[0], data[1][:, :-1], *data[2:])
    data[2] = [8e-15] * len(data[2])
    with pytest.raises(ModelError, match="Cgd"):
        kit_model.channel_figures(-40.0, *data)


def test_channel_op_without_points_fails(tmp_path):
    with pytest.raises(ModelError, match="no gate levels"):
        kit_model.channel_op("tt_m40", tmp_path, 5, 0.5, 1, [])
    with pytest.raises(ModelError, match="not positive"):
        kit_model.channel_op("tt_m40", tmp_path, 5, 0.5, 1, [(1.8, 0.0)])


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
    # The kit's sigma of delvto gives 1.77 mV for a 4/2 nfet pair; 200 pairs read 1.51 mV
    assert model.nfet.mismatch[0]["pairs"] == kit_model.MISMATCH_PAIRS
    assert model.nfet.mismatch[0]["sigma_dvgs"] == pytest.approx(1.77e-3, rel=0.2)
    assert model.nfet.cgg(8, 0.9, "linear") > model.nfet.cgg(8, 0.3, "saturated")
    kf, af = model.nfet.flicker(20, 1.0)
    # 0.55 uV/rtHz at 1 Hz for 1000 um^2 in the plan
    assert math.sqrt(kf / 1000) == pytest.approx(0.55e-6, rel=0.15)
    # The kit's channel noise in weak inversion, against 2qI: about 1.5 for the
    # nfet and 0.5 for the pfet, as a .noise of single devices also gave
    assert 1.2 < model.nfet.white(20, 0.1) < 1.8
    assert 0.3 < model.pfet.white(20, 0.1) < 0.7

    # Tables of the gain-setting diode, whose slope factor the single-n fit misses by 15 % at IC 0.01
    diode = model.pfet.geometry(4, 2)
    assert [point[0] for point in diode.table] == pytest.approx(kit_model.TABLE_IC, rel=0.1)
    assert len(diode.va_table) == len(kit_model.VA_IC) * len(kit_model.VA_VDS)
    assert diode.gm_id(8.6e-9) == pytest.approx(21.1, rel=0.03)
    assert diode.ekv_gm_id(8.6e-9) > 1.1 * diode.gm_id(8.6e-9)
    assert 2.0 < diode.slope(8.6e-9) < 2.4
    assert 1.2 < diode.gms_gm(8.6e-9) < 1.35
    # A source lifted 0.6 V lowers the nfet's slope factor in weak inversion
    follower = model.nfet.geometry(10, 2)
    assert follower.gm_id(0.1 * follower.ispec, vsb=kit_model.LIFTED_VSB) > 1.03 * follower.gm_id(0.1 * follower.ispec)
    assert follower.gms_gm(0.1 * follower.ispec, vsb=kit_model.LIFTED_VSB) < follower.gms_gm(0.1 * follower.ispec)
    # A stack of 16 fingers carries less than a sixteenth of one finger in strong
    # inversion, and more in weak inversion
    long = model.nfet.geometry(50, 16)
    assert 0.8 < long.stack_share(10 * long.ispec, 16) < 0.95
    assert 1.05 < long.stack_share(0.1 * long.ispec, 16) < 1.3
    assert model.nfet.geometry(10, 1).stack_table == ()
    # A shorter stack lies nearer one, and every count is measured
    for count in kit_model.STACK_COUNTS:
        assert 1.0 < long.stack_share(0.1 * long.ispec, count) <= long.stack_share(0.1 * long.ispec, 16)
    # The narrow pfet carries more current per width at the same gate
    narrow, wide = model.pfet.geometry(4, 20), model.pfet.geometry(20, 20)
    current = 5 * wide.ispec
    assert narrow.vgs(current * 4 / 20) < wide.vgs(current) - 0.005
    # Gate capacitances of the pair per um^2 in weak inversion, Cgs the largest
    pair = model.nfet.geometry(50, 16)
    cgs, cgd, cgb = pair.capacitances(0.05 * pair.ispec)
    assert 1e-15 < cgs < 5e-15 and cgd < cgs and cgb < cgs
    load = model.pfet.geometry(20, 20)
    current = 0.65 * load.ispec
    assert load.va(current, vds=0.3) < load.va(current, vds=0.44) < load.va(current, vds=0.45)
    assert load.va_weak == load.va(0.1 * load.ispec)

    # The kit at points between the table's, and a probe that holds |Vds| by its gate
    rows = kit_model.probe("tt_m40", tmp_path / "probe", [kit_model.parse_probe("pfet:20/20:0.65ic:0.44"),
                                                          kit_model.parse_probe("pfet:4/2:8.6e-9:diode")], model)
    assert rows[0]["kit"]["vds"] == pytest.approx(0.44, abs=1e-4)
    for row in rows:
        assert row["model"]["gm_id"] == pytest.approx(row["kit"]["gm_id"], rel=0.03)
        assert row["model"]["gms_gm"] == pytest.approx(row["kit"]["gms_gm"], rel=0.03)
        assert row["model"]["vgs"] == pytest.approx(row["kit"]["vgs"], abs=0.005)
        assert row["model"]["va"] == pytest.approx(row["kit"]["va"], rel=0.15)

    # The detector's channel at vant with rst at vdd, near 2 kOhm for 4/0.5 at tt -40 C, with
    # the kit's channel noise a little under 4kT/R
    detector = model.nfet.channel(4, 0.5)
    assert 1.5e3 < detector.resistance(1.8) < 2.5e3
    assert 0.6 < detector.thermal < 1.1
    assert 2e-15 < detector.cgd < 20e-15
    assert detector.resistance(1.2) > 1e8
    # A direct op of two fingers drawn with m, at the top gate and between two gates of the sweep
    middle = (kit_model.CHANNEL_GATES[20] + kit_model.CHANNEL_GATES[21]) / 2
    expected = [detector.resistance(1.8) / 2, detector.resistance(middle) / 2]
    found = kit_model.channel_op("tt_m40", tmp_path / "channel_op", 4, 0.5, 2, list(zip((1.8, middle), expected)))
    assert found == pytest.approx(expected, rel=0.02)

    again = kit_model.load(tmp_path / "tt_m40" / "model.json")
    assert again == model
    # The seed gives the same draws twice
    ispecs = {(kind, (entry["w"], entry["l"])): entry["ispec"]
              for kind in kit_model.DEVICES for entry in getattr(model, kind).mismatch}
    lines = kit_model.mismatch_lines("tt_m40")
    first = kit_model.read_mismatch(tmp_path / "tt_m40" / "mismatch" / "mismatch.txt",
                                    kit_model.mismatch_deck(lines, ispecs)[1])
    second = kit_model.run_mismatch(lines, tmp_path / "again", ispecs)
    assert np.array_equal(first, second)
    assert np.std(first[0, 0::2] - first[0, 1::2]) > 0
