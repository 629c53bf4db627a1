import argparse
import itertools
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import corners as corners_module, kit_model

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class SizingError(RuntimeError):
    pass


# TARGETS
# The column's targets, from the specification and the plan's budgets
GAIN_LEAST_DB = 41.0            # design target at every corner, spec 40 dB
GAIN_MODEL_MARGIN_DB = 0.2      # held above the target for the model's error
COLUMN_CURRENT_MOST_UA = 4.5    # 10 % under the specification's 5 uA
NOISE_MOST_UVRMS = 190.0        # col_out, leaving 62 uVrms of the 200 for the buffer
OFFSET_SIGMA_MOST_MV = 0.45     # the plan's range budget, spec 3 mV
FRAME_RATE_LEAST = 15.0         # the plan's lower figure for a 32 x 32 array
ROWS = COLUMNS = 32
PIXEL_READ_S = 1e-6
ROW_SWING_V = 0.5               # a full change over the col_out window
SETTLE_V = 1e-3
NOISE_BAND_HZ = (1.0, 1e5)
CINT_F = 8e-12
RCH_OHM = 3e3                   # the plan's bound for M1 and M1r at ss -40 C
SIGNAL_STEPS_V = (-0.05, -0.025, 0.0, 0.025, 0.05)
NOISE_CORNER = "tt_27"           # the plan's room-temperature point for the .noise comparison
FOLLOWER_RANGE_V = (0.85, 1.50) # the buffer's planned range at ss -40 C

# FIXED CHOICES
# Biases and devices that earlier work settled (doc/readout_core.rst); the study
# checks them at every corner and writes them through.
FIXED = {
    "bias": {"vdd": 1.8, "vant": 0.8, "vcas": 1.1, "vkeep": 0.65},
    "pair": {"dummies": 1, "pattern": "ABBA"},
    "cascode": {"w": 10.0, "l": 1.0},
    "keeper": {"w": 0.55, "l": 20.0},
    "row_switch": {"w": 4.0, "l": 0.5},
    "mirror": {"finger_w": 2.0, "finger_l": 4.0, "diode_fingers": 5, "load_bias_fingers": 1,
               "shifter_fingers": 1, "dummies": 1},
    "tail": {"finger_w": 10.0, "finger_l": 8.0, "fingers": 1},
    "shifter": {"finger_w": 10.0, "finger_l": 2.0, "fingers": 8},
    "load": {"finger_l": 20.0, "fingers": 2, "dummies": 1, "pattern": "ABBA"},
    "gain_setting": {"diode_w": 4.0, "diode_l": 2.0, "sink_fingers": 16},
    # The level bench sets this, not the model: with the pair of 15,200 um2 a device
    # the tail pole falls, and 8 fingers rang by 41 %, 16 by 10.5 % and 24 by 1.7
    # to 1.8 % at schematic level (signoff sim level --schematic)
    "compensation": {"finger_w": 30.0, "finger_l": 10.0, "fingers": 24},
    "column_capacitor": {"finger_w": 50.0, "finger_l": 20.0},
}

# CHOICES SEARCHED
PAIR_LENGTHS = (8.0, 12.0, 16.0, 20.0)
PAIR_WIDTHS = tuple(float(w) for w in range(20, 101, 5))
PAIR_FINGERS = 8
LOAD_WIDTHS = (20.0, 30.0, 40.0, 50.0, 60.0, 80.0)
LOAD_DIODE_WIDTHS = tuple(x / 2 for x in range(8, 81))
BIAS_CURRENTS_UA = tuple(round(0.05 * k, 2) for k in range(20, 61))
CAPACITOR_FINGERS = tuple(range(4, 41))


# DEVICES
@dataclass
class Device:
    """One device of the core: a finger geometry of the model, a drawn width and
    a finger count. Voltages are magnitudes referred to the bulk, so a pfet's
    are taken from vdd down."""
    geometry: object
    ut: float
    w: float
    m: int

    @property
    def ispec(self):
        return self.geometry.ispec * self.w / self.geometry.w * self.m

    def current(self, vg, vs, vd):
        g = self.geometry
        forward = math.log1p(math.exp(min((vg - g.vt0 - g.n_body * vs) / (2 * g.n * self.ut), 600)))
        reverse = math.log1p(math.exp(min((vg - g.vt0 - g.n_body * vd) / (2 * g.n * self.ut), 600)))
        return self.ispec * (forward ** 2 - reverse ** 2)

    def saturated_vgs(self, current, vs):
        """Vgs at a current, saturated, with the source vs above the bulk."""
        return self.geometry.vgs(self.scaled(current), vsb=vs)

    def scaled(self, current):
        """The current of one finger of the model's geometry at the same density."""
        return current * self.geometry.w / (self.w * self.m)

    def gm_id(self, current):
        return self.geometry.gm_id(self.scaled(current))

    def gms_gm(self, current):
        return self.geometry.gms_gm(self.scaled(current))

    def slope(self, current):
        return self.geometry.slope(self.scaled(current))

    def va(self, current, vds=0.6):
        return self.geometry.va(self.scaled(current), vds=vds)

    def ic(self, current):
        return current / self.ispec


