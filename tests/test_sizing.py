import math
import tomllib

import numpy as np
import pytest

import synthetic
from tairo.sizing import column_noise, kit_model, study as sizing
from tairo.sizing.column_noise import NoiseError, SmallSignal
from tairo.sizing.study import SizingError

DESIGN = dict(sizing.START, pair_w=50.0, pair_l=8.0, load_w=20.0, load_series=1, load_diode_w=8.0,
              ibias_ua=1.5, capacitor_fingers=16, mirror_w=2.0, mirror_l=4.0)
KT_OVER_Q = 8.617333262e-5
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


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


def test_white_floor_of_the_pair_against_hand_calculation():
    """With the flicker off and the channel noise at 2qI, M3's part is its shot noise on
    Rout over the noise bandwidth 1 / (4 Rout Ccol), the plan's floor."""
    model = flat_model()
    model.nfet.kf = model.pfet.kf = 0.0
    point = sizing.evaluate(model, DESIGN)
    rout, capacitance = point.figures["rout"], point.figures["ccol"]
    shot = 2 * CHARGE * point.devices["M3"]["id"]
    hand = math.sqrt(shot * rout ** 2 / (4 * rout * capacitance)) * 1e6
    assert point.noise["devices"]["M3"]["channel"] == pytest.approx(hand, rel=0.03)
    assert point.noise["devices"]["M3"]["flicker"] == 0.0
    assert point.noise["groups"]["pair"] == pytest.approx(
        math.hypot(point.noise["devices"]["M3"]["total"], point.noise["devices"]["M4"]["total"]))


def test_detector_noise_against_hand_calculation():
    """M1's channel noise sits on pix as 4kT Rch, white below its pole with Cint and the
    pair's gate, and reaches col_out through the gain and the pole of Rout and Ccol."""
    model = flat_model()
    point = sizing.evaluate(model, DESIGN)
    rout, capacitance, gain = point.figures["rout"], point.figures["ccol"], point.figures["gain"]
    detector = point.detector
    kt = BOLTZMANN * 300.15
    hand = math.sqrt(gain ** 2 * 4 * kt * detector["resistance"] * detector["thermal"] / (4 * rout * capacitance))
    assert point.noise["devices"]["M1"]["channel"] == pytest.approx(hand * 1e6, rel=0.03)
    assert point.noise["devices"]["M1"]["flicker"] == 0.0
    assert point.noise["groups"]["detector"] == pytest.approx(
        math.hypot(point.noise["devices"]["M1"]["total"], point.noise["devices"]["M1r"]["total"]))
    # Twice the noise current over 4kT/Rch gives twice the power
    model.nfet.channel = lambda w, l: synthetic.Channel(w, l, 300.15, thermal=2.0)
    again = sizing.evaluate(model, DESIGN)
    assert again.noise["devices"]["M1"]["channel"] == pytest.approx(
        math.sqrt(2) * point.noise["devices"]["M1"]["channel"], rel=1e-6)


def test_detector_fingers_are_in_parallel():
    model = flat_model()
    one = sizing.detector_resistance(model, dict(DESIGN, detector_fingers=1), 1.8)
    two = sizing.detector_resistance(model, dict(DESIGN, detector_fingers=2), 1.8)
    assert two == pytest.approx(one / 2)
    assert sizing.detector_point(model, dict(DESIGN, detector_fingers=2))["cgd"] == pytest.approx(
        2 * sizing.detector_point(model, dict(DESIGN, detector_fingers=1))["cgd"])


def test_detector_measured_at_another_source_fails():
    model = flat_model()
    model.nfet.channel = lambda w, l: synthetic.Channel(w, l, 300.15, source=0.7)
    with pytest.raises(SizingError, match="not at vant = 0.8 V"):
        sizing.detector_point(model, DESIGN)


def test_detector_geometry_missing_from_the_model_fails():
    model = flat_model()

    def refuse(w, l):
        raise kit_model.ModelError(f"the nfet channel {w:g}/{l:g} was not measured")

    model.nfet.channel = refuse
    with pytest.raises(SizingError, match="channel 8/0.5 was not measured"):
        sizing.evaluate(model, DESIGN)


