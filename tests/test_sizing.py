import math
import tomllib

import pytest

import synthetic
from tairo import sizing
from tairo.sizing import SizingError

DESIGN = {"pair_w": 50.0, "pair_l": 8.0, "load_w": 20.0, "load_diode_w": 8.0,
          "ibias_ua": 1.5, "capacitor_fingers": 16}
KT_OVER_Q = 8.617333262e-5


def flat_model():
    """The synthetic model with early voltages so high that the mirrors copy exactly."""
    model = synthetic.corner("tt_27", 27.0)
    model.nfet.va_per_um = model.pfet.va_per_um = 1e9
    return model


# HAND CALCULATIONS
def test_gain_against_hand_calculation():
    model = flat_model()
    point = sizing.operating_point(model, DESIGN)
    ut = KT_OVER_Q * 300.15
    unit = 1.5e-6 / 5
    sink = unit / 16
    load = unit * 2 * 20.0 / 8.0
    tail = 2 * load - sink
    n = 1.3
    ic3 = (tail / 2) / (0.45e-6 * 50.0 / 8.0 * 8)
    gm3 = (tail / 2) * (1 - math.exp(-math.sqrt(ic3))) / (math.sqrt(ic3) * n * ut)
    ica = (sink / 2) / (0.10e-6 * 4.0 / 2.0)
    # Source conductance of one diode (n_body gm) over two, doubled by the level loop
    conductance = 1.25 * (sink / 2) * (1 - math.exp(-math.sqrt(ica))) / (math.sqrt(ica) * n * ut)
    assert point.figures["gain"] == pytest.approx(gm3 / conductance, rel=0.01)
    # Near the weak-inversion limit It / (n_body Is)
    assert point.figures["gain"] == pytest.approx(tail / (1.25 * sink), rel=0.15)


def test_offset_against_hand_calculation():
    model = flat_model()
    point = sizing.operating_point(model, DESIGN)
    offset = sizing.offset_sigma(model, DESIGN, point)
    assert offset["pair"] == pytest.approx(4.8e-3 / math.sqrt(50.0 * 8.0 * 8), rel=1e-9)
    m7 = point.devices["M7"]
    load = math.hypot(m7["gm_id"] * 8.5e-3, 0.01) / math.sqrt(20.0 * 20.0 * 2) * m7["id"] / point.figures["gm3"]
    assert offset["load"] == pytest.approx(load, rel=1e-9)
    assert offset["total"] > 0
    assert offset["total"] == pytest.approx(math.sqrt(offset["pair"] ** 2 + load ** 2
                                                      + offset["diode"] ** 2), rel=1e-9)


def test_ktc_against_hand_calculation():
    model = flat_model()
    point = sizing.evaluate(model, DESIGN)
    kt = 1.380649e-23 * 300.15
    capacitance = 8e-12 + 2.0e-15 * 50.0 * 8.0 * 8
    assert point.figures["ktc_input_uvrms"] == pytest.approx(math.sqrt(2 * kt / capacitance) * 1e6, rel=1e-6)
    # 8 pF alone would give 22.7 uVrms a node
    assert math.sqrt(kt / 8e-12) * 1e6 == pytest.approx(22.7, abs=0.1)


def test_white_noise_against_the_floor():
    """With the flicker off and the kit's thermal noise at 2qI, the white part is
    the shot noise of M3, M4, M6, M7, Ma and Mn on Rout, over the noise
    bandwidth 1 / (4 Rout Ccol). It lies near the plan's floor sqrt(2 n A kT / C)."""
    model = flat_model()
    model.nfet.kf = model.pfet.kf = 0.0
    point = sizing.evaluate(model, DESIGN)
    rout, capacitance = point.figures["rout"], point.figures["ccol"]
    currents = sum(point.devices[name]["id"] for name in ("M3", "M4", "M6", "M7", "Ma", "Mn"))
    hand = math.sqrt(2 * 1.602176634e-19 * currents * rout ** 2 / (4 * rout * capacitance)) * 1e6
    assert point.noise["white"] == pytest.approx(hand, rel=0.02)
    kt = 1.380649e-23 * 300.15
    floor = math.sqrt(2 * 1.3 * point.figures["gain"] * kt / capacitance) * 1e6
    assert 0.9 * floor < point.noise["white"] < 1.2 * floor
    assert point.noise["pair_flicker"] == 0.0