def length_model(polarity, w, l):
    try:
        return polarity.geometry(w, l)
    except Exception as error:
        raise SizingError(f"the model has no {polarity.kind} {w:g}/{l:g}: {error}") from None


# OPERATING POINT
@dataclass
class Point:
    """The core at balance at one corner, as the model sees it."""
    corner: str
    temp_c: float
    ut: float
    devices: dict = field(default_factory=dict)   # name -> dict(id, gm_id, vgs, vds, ic)
    nodes: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)


def device_set(model, design):
    """The core's devices at the model's corner."""
    n, p, ut = model.nfet, model.pfet, model.ut
    fixed = FIXED
    mirror = fixed["mirror"]
    unit = length_model(n, mirror["finger_w"], mirror["finger_l"])
    pair_geometry = length_model(n, 50.0, design["pair_l"])
    load_geometry = length_model(p, 20.0, fixed["load"]["finger_l"])
    diode_geometry = length_model(p, 8.0, fixed["load"]["finger_l"])
    gain = fixed["gain_setting"]
    return {
        "M3": Device(pair_geometry, ut, design["pair_w"], PAIR_FINGERS),
        "M4": Device(pair_geometry, ut, design["pair_w"], PAIR_FINGERS),
        "M3c": Device(length_model(n, fixed["cascode"]["w"], fixed["cascode"]["l"]), ut, fixed["cascode"]["w"], 1),
        "M4c": Device(length_model(n, fixed["cascode"]["w"], fixed["cascode"]["l"]), ut, fixed["cascode"]["w"], 1),
        "M5": Device(length_model(n, fixed["row_switch"]["w"], fixed["row_switch"]["l"]), ut, fixed["row_switch"]["w"], 1),
        "Mt": Device(length_model(n, fixed["tail"]["finger_w"], fixed["tail"]["finger_l"]), ut,
                     fixed["tail"]["finger_w"], fixed["tail"]["fingers"]),
        "M8": Device(length_model(n, fixed["shifter"]["finger_w"], fixed["shifter"]["finger_l"]), ut,
                     fixed["shifter"]["finger_w"], fixed["shifter"]["fingers"]),
        "M6": Device(load_geometry, ut, design["load_w"], fixed["load"]["fingers"]),
        "M7": Device(load_geometry, ut, design["load_w"], fixed["load"]["fingers"]),
        "Mp": Device(diode_geometry, ut, design["load_diode_w"], 1),
        "Mb": Device(unit, ut, mirror["finger_w"], mirror["diode_fingers"]),
        "Mq": Device(unit, ut, mirror["finger_w"], mirror["load_bias_fingers"]),
        "Ms": Device(unit, ut, mirror["finger_w"], mirror["shifter_fingers"]),
        "Ma": Device(length_model(p, gain["diode_w"], gain["diode_l"]), ut, gain["diode_w"], 1),
        "Mn": Device(length_model(p, gain["diode_w"], gain["diode_l"]), ut, gain["diode_w"], 1),
        # The stack of series mirror fingers acts as one finger of their total length
        "Mg": Device(unit, ut, mirror["finger_w"] / gain["sink_fingers"], 1),
    }


def clm(device, current, vds):
    """Current scale for channel-length modulation, against the fit at 0.9 V."""
    return 1 + (vds - 0.9) / device.va(current, (vds + 0.9) / 2)


def solve(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=1e-7)
    except ValueError:
        raise SizingError(f"no solution for {what} between {low:g} and {high:g}") from None