def detector_row(w, fingers, resistances):
    design = {"detector_w": w, "detector_l": 0.5, "detector_fingers": fingers}
    return sizing.DetectorRow(design, dict(zip(("cold", "hot"), resistances)))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_detector_just_past_its_bound_fails(order):
    bound = sizing.RCH_MOST_OHM / sizing.DETECTOR_MARGIN
    values = [bound * 0.99, bound * 1.01]
    values = [values[index] for index in order]
    assert not detector_row(4.0, 1, values).passes
    assert detector_row(4.0, 1, [bound, bound * 0.5]).passes
    assert detector_row(4.0, 1, values).greatest == bound * 1.01
    with pytest.raises(SizingError, match="no detector keeps Rch"):
        sizing.choose_detector([detector_row(4.0, 1, values)])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_detector_of_least_area_and_then_fewer_fingers_in_both_orders(order):
    bound = sizing.RCH_MOST_OHM / sizing.DETECTOR_MARGIN
    rows = [detector_row(6.0, 1, [bound * 0.8, bound * 0.9]),
            detector_row(3.0, 2, [bound * 0.7, bound * 0.9]),
            detector_row(4.0, 1, [bound * 0.9, bound * 1.01])]
    rows = [rows[index] for index in order]
    chosen = sizing.choose_detector(rows)
    assert chosen.design["detector_w"] == 6.0
    rows.append(detector_row(12.0, 1, [bound * 0.5, bound * 0.5]))
    rows.insert(0, detector_row(6.0, 2, [bound * 0.5, bound * 0.5]))
    # 6 x 2 and 12 x 1 tie in area, both above 6 x 1
    assert sizing.choose_detector(rows).design == {"detector_w": 6.0, "detector_l": 0.5, "detector_fingers": 1}
    tied = [row for row in rows if row.area == 6.0]
    assert len(tied) == 2
    for pair in (tied, tied[::-1]):
        assert sizing.choose_detector(pair).design == {"detector_w": 12.0, "detector_l": 0.5,
                                                       "detector_fingers": 1}


def test_integrate_table_against_hand_calculation():
    model = flat_model()
    point = sizing.evaluate(model, DESIGN)
    rows, marks = sizing.integrate_table(model, DESIGN, point)
    balance = point.capacitances[sizing.SIGNAL_STEPS_V.index(0.0)]
    channel = model.nfet.channel(DESIGN["detector_w"], DESIGN["detector_l"])
    # Down to the first level past the longest time constant
    assert [row["rst"] for row in rows] == list(sizing.RST_LEVELS_V[:len(rows)])
    assert rows[-1]["selected"] >= sizing.TAU_MARKS_S[-1] > rows[-2]["selected"]
    for row in rows:
        assert row["resistance"] == pytest.approx(channel.resistance(row["rst"]))
        assert row["selected"] == pytest.approx(row["resistance"] * balance["pix_selected"])
        assert row["idle"] == pytest.approx(row["resistance"] * balance["pix_idle"])
        assert row["idle"] > row["selected"]
    for tau, rst in marks.items():
        assert channel.resistance(rst) * balance["pix_selected"] == pytest.approx(tau, rel=1e-6)
    assert marks[1e-3] > marks[1e-2] > marks[1e-1]