# LIMITS
def points_with(gains, currents):
    points = []
    for gain, current in zip(gains, currents):
        point = sizing.Point("c", 27.0, 0.0259)
        point.figures = {"gain_db": gain, "column_current": current}
        points.append(point)
    return points


def test_gain_just_under_target_fails():
    least = sizing.GAIN_LEAST_DB + sizing.GAIN_MODEL_MARGIN_DB
    assert sizing.meets(points_with([least, 42.0], [4e-6, 4e-6]))
    assert not sizing.meets(points_with([least - 0.01, 42.0], [4e-6, 4e-6]))
    assert not sizing.meets(points_with([42.0, least - 0.01], [4e-6, 4e-6]))


def test_column_current_just_over_margin_fails():
    most = sizing.COLUMN_CURRENT_MOST_UA * 1e-6
    assert sizing.meets(points_with([42.0, 42.0], [most, 3e-6]))
    assert not sizing.meets(points_with([42.0, 42.0], [most * 1.001, 3e-6]))
    assert not sizing.meets(points_with([42.0, 42.0], [3e-6, most * 1.001]))


@pytest.mark.parametrize("order", [(100.0, 150.0), (150.0, 100.0)])
def test_worst_corner_in_both_orders(order):
    points = points_with([41.0, 42.0], [1e-6, 2e-6])
    for point, noise, name in zip(points, order, ("first", "second")):
        point.noise = {"total": noise}
        point.corner = name
    chosen, value = sizing.worst(points, lambda p: p.noise["total"])
    assert value == 150.0
    assert chosen.corner == ("second" if order[1] == 150.0 else "first")
    least, value = sizing.worst(points, lambda p: p.noise["total"], pick=min)
    assert value == 100.0


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError):
        sizing.worst([], lambda p: 0)


def test_geometry_missing_from_model_fails():
    model = flat_model()

    def refuse(w, l):
        raise KeyError((w, l))

    model.nfet.geometry = refuse
    with pytest.raises(SizingError, match="no nfet"):
        sizing.operating_point(model, DESIGN)


def test_gs_too_low_fails():
    model = flat_model()
    model.pfet.vt0 = 1.4
    with pytest.raises(SizingError, match="gs"):
        sizing.operating_point(model, DESIGN)


# SEARCH AND OUTPUT
def test_search_meets_its_targets_on_two_corners():
    models = [synthetic.corner("cold", -40.0, 0.06), synthetic.corner("hot", 85.0, -0.06)]
    design, points, met, steps = sizing.size(models)
    assert met
    assert min(p.figures["gain_db"] for p in points) >= sizing.GAIN_LEAST_DB
    assert max(p.figures["column_current"] for p in points) <= sizing.COLUMN_CURRENT_MOST_UA * 1e-6
    assert max(p.noise["total"] for p in points) <= sizing.NOISE_MOST_UVRMS
    text = sizing.sizes_text(design)
    assert text.startswith("# Generated by tairo.sizing")
    data = tomllib.loads(text)
    assert data["pair"]["finger_w"] == design["pair_w"]
    assert data["column_capacitor"]["fingers"] == design["capacitor_fingers"]
    # The same inputs give the same file
    assert sizing.sizes_text(sizing.size(models)[0]) == text


def test_unmet_noise_keeps_the_quietest():
    models = [synthetic.corner("cold", -40.0, 0.06)]
    for polarity in (models[0].nfet, models[0].pfet):
        polarity.kf *= 100
    design, points, met, steps = sizing.size(models)
    assert not met
    assert points[0].noise["total"] > sizing.NOISE_MOST_UVRMS


def test_kit_not_on_this_machine_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SystemExit) as stop:
        sizing.main(["--out", str(tmp_path), "--jobs", "1"])
    assert "nokit" in str(stop.value)
    assert not (tmp_path / "sizes.toml").exists()