def operating_point(model, design):
    d = device_set(model, design)
    vdd, vant, vcas = FIXED["bias"]["vdd"], FIXED["bias"]["vant"], FIXED["bias"]["vcas"]
    ut = model.ut
    mirror = FIXED["mirror"]
    # Column mirror
    i_bias = design["ibias_ua"] * 1e-6
    v_bias = d["Mb"].saturated_vgs(i_bias, 0.0)
    unit = i_bias / mirror["diode_fingers"]
    i_q = unit * mirror["load_bias_fingers"]
    i_s = unit * mirror["shifter_fingers"]
    v_load = d["Mp"].saturated_vgs(i_q * 1.0, 0.0)
    for _ in range(3):
        i_q = unit * mirror["load_bias_fingers"] * clm(d["Mq"], i_q, vdd - v_load) / clm(d["Mb"], unit, v_bias)
        v_load = d["Mp"].saturated_vgs(i_q / clm(d["Mp"], i_q, v_load), 0.0)
    i_sink = unit / FIXED["gain_setting"]["sink_fingers"]
    # Level loop and load, iterated on col_n
    col_n = 1.2
    for _ in range(30):
        ratio = d["M7"].w * d["M7"].m / d["Mp"].w
        i_load = i_q * ratio * clm(d["M7"], i_q * ratio, vdd - col_n) / clm(d["Mp"], i_q, v_load)
        i_tail = 2 * i_load - i_sink
        v_tail_gate = d["Mt"].saturated_vgs(i_tail, 0.0)
        i_s8 = i_s * clm(d["Ms"], i_s, v_tail_gate) / clm(d["Mb"], unit, v_bias)
        v_m8 = solve(lambda v: d["M8"].saturated_vgs(i_s8, v_tail_gate) - v, 0.0, vdd, "Vgs of M8")
        new = v_tail_gate + v_m8
        if abs(new - col_n) < 1e-7:
            break
        col_n = new
    else:
        raise SizingError(f"{model.name}: the level loop did not settle in the model")
    i_half = i_tail / 2
    # Pair, common source and tail
    cs = solve(lambda v: vant - v - d["M3"].saturated_vgs(i_half, v), 0.0, vant, "the pair's common source")
    tail = solve(lambda v: d["M5"].current(vcas, v, cs) - i_tail, cs - 0.5, cs, "the tail node")
    drain = solve(lambda v: vcas - v - d["M3c"].saturated_vgs(i_half, v), cs, vcas, "the pair's drains")
    gs = col_n - d["Ma"].saturated_vgs(i_sink / 2, vdd - col_n)
    if gs < 0.1:
        raise SizingError(f"{model.name}: the node gs is at {gs:.3f} V, too low for the sink stack")
    # Gain: a diode's source conductance over two, doubled by the level loop,
    # which hands col_n's share to col_out through the tail
    gm3 = d["M3"].gm_id(i_half) * i_half
    g_diode = d["Ma"].gm_id(i_sink / 2) * d["Ma"].gms_gm(i_sink / 2) * (i_sink / 2)
    g_out = i_load / d["M7"].va(i_load, vdd - col_n)
    conductance = g_diode + g_out
    gain = gm3 / conductance
    devices = {
        "M3": (i_half, vant - cs, drain - cs, d["M3"]),
        "M4": (i_half, vant - cs, drain - cs, d["M4"]),
        "M3c": (i_half, vcas - drain, col_n - drain, d["M3c"]),
        "M4c": (i_half, vcas - drain, col_n - drain, d["M4c"]),
        "M5": (i_tail, vcas - tail, cs - tail, d["M5"]),
        "Mt": (i_tail, v_tail_gate, tail, d["Mt"]),
        "M8": (i_s8, col_n - v_tail_gate, vdd - v_tail_gate, d["M8"]),
        "M6": (i_load, v_load, vdd - col_n, d["M6"]),
        "M7": (i_load, v_load, vdd - col_n, d["M7"]),
        "Mp": (i_q, v_load, v_load, d["Mp"]),
        "Mb": (i_bias, v_bias, v_bias, d["Mb"]),
        "Mq": (i_q, v_bias, vdd - v_load, d["Mq"]),
        "Ms": (i_s8, v_bias, v_tail_gate, d["Ms"]),
        "Ma": (i_sink / 2, col_n - gs, col_n - gs, d["Ma"]),
        "Mn": (i_sink / 2, col_n - gs, col_n - gs, d["Mn"]),
    }
    point = Point(model.name, model.temp_c, ut)
    for name, (current, vgs, vds, device) in devices.items():
        if name == "M5":
            gm = (device.current(vcas + 1e-4, tail, cs) - device.current(vcas - 1e-4, tail, cs)) / 2e-4
            gm_id = gm / current
        else:
            gm_id = device.gm_id(current)
        point.devices[name] = {"id": current, "gm_id": gm_id, "vgs": vgs, "vds": vds,
                               "ic": device.ic(current)}
    point.nodes = {"col_n": col_n, "cs": cs, "tail": tail, "drain": drain, "gs": gs,
                   "tail_gate": v_tail_gate, "load_gate": vdd - v_load, "ibias_col": v_bias}
    column_current = 2 * i_load + i_q + i_s8
    point.figures = {"gain": gain, "gain_db": 20 * math.log10(gain), "gm3": gm3,
                     "conductance": conductance, "g_diode": g_diode, "g_out": g_out,
                     "rout": 1 / conductance, "i_tail": i_tail, "i_sink": i_sink,
                     "column_current": column_current}
    point.parts = d
    return point


# NOISE
FREQUENCIES = np.logspace(math.log10(NOISE_BAND_HZ[0]), math.log10(NOISE_BAND_HZ[1]), 1001)