@pytest.mark.parametrize("share, passes", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_detector_op_just_past_its_tolerance_fails(monkeypatch, tmp_path, share, passes):
    model = flat_model()
    point = sizing.evaluate(model, DESIGN)
    asked = []

    def op(corner, folder, w, l, fingers, points):
        asked.append((w, l, fingers, points))
        return [expected * (1 + share) for _, expected in points]

    monkeypatch.setattr(kit_model, "channel_op", op)
    if passes:
        rows = sizing.check_detector(model, DESIGN, point, tmp_path)
        assert [rst for rst, _, _ in rows][0] == 1.8 and len(rows) == 2
    else:
        with pytest.raises(SizingError, match="off the op's"):
            sizing.check_detector(model, DESIGN, point, tmp_path)
    assert asked[0][:3] == (DESIGN["detector_w"], DESIGN["detector_l"], DESIGN["detector_fingers"])


def single_device(channel=0.0, flicker=0.0, resistance=1e6, capacitance=0.0):
    network = column_noise.Network(("col_out",))
    network.transistor("M", "col_out", None, None, SmallSignal(gm=0.0, gmb=0.0, gds=1 / resistance,
                                                               channel=channel, flicker=flicker))
    network.branch(network.capacitance, "col_out", None, capacitance)
    return network


def test_channel_noise_through_one_pole_against_hand_calculation():
    resistance, capacitance, density = 3e6, 100e-12, 4e-27
    found = column_noise.parts(single_device(channel=density, resistance=resistance,
                                             capacitance=capacitance))
    pole = 2 * math.pi * resistance * capacitance
    low, high = column_noise.BAND_HZ
    hand = density * resistance ** 2 / pole * (math.atan(pole * high) - math.atan(pole * low))
    assert found["devices"]["M"]["channel"] == pytest.approx(math.sqrt(hand) * 1e6, rel=2e-3)


def test_flicker_through_a_plain_transfer_against_hand_calculation():
    resistance, at_one_hertz = 2e6, 1e-24
    found = column_noise.parts(single_device(flicker=at_one_hertz, resistance=resistance))
    low, high = column_noise.BAND_HZ
    hand = at_one_hertz * resistance ** 2 * math.log(high / low)
    assert found["devices"]["M"]["flicker"] == pytest.approx(math.sqrt(hand) * 1e6, rel=1e-9)
    assert found["total"] == pytest.approx(found["devices"]["M"]["total"])


def test_resistor_noise_is_four_kt_over_r():
    network = column_noise.Network(("col_out",))
    network.resistor("R", "col_out", None, 3e3, 300.0)
    found = column_noise.parts(network)
    low, high = column_noise.BAND_HZ
    assert found["devices"]["R"]["channel"] == pytest.approx(
        math.sqrt(4 * BOLTZMANN * 300.0 * 3e3 * (high - low)) * 1e6, rel=1e-9)


def test_band_power_is_exact_for_a_power_law():
    f = column_noise.frequencies()
    assert column_noise.band_power(f, 1 / f) == pytest.approx(math.log(1e5), rel=1e-12)
    assert column_noise.band_power(f, np.ones_like(f)) == pytest.approx(1e5 - 1, rel=1e-12)
    # A density that reaches zero at a point is taken as straight there
    assert column_noise.band_power([1.0, 2.0, 3.0], [0.0, 2.0, 2.0]) == pytest.approx(3.0)


@pytest.mark.parametrize("frequency, density, reason", [
    ([1.0, 10.0], [1.0, -1e-30], "negative"),
    ([1.0, 10.0], [1.0, float("nan")], "not finite"),
    ([1.0, 10.0, 100.0], [1.0, 1.0], "a density at each"),
    ([1.0], [1.0], "two points"),
])
def test_garbled_spectrum_fails(frequency, density, reason):
    with pytest.raises(NoiseError, match=reason):
        column_noise.band_power(frequency, density)


def test_node_without_a_path_to_ground_fails():
    network = column_noise.Network(("col_out", "island"))
    network.branch(network.conductance, "col_out", None, 1e-6)
    with pytest.raises(NoiseError, match="singular"):
        column_noise.transfers(network, [1.0])


@pytest.mark.parametrize("missing", ["Ms", "M1r"])
def test_core_network_without_a_device_fails(missing):
    names = [*column_noise.TERMINALS, *column_noise.DETECTORS]
    devices = {name: SmallSignal(gm=1e-6, gmb=0.0, gds=1e-8) for name in names}
    del devices[missing]
    with pytest.raises(NoiseError, match=missing):
        column_noise.core_network(devices, 100e-12, 60e-12)


def test_series_load_is_quieter_at_the_same_area():
    """A string of four fingers of a quarter of the width runs at sixteen times the IC,
    where its gm/Id and so its flicker and channel noise fall."""
    model = flat_model()
    wide = sizing.evaluate(model, dict(DESIGN, load_w=80.0, load_diode_w=32.0))
    long = sizing.evaluate(model, dict(DESIGN, load_w=20.0, load_series=4, load_diode_w=8.0))
    assert long.parts["M7"].area == wide.parts["M7"].area
    assert long.devices["M7"]["ic"] == pytest.approx(16 * wide.devices["M7"]["ic"], rel=1e-6)
    assert long.noise["devices"]["M7"]["flicker"] < wide.noise["devices"]["M7"]["flicker"]


def test_mirror_fingers_keep_the_sink_and_halve_the_branches():
    """Twice the diode's fingers and half the sink's keep the sink current per ibias_col
    and halve what Mq and Ms carry."""
    model = flat_model()
    five = sizing.operating_point(model, dict(DESIGN, diode_fingers=5, sink_fingers=16))
    ten = sizing.operating_point(model, dict(DESIGN, diode_fingers=10, sink_fingers=8))
    assert five.devices["Mq"]["id"] == pytest.approx(1.5e-6 / 5, rel=1e-9)
    assert ten.devices["Mq"]["id"] == pytest.approx(1.5e-6 / 10, rel=1e-9)
    assert ten.devices["M8"]["id"] == pytest.approx(five.devices["M8"]["id"] / 2, rel=1e-9)
    assert ten.figures["i_sink"] == pytest.approx(five.figures["i_sink"], rel=1e-3)
    assert ten.parts["Mg"].series == 8 and ten.parts["Mb"].m == 10
    # Less current in M8 lowers col_n
    assert ten.nodes["col_n"] < five.nodes["col_n"]


def test_load_copies_the_diode_through_its_own_geometry():
    """A load geometry with 10 % more specific current carries 10 % more at the diode's gate."""
    model = flat_model()
    before = sizing.operating_point(model, DESIGN).devices["M7"]["id"]
    geometry = model.pfet.geometry(DESIGN["load_w"], sizing.FIXED["load"]["finger_l"])
    geometry.ispec *= 1.1
    after = sizing.operating_point(model, DESIGN)
    assert after.devices["M7"]["id"] == pytest.approx(1.1 * before, rel=1e-4)
    assert after.devices["Mp"]["id"] == pytest.approx(1.5e-6 / 5, rel=1e-9)


def test_every_sink_count_of_the_search_is_in_the_model():
    assert {sink for _, sink in sizing.MIRROR_FINGERS} <= set(kit_model.STACK_COUNTS)
    for diode, sink in sizing.MIRROR_FINGERS:
        assert diode * sink == 80


def test_sink_stack_takes_the_model_share_of_its_count():
    model = flat_model()
    seen = []

    def share(current, fingers, m=1):
        seen.append(fingers)
        return 0.9

    model.nfet.geometry(DESIGN["mirror_w"], DESIGN["mirror_l"]).stack_share = share
    point = sizing.operating_point(model, dict(DESIGN, diode_fingers=10, sink_fingers=8))
    assert seen == [8]
    assert point.figures["i_sink"] == pytest.approx(1.5e-6 / 10 / 8 * 0.9, rel=1e-3)


def test_sink_stack_of_a_count_the_model_lacks_fails():
    model = flat_model()

    def share(current, fingers, m=1):
        raise kit_model.ModelError(f"no stack of {fingers} fingers")

    model.nfet.geometry(DESIGN["mirror_w"], DESIGN["mirror_l"]).stack_share = share
    with pytest.raises(SizingError, match="no stack of 7 fingers"):
        sizing.operating_point(model, dict(DESIGN, sink_fingers=7))


# LIMITS
COLD, HOT = -40.0, 85.0


def points_with(gains, currents, load_ic=(5.0, 5.0), col_n=(1.2, 1.2), temps=(COLD, HOT)):
    points = []
    for gain, current, ic, level, temp in zip(gains, currents, load_ic, col_n, temps):
        point = sizing.Point("c", temp, 0.0259)
        point.figures = {"gain_db": gain, "column_current": current}
        point.devices = {"M7": {"ic": ic}, "Mp": {"ic": ic}, "Mq": {"ic": 0.1, "vds": 0.4}}
        point.nodes = {"col_n": level}
        points.append(point)
    return points


def test_gain_target_is_the_extracted_target_and_the_loss():
    for temp, loss in sizing.GAIN_EXTRACTION_LOSS_DB.items():
        assert sizing.gain_target(temp) == pytest.approx(sizing.GAIN_LEAST_DB + loss)
    assert sizing.GAIN_LEAST_DB == 41.2


@pytest.mark.parametrize("temps", [(COLD, HOT), (HOT, COLD)])
def test_gain_just_under_target_fails(temps):
    first, second = (sizing.gain_target(temp) for temp in temps)
    assert sizing.meets(points_with([first, second], [4e-6, 4e-6], temps=temps))
    assert not sizing.meets(points_with([first - 0.01, second + 1], [4e-6, 4e-6], temps=temps))
    assert not sizing.meets(points_with([first + 1, second - 0.01], [4e-6, 4e-6], temps=temps))


def test_gain_at_a_temperature_without_a_measured_loss_fails():
    with pytest.raises(SizingError, match="no extraction loss of the gain is known at 27 C"):
        sizing.shortfalls(points_with([42.0], [4e-6], temps=(27.0,)))
    with pytest.raises(SizingError, match="at 27 C"):
        sizing.trim([synthetic.corner("room", 27.0)], dict(DESIGN))


def test_balance_window_is_the_extracted_bounds_and_the_drop():
    for temp, (least, greatest) in sizing.BALANCE_EXTRACTION_DROP_V.items():
        low, high = sizing.balance_window(temp)
        assert low == pytest.approx(sizing.BALANCE_LEVEL_V[0] + greatest)
        assert high == pytest.approx(sizing.BALANCE_LEVEL_V[1] + least)
    assert sizing.BALANCE_LEVEL_V == (1.03, 1.37)
    with pytest.raises(SizingError, match="no extraction drop of col_n is known at 27 C"):
        sizing.balance_window(27.0)


@pytest.mark.parametrize("temps", [(COLD, HOT), (HOT, COLD)])
@pytest.mark.parametrize("bound", [0, 1])
def test_col_n_just_past_the_balance_window_fails(temps, bound):
    edges = [sizing.balance_window(temp)[bound] for temp in temps]
    step = 0.001 if bound else -0.001
    assert sizing.meets(points_with([42.0, 42.0], [4e-6, 4e-6], col_n=edges, temps=temps))
    found = sizing.shortfalls(points_with([42.0, 42.0], [4e-6, 4e-6],
                                          col_n=(edges[0] + step, edges[1]), temps=temps))
    assert found == ["balance level at c"]
    found = sizing.shortfalls(points_with([42.0, 42.0], [4e-6, 4e-6],
                                          col_n=(edges[0], edges[1] + step), temps=temps))
    assert found == ["balance level at c"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_bias_is_the_largest_that_keeps_col_n_in_its_window(monkeypatch, order):
    """col_n rises with the bias. With the window's top between the col_n of two
    neighbouring bias currents at the binding corner, the lower is taken."""
    models = [synthetic.corner("cold", COLD, 0.0), synthetic.corner("warm", COLD, -0.05)]
    models = [models[index] for index in order]
    design = dict(DESIGN, ibias_ua=1.0)
    low, high = 1.0, 1.05

    def col_n(current):
        return max(sizing.operating_point(m, dict(design, ibias_ua=current)).nodes["col_n"] for m in models)

    assert col_n(high) > col_n(low)
    monkeypatch.setattr(sizing, "BALANCE_LEVEL_V", (0.5, (col_n(low) + col_n(high)) / 2))
    monkeypatch.setattr(sizing, "BALANCE_EXTRACTION_DROP_V", {COLD: (0.0, 0.0)})
    assert sizing.choose_bias(models, design) == low
    monkeypatch.setattr(sizing, "BALANCE_LEVEL_V", (0.5, col_n(high) + 1e-6))
    assert sizing.choose_bias(models, design) >= high


def fake_candidate(least_width):
    def made(models, design):
        if design["load_w"] < least_width:
            return sizing.Candidate(design, (), ("load IC at ss_m40", "gain"))
        return sizing.Candidate(design, ("point",), ())
    return made


def test_widened_takes_the_next_width_that_holds_the_load(monkeypatch):
    monkeypatch.setattr(sizing, "candidate", fake_candidate(25.0))
    assert sizing.widened([], dict(DESIGN, load_w=20.0)).design["load_w"] == 25.0
    assert sizing.widened([], dict(DESIGN, load_w=30.0)).design["load_w"] == 30.0
    monkeypatch.setattr(sizing, "candidate", fake_candidate(1000.0))
    row = sizing.widened([], dict(DESIGN, load_w=20.0))
    assert row.design["load_w"] == sizing.LOAD_WIDTHS[-1] and "load IC at ss_m40" in row.missed
    with pytest.raises(SizingError, match="past the grid"):
        sizing.widened([], dict(DESIGN, load_w=100.0))


def test_widened_keeps_a_miss_that_is_not_the_load(monkeypatch):
    def made(models, design):
        return sizing.Candidate(design, (), ("balance level at ss_m40",))

    monkeypatch.setattr(sizing, "candidate", made)
    row = sizing.widened([], dict(DESIGN, load_w=20.0))
    assert row.design["load_w"] == 20.0 and row.missed == ("balance level at ss_m40",)


def test_column_current_just_over_margin_fails():
    most = sizing.COLUMN_CURRENT_MOST_UA * 1e-6
    assert sizing.meets(points_with([42.0, 42.0], [most, 3e-6]))
    assert not sizing.meets(points_with([42.0, 42.0], [most * 1.001, 3e-6]))
    assert not sizing.meets(points_with([42.0, 42.0], [3e-6, most * 1.001]))


def test_load_past_the_model_tables_fails():
    most = sizing.LOAD_IC_MOST
    assert sizing.meets(points_with([42.0, 42.0], [4e-6, 4e-6], [most, 1.0]))
    assert sizing.shortfalls(points_with([42.0, 42.0], [4e-6, 4e-6], [most * 1.01, 1.0])) == ["load IC at c"]
    assert sizing.shortfalls(points_with([42.0, 42.0], [4e-6, 4e-6], [1.0, most * 1.01])) == ["load IC at c"]


def test_load_without_room_at_the_top_of_the_window_fails():
    room = sizing.FIXED["bias"]["vdd"] - sizing.COLUMN_WINDOW_V[1]
    # 2 UT sqrt(IC + 1/4) + 3 UT equals the room at this IC
    edge = ((room - 3 * 0.0259) / (2 * 0.0259)) ** 2 - 0.25
    points = points_with([42.0, 42.0], [4e-6, 4e-6], [edge * 0.99, 1.0])
    assert "load room at c" not in sizing.shortfalls(points)
    points[0].devices["M7"]["ic"] = edge * 1.01
    assert "load room at c" in sizing.shortfalls(points)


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
    models = [synthetic.corner("cold", -40.0, 0.0), synthetic.corner("hot", 85.0, -0.06)]
    design, points, met, steps = sizing.size(models)
    assert met
    assert all(p.figures["gain_db"] >= sizing.gain_target(p.temp_c) for p in points)
    assert all(low <= p.nodes["col_n"] <= high
               for p in points for low, high in [sizing.balance_window(p.temp_c)])
    assert (design["diode_fingers"], design["sink_fingers"]) in sizing.MIRROR_FINGERS
    assert max(p.figures["column_current"] for p in points) <= sizing.COLUMN_CURRENT_MOST_UA * 1e-6
    assert max(p.noise["total"] for p in points) <= sizing.NOISE_MOST_UVRMS
    text = sizing.sizes_text(design)
    assert text.startswith("# Generated by tairo.sizing.study")
    data = tomllib.loads(text)
    assert data["pair"]["finger_w"] == design["pair_w"]
    assert data["column_capacitor"]["fingers"] == design["capacitor_fingers"]
    assert data["load"]["series"] == design["load_series"]
    assert data["mirror"]["finger_l"] == design["mirror_l"] and data["cascode"]["w"] == design["cascode_w"]
    assert data["mirror"]["diode_fingers"] == design["diode_fingers"]
    assert data["gain_setting"]["sink_fingers"] == design["sink_fingers"]
    assert min(p.figures["frame_rate"] for p in points) >= sizing.FRAME_RATE_LEAST
    # The same inputs give the same file, over one process or two
    assert sizing.sizes_text(sizing.size(models, jobs=2)[0]) == text
    # Every corner carries its noise for the cross-check
    entry = sizing.predictions(points)[0]
    assert set(entry["noise_groups"]) == set(column_noise.GROUPS)
    assert set(entry["noise_devices"]) == set(column_noise.TERMINALS) | set(column_noise.DETECTORS)
    assert entry["detector_ohm"] == pytest.approx(points[0].detector["resistance"])
    # The detector meets its bound with the margin, and Cint is the mim_cint primitive
    assert max(p.detector["resistance"] for p in points) <= sizing.RCH_MOST_OHM / sizing.DETECTOR_MARGIN
    assert data["detector"] == {"finger_w": design["detector_w"], "finger_l": design["detector_l"],
                                "fingers": design["detector_fingers"]}
    assert data["cint"] == {"unit_w": 19.4, "unit_l": 24.4, "units": 8}


def test_unmet_noise_keeps_the_quietest():
    models = [synthetic.corner("cold", -40.0, 0.0)]
    for polarity in (models[0].nfet, models[0].pfet):
        polarity.kf *= 100
    design, points, met, steps = sizing.size(models)
    assert not met
    assert points[0].noise["total"] > sizing.NOISE_MOST_UVRMS


def row_with(part, area, missed=()):
    point = sizing.Point("c", 27.0, 0.0259)
    point.noise = {"groups": {"load": part}}
    return sizing.Candidate({"load_w": area}, (point,), missed)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_area_within_the_budget_in_both_orders(order):
    budget = sizing.BUDGETS_UVRMS["load"]
    rows = [row_with(budget * 0.99, 40.0), row_with(budget * 0.5, 80.0)]
    rows = [rows[index] for index in order]
    chosen, met = sizing.quietest_within(rows, "load", budget, lambda design: design["load_w"])
    assert met and chosen.design["load_w"] == 40.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_quietest_taken_when_no_candidate_meets_the_budget(order):
    budget = sizing.BUDGETS_UVRMS["load"]
    rows = [row_with(budget * 1.01, 40.0), row_with(budget * 1.2, 20.0)]
    rows = [rows[index] for index in order]
    chosen, met = sizing.quietest_within(rows, "load", budget, lambda design: design["load_w"])
    assert not met and chosen.design["load_w"] == 40.0


def total_row(noise, missed=()):
    point = sizing.Point("c", COLD, 0.0259)
    point.noise = {"total": noise}
    return sizing.Candidate({"total": noise}, (point,), missed)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_quietest_total_in_both_orders(order):
    rows = [total_row(160.0), total_row(159.9)]
    rows = [rows[index] for index in order]
    assert sizing.quietest(rows, "mirror fingers").design["total"] == 159.9


def test_quietest_never_takes_a_candidate_that_misses():
    rows = [total_row(150.0, ("balance level at ss_m40",)), total_row(160.0)]
    assert sizing.quietest(rows, "mirror fingers").design["total"] == 160.0
    with pytest.raises(SizingError, match="mirror fingers meets its targets.*balance level at ss_m40"):
        sizing.quietest(rows[:1], "mirror fingers")


def test_candidate_that_misses_a_target_is_never_taken():
    rows = [row_with(10.0, 20.0, ("gain",)), row_with(40.0, 80.0)]
    chosen, _ = sizing.quietest_within(rows, "load", 50.0, lambda design: design["load_w"])
    assert chosen.design["load_w"] == 80.0
    with pytest.raises(SizingError, match="gain"):
        sizing.quietest_within(rows[:1], "load", 50.0, lambda design: design["load_w"])


@pytest.mark.parametrize("order", [(30.0, 60.0), (60.0, 30.0)])
def test_part_is_the_noisiest_corner_in_both_orders(order):
    points = []
    for value in order:
        point = sizing.Point("c", 27.0, 0.0259)
        point.noise = {"groups": {"load": value, "mirror": 0.0, "diodes": 0.0, "tail": 0.0}}
        points.append(point)
    assert sizing.part(points, "load") == 60.0
    assert sizing.part(points, "column") == 60.0


@pytest.mark.parametrize("start", [0, 3, 9])
def test_last_passing_finds_the_end_of_the_stretch_from_any_start(start):
    grid = tuple(range(10))
    assert sizing.last_passing(grid, lambda value: 2 <= value <= 6, "value", start) == 6
    assert sizing.last_passing(grid, lambda value: value <= 9, "value", start) == 9


def test_last_passing_without_a_passing_value_fails():
    with pytest.raises(SizingError, match="no value"):
        sizing.last_passing(tuple(range(10)), lambda value: False, "value", 5)
    with pytest.raises(SizingError, match="empty"):
        sizing.last_passing((), lambda value: True, "value")


def test_kit_not_on_this_machine_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SystemExit) as stop:
        sizing.main(["--out", str(tmp_path), "--jobs", "1"])
    assert "nokit" in str(stop.value)
    assert not (tmp_path / "sizes.toml").exists()