def noise_densities(model, point):
    """col_out noise densities in V^2/Hz before the column capacitor, split into
    the parts of the plan. Every channel of M3, M4, M6, M7, Ma and Mn reaches
    col_out whole, since the level loop turns col_n's current into the tail's and
    so into M3's. The tail, M8, the mirror and the sink reach both sides alike
    and cancel."""
    kt = BOLTZMANN * (model.temp_c + 273.15)
    f = FREQUENCIES
    rout = point.figures["rout"]
    d = point.parts
    white = {"pair": 0.0, "load": 0.0}
    flicker = {"pair": np.zeros_like(f), "load": np.zeros_like(f)}
    for name, part in (("M3", "pair"), ("M4", "pair"), ("M6", "load"), ("M7", "load"),
                       ("Ma", "load"), ("Mn", "load")):
        values = point.devices[name]
        device = d[name]
        gm = values["gm_id"] * values["id"]
        ic = values["ic"]
        polarity = model.nfet if name in ("M3", "M4") else model.pfet
        # Channel noise as the kit gives it, a multiple of 2qI
        white[part] += polarity.white(device.geometry.l, ic) * 2 * CHARGE * values["id"]
        kf, af = polarity.flicker(device.geometry.l, ic)
        area = device.w * device.geometry.l * device.m
        flicker[part] = flicker[part] + gm ** 2 * kf / area / f ** af
    gain = point.figures["gain"]
    # M1 and M1r in the dump state, on the pair's gates
    detector = 2 * 4 * kt * RCH_OHM * gain ** 2
    return {
        "white_pair": np.full_like(f, white["pair"] * rout ** 2),
        "white_load": np.full_like(f, white["load"] * rout ** 2),
        "pair_flicker": flicker["pair"] * rout ** 2,
        "load_flicker": flicker["load"] * rout ** 2,
        "detector": np.full_like(f, detector),
    }


def integrate(densities, rout, capacitance):
    """Each part in uVrms over the band, with the single pole of Rout and Ccol."""
    f = FREQUENCIES
    response = 1 / (1 + (2 * math.pi * f * rout * capacitance) ** 2)
    out = {name: math.sqrt(np.trapezoid(density * response, f)) * 1e6
           for name, density in densities.items()}
    out["total"] = math.sqrt(sum(value ** 2 for value in out.values()))
    out["white"] = math.hypot(out["white_pair"], out["white_load"])
    total = sum(densities.values()) * response
    for frequency in (1.0, 100.0, 1e4):
        out[f"density_{frequency:g}hz"] = math.sqrt(float(np.interp(frequency, f, total)))
    return out


# CAPACITANCES
def column_capacitance(model, fingers, col_n):
    finger = FIXED["column_capacitor"]
    return model.nfet.cap(col_n) * finger["finger_w"] * finger["finger_l"] * fingers


def gate_capacitances(model, design, point):
    """Cint + Cgg of M3 and Cint_r + Cgg of M4, selected and idle, over the signal
    range with ref at vant. A selected M3 above balance pulls col_out down until
    it leaves saturation, so it is taken in the linear state there."""
    area = design["pair_w"] * design["pair_l"] * PAIR_FINGERS
    vgs = point.devices["M3"]["vgs"]
    vant = FIXED["bias"]["vant"]
    tail = point.nodes["tail"]
    rows = []
    for step in SIGNAL_STEPS_V:
        selected_state = "linear" if step > 0 else "saturated"
        rows.append({
            "step_mv": step * 1e3,
            "pix_selected": CINT_F + area * model.nfet.cgg(design["pair_l"], vgs + step, selected_state),
            "ref_selected": CINT_F + area * model.nfet.cgg(design["pair_l"], vgs, "saturated"),
            "pix_idle": CINT_F + area * model.nfet.cgg(design["pair_l"], vant + step - tail, "linear"),
            "ref_idle": CINT_F + area * model.nfet.cgg(design["pair_l"], vant - tail, "linear"),
        })
    return rows


# OFFSET
def offset_sigma(model, design, point):
    """Random offset referred to the input, from the pair, the load and the diodes."""
    d = point.parts
    pair_area = design["pair_w"] * design["pair_l"] * PAIR_FINGERS
    pair = model.nfet.avt / math.sqrt(pair_area)
    m7 = point.devices["M7"]
    load_area = d["M7"].w * d["M7"].geometry.l * d["M7"].m
    load_current = math.hypot(m7["gm_id"] * model.pfet.avt, model.pfet.abeta) / math.sqrt(load_area)
    gm3 = point.figures["gm3"]
    load = load_current * m7["id"] / gm3
    # A diode mismatch moves the share of the sink, which the loop doubles
    ma = d["Ma"]
    diode_vt = model.pfet.avt / math.sqrt(ma.w * ma.geometry.l)
    diode = point.figures["i_sink"] / 2 * point.devices["Ma"]["gm_id"] * diode_vt / gm3
    total = math.sqrt(pair ** 2 + load ** 2 + diode ** 2)
    return {"pair": pair, "load": load, "diode": diode, "total": total}


# FIGURES OF ONE DESIGN AT ONE CORNER
def evaluate(model, design):
    point = operating_point(model, design)
    col_n = point.nodes["col_n"]
    capacitance = column_capacitance(model, design["capacitor_fingers"], col_n)
    point.figures["ccol"] = capacitance
    tau = point.figures["rout"] * capacitance
    row_time = tau * math.log(ROW_SWING_V / SETTLE_V)
    point.figures.update({
        "tau": tau, "row_time": row_time,
        "frame_rate": 1 / (ROWS * (row_time + COLUMNS * PIXEL_READ_S)),
        "room_above": FOLLOWER_RANGE_V[1] - col_n,
        "room_below": col_n - FOLLOWER_RANGE_V[0],
    })
    point.noise = integrate(noise_densities(model, point), point.figures["rout"], capacitance)
    point.offset = offset_sigma(model, design, point)
    point.capacitances = gate_capacitances(model, design, point)
    kt = BOLTZMANN * (model.temp_c + 273.15)
    balance = point.capacitances[SIGNAL_STEPS_V.index(0.0)]
    # Integrate state: kT/C on pix and on ref, with the pair's gate in each
    point.figures["ktc_input_uvrms"] = math.sqrt(kt / balance["pix_selected"] + kt / balance["ref_selected"]) * 1e6
    point.figures["ktc_output_uvrms"] = point.figures["ktc_input_uvrms"] * point.figures["gain"]
    return point


# SEARCH
def meets(points):
    return (min(p.figures["gain_db"] for p in points) >= GAIN_LEAST_DB + GAIN_MODEL_MARGIN_DB
            and max(p.figures["column_current"] for p in points) <= COLUMN_CURRENT_MOST_UA * 1e-6)


def gains(models, design):
    return [operating_point(m, design).figures["gain_db"] for m in models]


def last_passing(grid, passes, what):
    """The last value of a grid that passes, where passing holds up to a point
    and then fails, found by bisection."""
    low, high = 0, len(grid) - 1
    if not passes(grid[low]):
        raise SizingError(f"no {what}")
    if passes(grid[high]):
        return grid[high]
    while high - low > 1:
        middle = (low + high) // 2
        if passes(grid[middle]):
            low = middle
        else:
            high = middle
    return grid[low]


def choose_load_diode(models, design):
    """The widest load diode, so the least gain, that keeps the target at every
    corner. The gain falls as the diode widens."""
    def enough(width):
        found = gains(models, dict(design, load_diode_w=width))
        return min(found) >= GAIN_LEAST_DB + GAIN_MODEL_MARGIN_DB

    return last_passing(LOAD_DIODE_WIDTHS, enough, "load diode width gives the target gain")


def choose_bias(models, design):
    """The largest bias current, so the shortest row time, that keeps the column
    current 10 % under its limit at every corner. The current rises with the bias."""
    def within(current):
        trial = dict(design, ibias_ua=current)
        found = [operating_point(m, trial).figures["column_current"] for m in models]
        return max(found) <= COLUMN_CURRENT_MOST_UA * 1e-6

    return last_passing(BIAS_CURRENTS_UA, within, "bias current keeps the column current margin")


def screen(models, design):
    """Noise, offset and frame rate of every pair and capacitor candidate, as rows
    (design, worst noise, worst offset in mV, least frame rate, area)."""
    rows = []
    for load_w, pair_l, pair_w in itertools.product(LOAD_WIDTHS, PAIR_LENGTHS, PAIR_WIDTHS):
        trial = dict(design, load_w=load_w, pair_l=pair_l, pair_w=pair_w)
        try:
            # The load's early voltage moves the gain a little with the tail, and
            # the diode moves the current, so the two are chosen in turn
            for _ in range(4):
                before = (trial["load_diode_w"], trial["ibias_ua"])
                trial["load_diode_w"] = choose_load_diode(models, trial)
                trial["ibias_ua"] = choose_bias(models, trial)
                if (trial["load_diode_w"], trial["ibias_ua"]) == before:
                    break
            points = [operating_point(m, trial) for m in models]
            if not meets(points):
                continue
        except SizingError:
            continue
        offsets = [offset_sigma(m, trial, p)["total"] for m, p in zip(models, points)]
        densities = [noise_densities(m, p) for m, p in zip(models, points)]
        for fingers in CAPACITOR_FINGERS:
            noise, frame = 0.0, math.inf
            for model, point, density in zip(models, points, densities):
                capacitance = column_capacitance(model, fingers, point.nodes["col_n"])
                noise = max(noise, integrate(density, point.figures["rout"], capacitance)["total"])
                row_time = point.figures["rout"] * capacitance * math.log(ROW_SWING_V / SETTLE_V)
                frame = min(frame, 1 / (ROWS * (row_time + COLUMNS * PIXEL_READ_S)))
            final = dict(trial, capacitor_fingers=fingers)
            rows.append((final, noise, max(offsets) * 1e3, frame, area_of(final)))
            if frame < FRAME_RATE_LEAST:
                break
    return rows


def size(models):
    """Sizes for all corners: the design, its points, whether the noise is met,
    and the steps taken."""
    models = list(models)
    design = {"pair_w": 50.0, "pair_l": 8.0, "load_w": 20.0, "load_diode_w": 8.0,
              "ibias_ua": 1.5, "capacitor_fingers": 16}
    steps = []
    rows = screen(models, design)
    passing = [r for r in rows if r[1] <= NOISE_MOST_UVRMS and r[2] <= OFFSET_SIGMA_MOST_MV
               and r[3] >= FRAME_RATE_LEAST]
    if passing:
        chosen = min(passing, key=lambda r: (r[4], r[1]))
        met = True
    else:
        usable = [r for r in rows if r[2] <= OFFSET_SIGMA_MOST_MV and r[3] >= FRAME_RATE_LEAST]
        if not usable:
            raise SizingError("no candidate keeps the offset and the frame rate")
        chosen = min(usable, key=lambda r: (r[1], r[4]))
        met = False
    steps.append(f"{len(rows)} pair and capacitor candidates, {len(passing)} meet noise, "
                 f"offset and frame rate")
    design = chosen[0]
    found = gains(models, design)
    steps.append(f"load diode {design['load_diode_w']:g} um, bias {design['ibias_ua']:g} uA: "
                 f"gain {min(found):.2f} to {max(found):.2f} dB")
    return design, [evaluate(m, design) for m in models], met, steps


def area_of(design):
    finger = FIXED["column_capacitor"]
    load_area = design["load_w"] * FIXED["load"]["finger_l"] * FIXED["load"]["fingers"]
    return (2 * design["pair_w"] * design["pair_l"] * PAIR_FINGERS + 2 * load_area
            + design["capacitor_fingers"] * finger["finger_w"] * finger["finger_l"])


# OUTPUT
HEADER = """\
# Generated by tairo.sizing (make sizing) from the kit's models at the six
# corners of the specification. Do not edit: change the study and run make sizing.
# Widths and lengths in um, currents in uA, voltages in V.
"""

SECTIONS = [
    ("bias", None),
    ("pair", "M3 (gate pix, drain col_out) and M4 (gate ref, drain col_n)"),
    ("cascode", "M3c (drain col_out) and M4c (drain col_n), the differential cascode on the row line"),
    ("keeper", "Mk, from the pair's common source to the tail"),
    ("row_switch", "M5"),
    ("mirror", "Column mirror in unit fingers: the diode on ibias_col, the sink Mq that\n"
               "# feeds the load diode Mp, and the sink Ms that biases M8"),
    ("tail", "Mt, tail of the pair, driven by the level loop"),
    ("shifter", "M8, nfet follower from col_n to the tail gate"),
    ("load", "M6 (col_n side) and M7 (col_out side), pfet current sources mirroring Mp"),
    ("gain_setting", "Differential conductance between col_out and col_n: pfet diodes Ma (col_out)\n"
                     "# and Mn (col_n) into the node gs, which a series stack of column-mirror fingers\n"
                     "# sinks. The schematic draws the stack as a vector of sink_fingers devices, and\n"
                     "# LVS holds the two equal."),
    ("compensation", "MOS capacitor on col_n, the level loop's dominant pole"),
    ("column_capacitor", "Ccol, the nfet MOS capacitor on col_out"),
]

KEY_COMMENTS = {
    ("bias", "vcas"): "Row line level when selected, on the gates of M5, M3c and M4c",
    ("bias", "vkeep"): "Gate of the keepers",
}

KEY_ORDER = {
    "bias": ["vdd", "vant", "ibias_col_ua", "vcas", "vkeep"],
    "pair": ["finger_w", "finger_l", "fingers", "dummies", "pattern"],
    "load": ["m6_finger_w", "m7_finger_w", "finger_l", "fingers", "dummies", "pattern", "diode_w"],
    "column_capacitor": ["finger_w", "finger_l", "fingers"],
}


def sections(design):
    tables = {name: dict(values) for name, values in FIXED.items()}
    tables["bias"]["ibias_col_ua"] = design["ibias_ua"]
    tables["pair"].update(finger_w=design["pair_w"], finger_l=design["pair_l"], fingers=PAIR_FINGERS)
    tables["load"].update(m6_finger_w=design["load_w"], m7_finger_w=design["load_w"],
                          diode_w=design["load_diode_w"])
    tables["column_capacitor"]["fingers"] = design["capacitor_fingers"]
    return tables


def value_text(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, int):
        return str(value)
    return repr(round(float(value), 3))


def sizes_text(design):
    tables = sections(design)
    lines = [HEADER.rstrip("\n")]
    for name, comment in SECTIONS:
        lines.append("")
        if comment:
            lines.append(f"# {comment}")
        lines.append(f"[{name}]")
        table = tables[name]
        order = KEY_ORDER.get(name, list(table))
        for key in order:
            if (name, key) in KEY_COMMENTS:
                lines.append(f"# {KEY_COMMENTS[(name, key)]}")
            lines.append(f"{key} = {value_text(table[key])}")
    return "\n".join(lines) + "\n"


def predictions(points, noise_corners=()):
    """The operating point in the shape that tairo.crosscheck compares."""
    out = []
    for point in points:
        entry = {
            "corner": point.corner,
            "devices": {name: {key: values[key] for key in ("id", "gm_id", "vgs")}
                        for name, values in point.devices.items()},
            "gain_db": point.figures["gain_db"],
            "col_n": point.nodes["col_n"],
        }
        if point.corner in noise_corners:
            entry["noise_uvrms"] = point.noise["total"]
        out.append(entry)
    return out


def worst(points, key, pick=max):
    """The point with the greatest (or least) figure, and its value."""
    if not points:
        raise SizingError("no corners to compare")
    chosen = pick(points, key=key)
    return chosen, key(chosen)


# REPORT
def table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = [title, ""]
    for row in [header] + rows:
        lines.append("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))
    return "\n".join(lines) + "\n"


def report(design, points, met, steps, models, extra=()):
    """The study's figures as plain text tables, one row per corner."""
    out = ["Sizing study, written by python3 -m tairo.sizing", ""]
    out += [f"- {step}" for step in steps]
    out.append(f"- noise row {'met' if met else 'NOT met'} by the model at every corner "
               f"(target {NOISE_MOST_UVRMS:g} uVrms at col_out)")
    out.append("")
    out.append(table("Design", ["quantity", "value"], [
        ["pair finger W/L um", f"{design['pair_w']:g}/{design['pair_l']:g} x {PAIR_FINGERS} a side"],
        ["pair area a device um2", f"{design['pair_w'] * design['pair_l'] * PAIR_FINGERS:g}"],
        ["load finger W/L um", f"{design['load_w']:g}/{FIXED['load']['finger_l']:g} x {FIXED['load']['fingers']}"],
        ["load diode W um", f"{design['load_diode_w']:g}"],
        ["ibias_col uA", f"{design['ibias_ua']:g}"],
        ["Ccol fingers", f"{design['capacitor_fingers']} of {FIXED['column_capacitor']['finger_w']:g}/"
                         f"{FIXED['column_capacitor']['finger_l']:g}"],
    ]))
    everything = list(points) + list(extra)
    out.append(table("Model parameters", ["corner", "ut mV", "n nfet", "n pfet", "Ispec/sq nfet nA",
                                          "Ispec/sq pfet nA", "avt nfet mVum", "avt pfet mVum"], [
        [m.name, f"{m.ut * 1e3:.2f}",
         f"{m.nfet.geometry(50.0, design['pair_l']).n:.3f}",
         f"{m.pfet.geometry(20.0, FIXED['load']['finger_l']).n:.3f}",
         f"{m.nfet.geometry(50.0, design['pair_l']).ispec * design['pair_l'] / 50.0 * 1e9:.1f}",
         f"{m.pfet.geometry(20.0, FIXED['load']['finger_l']).ispec * 1e9:.1f}",
         f"{m.nfet.avt * 1e3:.2f}", f"{m.pfet.avt * 1e3:.2f}"] for m in models]))
    out.append(table("Operating point", ["corner", "gain dB", "icol uA", "tail uA", "load uA", "sink nA",
                                         "gm/Id M3", "IC M3", "IC M7", "col_n V", "cs V", "tail V"], [
        [p.corner, f"{p.figures['gain_db']:.2f}", f"{p.figures['column_current'] * 1e6:.3f}",
         f"{p.figures['i_tail'] * 1e6:.3f}", f"{p.devices['M7']['id'] * 1e6:.3f}",
         f"{p.figures['i_sink'] * 1e9:.2f}",
         f"{p.devices['M3']['gm_id']:.2f}", f"{p.devices['M3']['ic']:.3f}",
         f"{p.devices['M7']['ic']:.2f}", f"{p.nodes['col_n']:.3f}", f"{p.nodes['cs']:.3f}",
         f"{p.nodes['tail']:.3f}"] for p in everything]))
    out.append(table("Noise at col_out, 1 Hz to 100 kHz, uVrms", ["corner", "white", "pair flicker",
                                                                   "load flicker", "M1 and M1r", "total",
                                                                   "M3 with M4", "load and diodes"], [
        [p.corner] + [f"{p.noise[k]:.1f}" for k in ("white", "pair_flicker", "load_flicker",
                                                    "detector", "total")]
        + [f"{math.hypot(p.noise['white_pair'], p.noise['pair_flicker']):.1f}",
           f"{math.hypot(p.noise['white_load'], p.noise['load_flicker']):.1f}"] for p in everything]))
    out.append(table("Offset sigma referred to the input, uV", ["corner", "pair", "load", "diodes", "total",
                                                                "3 sigma at col_out mV"], [
        [p.corner] + [f"{p.offset[k] * 1e6:.1f}" for k in ("pair", "load", "diode", "total")]
        + [f"{3 * p.offset['total'] * p.figures['gain'] * 1e3:.1f}"] for p in everything]))
    out.append(table("Column timing", ["corner", "Ccol pF", "Rout MOhm", "tau us", "row time ms",
                                       "frames/s", "kT/C in uV", "kT/C out uV"], [
        [p.corner, f"{p.figures['ccol'] * 1e12:.1f}", f"{p.figures['rout'] * 1e-6:.2f}",
         f"{p.figures['tau'] * 1e6:.0f}", f"{p.figures['row_time'] * 1e3:.2f}",
         f"{p.figures['frame_rate']:.1f}", f"{p.figures['ktc_input_uvrms']:.1f}",
         f"{p.figures['ktc_output_uvrms']:.0f}"] for p in everything]))
    out.append(table("col_n against the buffer's planned follower range, 0.85 to 1.50 V",
                     ["corner", "col_n V", "room above mV", "room below mV"], [
        [p.corner, f"{p.nodes['col_n']:.3f}", f"{p.figures['room_above'] * 1e3:.0f}",
         f"{p.figures['room_below'] * 1e3:.0f}"] for p in everything]))
    rows = []
    for p in everything:
        for c in p.capacitances:
            rows.append([p.corner, f"{c['step_mv']:+.0f}"] + [f"{c[k] * 1e12:.2f}" for k in
                        ("pix_selected", "ref_selected", "pix_idle", "ref_idle")])
    out.append(table("Integration capacitance, pF, pix stepped from vant with ref at vant",
                     ["corner", "pix - vant mV", "Cint+Cgg(M3) selected", "Cint_r+Cgg(M4) selected",
                      "Cint+Cgg(M3) idle", "Cint_r+Cgg(M4) idle"], rows))
    rows = []
    for current in BIAS_CURRENTS_UA:
        if current > design["ibias_ua"] + 0.31 or current < design["ibias_ua"] - 0.5:
            continue
        trial = dict(design, ibias_ua=current)
        found = [evaluate(m, trial) for m in models]
        rows.append([f"{current:.2f}", f"{max(p.figures['column_current'] for p in found) * 1e6:.3f}",
                     f"{max(p.figures['row_time'] for p in found) * 1e3:.2f}",
                     f"{min(p.figures['frame_rate'] for p in found):.1f}",
                     "chosen" if current == design["ibias_ua"] else ""])
    out.append(table("Tail against row time, worst corner", ["ibias_col uA", "icol uA", "row time ms",
                                                            "frames/s", ""], rows))
    return "\n".join(out)


# COMMAND
def extract_all(names, out, jobs):
    out.mkdir(parents=True, exist_ok=True)

    def one(name):
        return kit_model.extract(name, out / name, jobs=1)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, names))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tairo.sizing")
    parser.add_argument("--out", default=str(BUILD))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--install", action="store_true",
                        help="copy the new sizes over design/sizes.toml")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        names = list(corners_module.corners())
        models = extract_all(names + [NOISE_CORNER], out / "model", args.jobs)
        corner_models, room = models[:-1], models[-1]
        design, points, met, steps = size(corner_models)
        room_point = evaluate(room, design)
        noisiest, _ = worst(points, lambda p: p.noise["total"])
    except (SizingError, kit_model.ModelError, corners_module.CornerError) as error:
        sys.exit(f"error: {error}")
    text = sizes_text(design)
    (out / "sizes.toml").write_text(text)
    (out / "report.txt").write_text(report(design, points, met, steps, corner_models, [room_point]))
    compared = predictions(points + [room_point], noise_corners={NOISE_CORNER, noisiest.corner})
    (out / "predictions.json").write_text(json.dumps(compared, indent=1) + "\n")
    print(f"sizing: {out / 'sizes.toml'}, {out / 'report.txt'}, {out / 'predictions.json'}")
    if args.install:
        target = ROOT / "design" / "sizes.toml"
        target.write_text(text)
        print(f"sizing: installed {target}")


if __name__ == "__main__":
    main()
