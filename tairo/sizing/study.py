import argparse
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from scipy.optimize import brentq

from . import column_noise
from ..flow import corners as corners_module
from . import kit_model

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build" / "sizing"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class SizingError(RuntimeError):
    pass


# TARGETS
# The column's targets, from the specification and the plan's budgets
# The gain after extraction at every corner, the design target of 41 dB with 0.2 dB to
# spare (spec 40 dB)
GAIN_LEAST_DB = 41.2
# What the extracted core's gain lost against the model's at each temperature, the most of
# the three processes rounded up. The gain is a .tf of col_out against a source in series
# with the pix stand-in, on the core that make core and signoff extract built at 039449a.
GAIN_EXTRACTION_LOSS_DB = {-40.0: 0.34, 85.0: 0.22}
# col_n after extraction at every corner, 30 mV inside the own row balance_level's 1.0 to 1.4 V
BALANCE_LEVEL_V = (1.03, 1.37)
# How far the extracted core's col_n lay under the model's at each temperature, the least
# and the greatest of the three processes rounded outwards, from the same run. The model's
# Vgs of M8 reads 8 to 16 mV high with its source 0.7 V up.
BALANCE_EXTRACTION_DROP_V = {-40.0: (0.014, 0.016), 85.0: (0.007, 0.008)}
COLUMN_CURRENT_MOST_UA = 4.5    # 10 % under the specification's 5 uA
# col_out, the own row column_noise's 170 uVrms less 5 held for extraction
NOISE_MOST_UVRMS = 165.0
# The plan's budget at 85 C: the pair about 150, the column's devices together 60 and
# the cascodes 15, which leaves the buffer and the mux 50 inside the 200 of the noise row.
# Of the column's 60 the load takes 50 and the mirror with the sink 20, which leaves the
# fixed diodes and tail their 24 or so.
BUDGETS_UVRMS = {"pair": 150.0, "column": 60.0, "load": 50.0, "mirror": 20.0, "cascodes": 15.0}
COLUMN_GROUPS = ("load", "mirror", "diodes", "tail")
# The model's tables end at IC 10
LOAD_IC_MOST = 10.0
COLUMN_WINDOW_V = (0.95, 1.45)
OFFSET_SIGMA_MOST_MV = 0.45     # the plan's range budget, spec 3 mV
FRAME_RATE_LEAST = 15.0         # the plan's lower figure for a 32 x 32 array
ROWS = COLUMNS = 32
PIXEL_READ_S = 1e-6
ROW_SWING_V = 0.5               # a full change over the col_out window
SETTLE_V = 1e-3
CINT_F = 8e-12                  # the mim_cint primitive's 8 pF at tt
SIGNAL_STEPS_V = (-0.05, -0.025, 0.0, 0.025, 0.05)
NOISE_CORNER = "tt_27"          # the plan's room-temperature point for the .noise comparison
FOLLOWER_RANGE_V = (0.85, 1.50) # the buffer's planned range at ss -40 C

# DETECTOR
# The plan bounds the channel of M1 and M1r in the dump state at 3 kOhm at ss -40 C. The
# kit's channel is about a fifth more resistive at ss 85 C, so the study holds the bound at
# every corner. A fifth of margin keeps it with rst some 40 mV under vdd at ss 85 C, and
# leaves a share to the pixel's contacts and wiring, which no extraction has measured yet.
RCH_MOST_OHM = 3e3
DETECTOR_MARGIN = 1.2
DETECTOR_FINGERS = (1, 2)
# rst levels of the integrate table, and the time constants whose rst level it finds
RST_LEVELS_V = tuple(round(1.8 - 0.1 * step, 1) for step in range(9))
TAU_MARKS_S = (1e-3, 1e-2, 1e-1)
# A direct op of the chosen device, against the model's Rch, at rst = vdd and at the rst
# level of the middle time constant
DETECTOR_CHECK_CORNER = "ss_m40"
DETECTOR_CHECK_TOLERANCE = 0.05

# FIXED CHOICES
# Biases and devices that earlier work settled (doc/readout_core.rst); the study
# checks them at every corner and writes them through.
FIXED = {
    "bias": {"vdd": 1.8, "vant": 0.8, "vcas": 1.1, "vkeep": 0.65},
    "pair": {"dummies": 1, "pattern": "ABBA"},
    "keeper": {"w": 0.55, "l": 20.0},
    "row_switch": {"w": 4.0, "l": 0.5},
    "mirror": {"load_bias_fingers": 1, "shifter_fingers": 1, "dummies": 1},
    "tail": {"finger_w": 10.0, "finger_l": 8.0, "fingers": 1},
    "shifter": {"finger_w": 10.0, "finger_l": 2.0, "fingers": 8},
    "load": {"finger_l": 20.0, "dummies": 1, "pattern": "ABBA"},
    "gain_setting": {"diode_w": 4.0, "diode_l": 2.0},
    # The level bench sets this, not the model: with the pair of 15,200 um2 a device
    # the tail pole falls, and 8 fingers rang by 41 %, 16 by 10.5 % and 24 by 1.7
    # to 1.8 % at schematic level (signoff sim level --schematic)
    "compensation": {"finger_w": 30.0, "finger_l": 10.0, "fingers": 24},
    "column_capacitor": {"finger_w": 50.0, "finger_l": 20.0},
    # The mim_cint primitive, 8 pF at tt
    "cint": {"unit_w": 19.4, "unit_l": 24.4, "units": 8},
}

# CHOICES SEARCHED
# The search starts at the last pass's sizes and takes the groups in turn: the mirror's
# diode and sink fingers, the load with the quietest mirror unit and cascodes, then the
# mirror unit, the cascodes, and the pair with Ccol.
START = {"pair_w": 130.0, "pair_l": 16.0, "load_w": 20.0, "load_series": 4, "load_fingers": 2,
         "load_diode_w": 12.1, "ibias_ua": 2.6, "capacitor_fingers": 13,
         "mirror_w": 8.0, "mirror_l": 16.0, "cascode_w": 20.0, "cascode_l": 2.0,
         "diode_fingers": 5, "sink_fingers": 16,
         "detector_w": 8.0, "detector_l": 0.5, "detector_fingers": 1}
LOAD_SERIES = (1, 2, 3, 4)
LOAD_WIDTHS = (20.0, 25.0, 30.0, 40.0, 60.0, 80.0)
MIRROR_UNITS = ((2.0, 4.0), (4.0, 8.0), (8.0, 8.0), (4.0, 16.0), (8.0, 16.0))
# The mirror diode's fingers with the sink stack's, whose product holds the sink's share of
# ibias_col, so that Mq and Ms carry less of the column current as the diode grows
MIRROR_FINGERS = ((5, 16), (8, 10), (10, 8), (16, 5), (20, 4))
CASCODES = ((10.0, 1.0), (20.0, 2.0))
PAIR_LENGTHS = (16.0, 20.0)
PAIR_WIDTHS = tuple(float(w) for w in range(80, 141, 10))
PAIR_FINGERS = 8
# The load diode's width in steps of 0.05 um, from a sixteenth to a half of a load side
LOAD_DIODE_STEP = 0.05
LOAD_RATIOS = (2.0, 16.0)
BIAS_CURRENTS_UA = tuple(round(0.05 * k, 2) for k in range(10, 81))


# DEVICES
@dataclass
class Device:
    """One device of the core: a finger geometry of the model, a drawn width, the
    number of parallel fingers or strings and the fingers in series in each string.
    Voltages are magnitudes referred to the bulk, so a pfet's are taken from vdd down.
    A string of fingers on one gate is taken as one finger of their total length."""
    geometry: object
    ut: float
    w: float
    m: int
    series: int = 1

    @property
    def ispec(self):
        return self.geometry.ispec * self.w / self.geometry.w * self.m / self.series

    @property
    def area(self):
        return self.w * self.geometry.l * self.m * self.series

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
        return current * self.geometry.w * self.series / (self.w * self.m)

    def gm_id(self, current, vsb=0.0):
        return self.geometry.gm_id(self.scaled(current), vsb=vsb)

    def gms_gm(self, current, vsb=0.0):
        return self.geometry.gms_gm(self.scaled(current), vsb=vsb)

    def slope(self, current, vsb=0.0):
        return self.geometry.slope(self.scaled(current), vsb=vsb)

    def va(self, current, vds=0.6):
        """Early voltage. A string's drain finger takes most of its Vds, and the fingers
        below it cascode it, so a string's is its drain finger's times the count."""
        finger = current * self.geometry.w / (self.w * self.m)
        return self.geometry.va(finger, vds=vds) * self.series

    def capacitances(self, current):
        """(Cgs, Cgd, Cgb) of the saturated device in F."""
        return tuple(value * self.area for value in self.geometry.capacitances(self.scaled(current)))

    def ic(self, current):
        return current / self.ispec


def length_model(polarity, w, l):
    """The extracted geometry w/l, or else the one of the same L nearest in W, which
    a Device scales by its width."""
    try:
        return polarity.geometry(w, l)
    except Exception as error:
        reason = error
    same = [geometry for geometry in getattr(polarity, "geometries", ())
            if math.isclose(geometry.l, l, rel_tol=1e-9)]
    if not same:
        raise SizingError(f"the model has no {polarity.kind} {w:g}/{l:g}: {reason}") from None
    return min(same, key=lambda geometry: (abs(math.log(geometry.w / w)), -geometry.w))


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
    mirror, gain = FIXED["mirror"], FIXED["gain_setting"]
    unit = length_model(n, design["mirror_w"], design["mirror_l"])
    cascode = length_model(n, design["cascode_w"], design["cascode_l"])
    pair_geometry = length_model(n, 50.0, design["pair_l"])
    # At the load's gate the kit's pfet of L = 20 um carries 9 % more current per width at
    # 4 um than at 8 um, so the load and its diode each take the extracted width nearest
    # their own
    load_geometry = length_model(p, design["load_w"], FIXED["load"]["finger_l"])
    diode_geometry = length_model(p, design["load_diode_w"], FIXED["load"]["finger_l"])
    series = design["load_series"]
    return {
        "M3": Device(pair_geometry, ut, design["pair_w"], PAIR_FINGERS),
        "M4": Device(pair_geometry, ut, design["pair_w"], PAIR_FINGERS),
        "M3c": Device(cascode, ut, design["cascode_w"], 1),
        "M4c": Device(cascode, ut, design["cascode_w"], 1),
        "M5": Device(length_model(n, FIXED["row_switch"]["w"], FIXED["row_switch"]["l"]), ut,
                     FIXED["row_switch"]["w"], 1),
        "Mt": Device(length_model(n, FIXED["tail"]["finger_w"], FIXED["tail"]["finger_l"]), ut,
                     FIXED["tail"]["finger_w"], FIXED["tail"]["fingers"]),
        "M8": Device(length_model(n, FIXED["shifter"]["finger_w"], FIXED["shifter"]["finger_l"]), ut,
                     FIXED["shifter"]["finger_w"], FIXED["shifter"]["fingers"]),
        "M6": Device(load_geometry, ut, design["load_w"], design["load_fingers"], series),
        "M7": Device(load_geometry, ut, design["load_w"], design["load_fingers"], series),
        "Mp": Device(diode_geometry, ut, design["load_diode_w"], 1, series),
        "Mb": Device(unit, ut, design["mirror_w"], design["diode_fingers"]),
        "Mq": Device(unit, ut, design["mirror_w"], mirror["load_bias_fingers"]),
        "Ms": Device(unit, ut, design["mirror_w"], mirror["shifter_fingers"]),
        "Ma": Device(length_model(p, gain["diode_w"], gain["diode_l"]), ut, gain["diode_w"], 1),
        "Mn": Device(length_model(p, gain["diode_w"], gain["diode_l"]), ut, gain["diode_w"], 1),
        "Mg": Device(unit, ut, design["mirror_w"], 1, design["sink_fingers"]),
    }


def clm(device, current, vds):
    """Current scale for channel-length modulation, against the fit at 0.9 V."""
    return 1 + (vds - 0.9) / device.va(current, (vds + 0.9) / 2)


def slopes(device, vg, vs, vd, step=1e-5):
    """gm, gmb and gds of the EKV current at terminal voltages referred to the bulk."""
    def at(gate, source, drain):
        return device.current(gate, source, drain)

    gm = (at(vg + step, vs, vd) - at(vg - step, vs, vd)) / (2 * step)
    gds = (at(vg, vs, vd + step) - at(vg, vs, vd - step)) / (2 * step)
    source = -(at(vg, vs + step, vd) - at(vg, vs - step, vd)) / (2 * step)
    return gm, max(source - gm - gds, 0.0), gds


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
    unit = i_bias / design["diode_fingers"]
    i_q = unit * mirror["load_bias_fingers"]
    i_s = unit * mirror["shifter_fingers"]
    v_load = d["Mp"].saturated_vgs(i_q * 1.0, 0.0)
    for _ in range(3):
        i_q = unit * mirror["load_bias_fingers"] * clm(d["Mq"], i_q, vdd - v_load) / clm(d["Mb"], unit, v_bias)
        v_load = d["Mp"].saturated_vgs(i_q / clm(d["Mp"], i_q, v_load), 0.0)
    sink_fingers = design["sink_fingers"]
    try:
        stacking = d["Mg"].geometry.stack_share(d["Mb"].scaled(i_bias), sink_fingers)
    except kit_model.ModelError as error:
        raise SizingError(f"{model.name}: {error}") from None
    saturated_sink = unit / sink_fingers * stacking
    i_sink = saturated_sink
    # Level loop and load, iterated on col_n. The sink stack's lower fingers sit in
    # triode under gs, and a stack of narrow long fingers leaves saturation as a whole
    # when gs is low, so its current is the mirror's copy times the EKV share left.
    col_n = 1.2
    # The load copies Mp's gate through its own geometry, whose current per width differs
    # from the narrow diode's
    fitted = math.exp(solve(lambda x: d["M7"].saturated_vgs(math.exp(x), 0.0) - v_load,
                            math.log(1e-12), math.log(1e-3), "the load's current at Mp's gate"))
    for _ in range(40):
        i_load = fitted * clm(d["M7"], fitted, vdd - col_n)
        i_tail = 2 * i_load - i_sink
        v_tail_gate = d["Mt"].saturated_vgs(i_tail, 0.0)
        i_s8 = i_s * clm(d["Ms"], i_s, v_tail_gate) / clm(d["Mb"], unit, v_bias)
        v_m8 = solve(lambda v: d["M8"].saturated_vgs(i_s8, v_tail_gate) - v, 0.0, vdd, "Vgs of M8")
        new = v_tail_gate + v_m8
        gs = new - d["Ma"].saturated_vgs(i_sink / 2, vdd - new)
        if gs < 0.1:
            raise SizingError(f"{model.name}: the node gs is at {gs:.3f} V, too low for the sink stack")
        sink = saturated_sink * d["Mg"].current(v_bias, 0.0, gs) / d["Mg"].current(v_bias, 0.0, vdd)
        if abs(new - col_n) < 1e-7 and abs(sink - i_sink) < 1e-6 * saturated_sink:
            break
        col_n, i_sink = new, sink
    else:
        raise SizingError(f"{model.name}: the level loop did not settle in the model")
    i_half = i_tail / 2
    # Pair, common source and tail
    cs = solve(lambda v: vant - v - d["M3"].saturated_vgs(i_half, v), 0.0, vant, "the pair's common source")
    tail = solve(lambda v: d["M5"].current(vcas, v, cs) - i_tail, cs - 0.5, cs, "the tail node")
    drain = solve(lambda v: vcas - v - d["M3c"].saturated_vgs(i_half, v), cs, vcas, "the pair's drains")
    # Gain: a diode's source conductance over two, doubled by the level loop,
    # which hands col_n's share to col_out through the tail
    gm3 = d["M3"].gm_id(i_half, cs) * i_half
    lift = vdd - col_n
    g_diode = d["Ma"].gm_id(i_sink / 2, lift) * d["Ma"].gms_gm(i_sink / 2, lift) * (i_sink / 2)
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
        "Mg": (i_sink, v_bias, gs, d["Mg"]),
    }
    # M5 is a switch, and the sink stack's fingers sit in triode under gs
    triode = {"M5": (vcas, tail, cs), "Mg": (v_bias, 0.0, gs)}
    # Sources above the bulk
    lifts = {"M3": cs, "M4": cs, "M3c": drain, "M4c": drain, "M8": v_tail_gate, "Ma": lift, "Mn": lift}
    point = Point(model.name, model.temp_c, ut)
    for name, (current, vgs, vds, device) in devices.items():
        vsb = lifts.get(name, 0.0)
        point.devices[name] = {"id": current, "vgs": vgs, "vds": vds, "vsb": vsb, "ic": device.ic(current)}
        if name in triode:
            found = slopes(device, *triode[name])
            point.devices[name].update(gm_id=found[0] / current, slopes=found)
        else:
            point.devices[name]["gm_id"] = device.gm_id(current, vsb)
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
def small_signal(model, point):
    """Each device's conductances, capacitances and noise currents at its operating
    point, for the noise network of tairo.sizing.column_noise."""
    found = {}
    for name, values in point.devices.items():
        device = point.parts[name]
        current = values["id"]
        polarity = getattr(model, device.geometry.kind)
        if "slopes" in values:
            gm, gmb, gds = values["slopes"]
        else:
            gm = values["gm_id"] * current
            gds = current / device.va(current, values["vds"])
            gmb = max(device.gms_gm(current, values["vsb"]) * gm - gm - gds, 0.0)
        cgs, cgd, cgb = device.capacitances(current)
        ic = values["ic"]
        length = device.geometry.l
        kf, af = polarity.flicker(length, ic)
        found[name] = column_noise.SmallSignal(
            gm=gm, gmb=gmb, gds=gds, cgs=cgs, cgd=cgd, cgb=cgb,
            # Channel noise as the kit gives it, a multiple of 2qI, and the flicker
            # referred to the gate, over the area
            channel=polarity.white(length, ic) * 2 * CHARGE * current,
            flicker=gm ** 2 * kf / device.area, af=af)
    # M1 and M1r in the dump state, a channel in deep triode with no current
    detector = point.detector
    kelvin = model.temp_c + 273.15
    for name in column_noise.DETECTORS:
        found[name] = column_noise.SmallSignal(
            gm=0.0, gmb=0.0, gds=1 / detector["resistance"], cgd=detector["cgd"],
            channel=detector["thermal"] * 4 * BOLTZMANN * kelvin / detector["resistance"])
    return found


def compensation_capacitance(model, col_n):
    finger = FIXED["compensation"]
    return model.nfet.cap(col_n) * finger["finger_w"] * finger["finger_l"] * finger["fingers"]


def noise_network(model, point, ccol):
    return column_noise.core_network(small_signal(model, point), ccol,
                                     compensation_capacitance(model, point.nodes["col_n"]),
                                     integration=CINT_F)


def noise_parts(model, point, ccol):
    """col_out noise over the band in uVrms, per device and group, and the total."""
    try:
        return column_noise.parts(noise_network(model, point, ccol))
    except column_noise.NoiseError as error:
        raise SizingError(f"{model.name}: {error}") from None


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
    load_area = d["M7"].area
    load_current = math.hypot(m7["gm_id"] * model.pfet.avt, model.pfet.abeta) / math.sqrt(load_area)
    gm3 = point.figures["gm3"]
    load = load_current * m7["id"] / gm3
    # A diode mismatch moves the share of the sink, which the loop doubles
    ma = d["Ma"]
    diode_vt = model.pfet.avt / math.sqrt(ma.w * ma.geometry.l)
    diode = point.figures["i_sink"] / 2 * point.devices["Ma"]["gm_id"] * diode_vt / gm3
    total = math.sqrt(pair ** 2 + load ** 2 + diode ** 2)
    return {"pair": pair, "load": load, "diode": diode, "total": total}


# DETECTOR
def detector_channel(model, design):
    """The model's channel of one finger of M1, measured with its source at vant."""
    try:
        channel = model.nfet.channel(design["detector_w"], design["detector_l"])
    except kit_model.ModelError as error:
        raise SizingError(f"{model.name}: {error}") from None
    vant = FIXED["bias"]["vant"]
    if not math.isclose(channel.source, vant, abs_tol=1e-6):
        raise SizingError(f"{model.name}: the model's channels have their source at {channel.source:g} V, "
                          f"not at vant = {vant:g} V")
    return channel


def detector_resistance(model, design, rst):
    """Rch of M1 (and of M1r) at a rst level, its fingers in parallel."""
    try:
        return detector_channel(model, design).resistance(rst) / design["detector_fingers"]
    except kit_model.ModelError as error:
        raise SizingError(f"{model.name}: {error}") from None


def detector_point(model, design):
    """M1 in the dump state, rst at vdd: Rch, its noise over 4kT/Rch and its Cgd."""
    channel = detector_channel(model, design)
    return {"resistance": detector_resistance(model, design, FIXED["bias"]["vdd"]),
            "thermal": channel.thermal, "cgd": channel.cgd * design["detector_fingers"]}


class DetectorRow(NamedTuple):
    design: dict
    resistances: dict   # corner -> Rch at rst = vdd

    @property
    def area(self):
        return self.design["detector_w"] * self.design["detector_l"] * self.design["detector_fingers"]

    @property
    def greatest(self):
        return max(self.resistances.values())

    @property
    def passes(self):
        return self.greatest <= RCH_MOST_OHM / DETECTOR_MARGIN


def detector_rows(models):
    """Every channel geometry of the model with each finger count, and its Rch at each corner."""
    rows = []
    for w, l in kit_model.CHANNEL_GEOMETRIES:
        for fingers in DETECTOR_FINGERS:
            design = {"detector_w": float(w), "detector_l": float(l), "detector_fingers": fingers}
            rows.append(DetectorRow(design, {m.name: detector_resistance(m, design, FIXED["bias"]["vdd"])
                                             for m in models}))
    return rows


def choose_detector(rows):
    """The least gate area whose Rch stays within the bound over the margin at every corner,
    the fewer fingers where two areas tie."""
    passing = [row for row in rows if row.passes]
    if not passing:
        least = min(rows, key=lambda row: row.greatest) if rows else None
        raise SizingError(f"no detector keeps Rch at {RCH_MOST_OHM / DETECTOR_MARGIN:g} Ohm or less at every "
                          f"corner" + (f"; the least is {least.greatest:.0f} Ohm" if least else ""))
    return min(passing, key=lambda row: (row.area, row.design["detector_fingers"]))


def integrate_table(model, design, point):
    """Rch and the integrate time constant Rch (Cint + Cgg(M3)) at each rst level, with M3
    selected and idle at balance, down to the first level past the longest time constant of
    TAU_MARKS_S, and the rst level of each of those time constants."""
    balance = point.capacitances[SIGNAL_STEPS_V.index(0.0)]
    rows = []
    for rst in RST_LEVELS_V:
        resistance = detector_resistance(model, design, rst)
        rows.append({"rst": rst, "resistance": resistance, "selected": resistance * balance["pix_selected"],
                     "idle": resistance * balance["pix_idle"]})
        if rows[-1]["selected"] >= TAU_MARKS_S[-1]:
            break
    channel = detector_channel(model, design)
    marks = {}
    for tau in TAU_MARKS_S:
        try:
            marks[tau] = channel.gate_at(tau / balance["pix_selected"] * design["detector_fingers"])
        except kit_model.ModelError as error:
            raise SizingError(f"{model.name}: no rst level gives {tau * 1e3:g} ms: {error}") from None
    return rows, marks


def check_detector(model, design, point, folder):
    """The model's Rch against a direct op of the device at rst = vdd and at the rst level of
    the middle time constant, as (rst, model, op) rows. A row off by more than the tolerance fails."""
    _, marks = integrate_table(model, design, point)
    levels = [FIXED["bias"]["vdd"], marks[TAU_MARKS_S[len(TAU_MARKS_S) // 2]]]
    expected = [detector_resistance(model, design, rst) for rst in levels]
    try:
        found = kit_model.channel_op(model.name, folder, design["detector_w"], design["detector_l"],
                                     design["detector_fingers"], list(zip(levels, expected)))
    except kit_model.ModelError as error:
        raise SizingError(f"the detector's op at {model.name}: {error}") from None
    rows = list(zip(levels, expected, found))
    for rst, predicted, measured in rows:
        if not abs(measured / predicted - 1) <= DETECTOR_CHECK_TOLERANCE:
            raise SizingError(f"{model.name}: the model's Rch of {predicted:.4g} Ohm at rst = {rst:.4f} V is "
                              f"{(measured / predicted - 1) * 100:+.1f} % off the op's {measured:.4g} Ohm")
    return rows


# FIGURES OF ONE DESIGN AT ONE CORNER
def evaluate(model, design):
    point = operating_point(model, design)
    point.detector = detector_point(model, design)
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
    point.noise = noise_parts(model, point, capacitance)
    point.offset = offset_sigma(model, design, point)
    point.capacitances = gate_capacitances(model, design, point)
    kt = BOLTZMANN * (model.temp_c + 273.15)
    balance = point.capacitances[SIGNAL_STEPS_V.index(0.0)]
    # Integrate state: kT/C on pix and on ref, with the pair's gate in each
    point.figures["ktc_input_uvrms"] = math.sqrt(kt / balance["pix_selected"] + kt / balance["ref_selected"]) * 1e6
    point.figures["ktc_output_uvrms"] = point.figures["ktc_input_uvrms"] * point.figures["gain"]
    return point


# SEARCH
def saturation_voltage(ut, ic):
    """|Vds| at which a device leaves saturation, 2 UT sqrt(IC + 1/4) + 3 UT."""
    return 2 * ut * math.sqrt(ic + 0.25) + 3 * ut


def gain_target(temp_c):
    """The least gain in the model at a temperature, for GAIN_LEAST_DB after extraction."""
    loss = GAIN_EXTRACTION_LOSS_DB.get(float(temp_c))
    if loss is None:
        raise SizingError(f"no extraction loss of the gain is known at {temp_c:g} C, only at "
                          f"{', '.join(f'{temp:g} C' for temp in GAIN_EXTRACTION_LOSS_DB)}")
    return GAIN_LEAST_DB + loss


def balance_window(temp_c):
    """The model's col_n at a temperature that keeps the extracted col_n in BALANCE_LEVEL_V."""
    drop = BALANCE_EXTRACTION_DROP_V.get(float(temp_c))
    if drop is None:
        raise SizingError(f"no extraction drop of col_n is known at {temp_c:g} C, only at "
                          f"{', '.join(f'{temp:g} C' for temp in BALANCE_EXTRACTION_DROP_V)}")
    least, greatest = drop
    return BALANCE_LEVEL_V[0] + greatest, BALANCE_LEVEL_V[1] + least


def shortfalls(points):
    """The targets and bounds that a design's points miss, as plain phrases."""
    missed = []
    if any(p.figures["gain_db"] < gain_target(p.temp_c) for p in points):
        missed.append("gain")
    if max(p.figures["column_current"] for p in points) > COLUMN_CURRENT_MOST_UA * 1e-6:
        missed.append("column current")
    vdd = FIXED["bias"]["vdd"]
    for p in points:
        load = p.devices["M7"]
        if max(load["ic"], p.devices["Mp"]["ic"]) > LOAD_IC_MOST:
            missed.append(f"load IC at {p.corner}")
        # The load stays saturated with col_out at the top of its window
        if saturation_voltage(p.ut, load["ic"]) > vdd - COLUMN_WINDOW_V[1]:
            missed.append(f"load room at {p.corner}")
        if saturation_voltage(p.ut, p.devices["Mq"]["ic"]) > p.devices["Mq"]["vds"]:
            missed.append(f"Mq room at {p.corner}")
        low, high = balance_window(p.temp_c)
        if not low <= p.nodes["col_n"] <= high:
            missed.append(f"balance level at {p.corner}")
    return missed


def meets(points):
    return not shortfalls(points)


def gain_met(models, design, targets):
    return all(operating_point(m, design).figures["gain_db"] >= target
               for m, target in zip(models, targets))


def last_passing(grid, passes, what, start=0):
    """The last value of a grid that passes, where passing holds over one stretch of
    it. From the start index the search steps out in doubling steps, down and then up
    until a value passes, then up until one fails, and bisects between the two."""
    if not grid:
        raise SizingError(f"no {what}: the grid is empty")
    start = min(max(start, 0), len(grid) - 1)
    low = start
    if not passes(grid[low]):
        tried = [start - 2 ** k for k in range(len(grid).bit_length() + 1) if start - 2 ** k >= 0]
        tried += [0] if start > 0 else []
        tried += [start + 2 ** k for k in range(len(grid).bit_length() + 1) if start + 2 ** k < len(grid)]
        tried += [len(grid) - 1] if start < len(grid) - 1 else []
        low = next((index for index in dict.fromkeys(tried) if passes(grid[index])), None)
        if low is None:
            raise SizingError(f"no {what}")
    # One past the grid's end counts as failing
    high, step = low + 1, 1
    while high < len(grid) and passes(grid[high]):
        low = high
        step *= 2
        high = min(low + step, len(grid))
    while high - low > 1:
        middle = (low + high) // 2
        if passes(grid[middle]):
            low = middle
        else:
            high = middle
    return grid[low]


def nearest(grid, value):
    return min(range(len(grid)), key=lambda index: abs(grid[index] - value))


def choose_bias(models, design):
    """The largest bias current, so the shortest row time, that keeps the column
    current 10 % under its limit and col_n inside its window at every corner. col_n
    rises with the tail through Mt's Vgs. The current rises with the bias nearly in
    proportion, so the search starts from that estimate."""
    windows = [balance_window(m.temp_c) for m in models]

    def within(current):
        trial = dict(design, ibias_ua=current)
        try:
            found = [operating_point(m, trial) for m in models]
        except SizingError:
            return False
        return (max(p.figures["column_current"] for p in found) <= COLUMN_CURRENT_MOST_UA * 1e-6
                and all(low <= p.nodes["col_n"] <= high for p, (low, high) in zip(found, windows)))

    start = nearest(BIAS_CURRENTS_UA, design["ibias_ua"])
    try:
        found = max(operating_point(m, design).figures["column_current"] for m in models)
        start = nearest(BIAS_CURRENTS_UA, design["ibias_ua"] * COLUMN_CURRENT_MOST_UA * 1e-6 / found)
    except SizingError:
        pass
    return last_passing(BIAS_CURRENTS_UA, within,
                        "bias current keeps the column current margin and the balance level", start)


def load_diode_widths(design):
    side = design["load_w"] * design["load_fingers"]
    low = math.ceil(side / LOAD_RATIOS[1] / LOAD_DIODE_STEP)
    high = math.floor(side / LOAD_RATIOS[0] / LOAD_DIODE_STEP)
    return tuple(step * LOAD_DIODE_STEP for step in range(low, high + 1))


def trim(models, design):
    """The widest load diode, so the least gain, that keeps the gain target at every
    corner with the bias at the column current's margin or the balance level. The gain
    follows the ratio of the load to the diode and hardly the bias, and falls as the
    diode widens."""
    targets = [gain_target(m.temp_c) for m in models]

    def biased(width):
        trial = dict(design, load_diode_w=width)
        trial["ibias_ua"] = choose_bias(models, trial)
        return trial

    def enough(width):
        try:
            return gain_met(models, biased(width), targets)
        except SizingError:
            return False

    widths = load_diode_widths(design)
    chosen = last_passing(widths, enough, "load diode width gives the target gain",
                          nearest(widths, design["load_diode_w"]))
    return biased(chosen)


def column_fingers(model, point):
    """The most Ccol fingers that keep the frame rate at one corner."""
    finger = FIXED["column_capacitor"]
    per_finger = model.nfet.cap(point.nodes["col_n"]) * finger["finger_w"] * finger["finger_l"]
    row_time = 1 / (ROWS * FRAME_RATE_LEAST) - COLUMNS * PIXEL_READ_S
    return int(row_time / (point.figures["rout"] * math.log(ROW_SWING_V / SETTLE_V) * per_finger))


class Candidate(NamedTuple):
    design: dict
    points: tuple
    missed: tuple


def candidate(models, design):
    """A design trimmed for gain and column current, with the most Ccol fingers that
    keep the frame rate, evaluated at every corner. A design that the trims cannot
    bring to its targets is returned with what it misses."""
    try:
        trimmed = trim(models, design)
        found = [operating_point(m, trimmed) for m in models]
        fingers = min(column_fingers(m, p) for m, p in zip(models, found))
        if fingers < 1:
            return Candidate(design, (), ("frame rate",))
        trimmed["capacitor_fingers"] = fingers
        points = tuple(evaluate(m, trimmed) for m in models)
    except SizingError as error:
        return Candidate(design, (), (str(error),))
    return Candidate(trimmed, points, tuple(shortfalls(points)))


def part(points, group):
    """A noise part in uVrms at the noisiest corner; column is the column's devices together."""
    members = COLUMN_GROUPS if group == "column" else (group,)
    return max(math.sqrt(sum(p.noise["groups"][name] ** 2 for name in members)) for p in points)


def total(points):
    """The total noise at the noisiest corner."""
    return max(p.noise["total"] for p in points)


def usable_rows(rows, what):
    usable = [row for row in rows if not row.missed]
    if not usable:
        reasons = sorted({reason for row in rows for reason in row.missed})
        raise SizingError(f"no candidate for the {what} meets its targets ({'; '.join(reasons)})")
    return usable


def quietest(rows, what):
    """Of the candidates that meet their targets, the one of least total noise."""
    return min(usable_rows(rows, what), key=lambda row: total(row.points))


def quietest_within(rows, group, budget, area):
    """Of the candidates that meet their targets, the one of least area whose part is
    within its budget, else the one whose part is least. Returns it and whether the
    budget is met."""
    usable = usable_rows(rows, group)
    within = [row for row in usable if part(row.points, group) <= budget]
    if within:
        return min(within, key=lambda row: (area(row.design), part(row.points, group))), True
    return min(usable, key=lambda row: (part(row.points, group), area(row.design))), False


# Each worker process keeps the models, so that only a design is sent to it
_MODELS = None


def _remember(models):
    global _MODELS
    _MODELS = models


def _candidate(design):
    return candidate(_MODELS, design)


def _widened(design):
    return widened(_MODELS, design)


def widened(models, design):
    """The candidate at the design's load width or, where its load runs past the model's
    tables, at the next width of the grid that holds it. A split that gives the tail more
    of the column current gives the load more too."""
    row = None
    for width in [width for width in LOAD_WIDTHS if width >= design["load_w"]]:
        row = candidate(models, dict(design, load_w=width))
        if not any(reason.startswith("load IC") for reason in row.missed):
            return row
    if row is None:
        raise SizingError(f"the load width {design['load_w']:g} um is past the grid's {LOAD_WIDTHS[-1]:g}")
    return row


def candidates(models, designs, jobs=1, widen=False):
    """The candidates of many designs, in order, over jobs processes, the load widened
    where asked."""
    if jobs <= 1:
        one = widened if widen else candidate
        return [one(models, design) for design in designs]
    with ProcessPoolExecutor(max_workers=jobs, initializer=_remember, initargs=(models,)) as pool:
        return list(pool.map(_widened if widen else _candidate, designs))


def size(models, jobs=1):
    """Sizes for all corners: the design, its points, whether the noise is met, and
    the steps taken. The mirror's fingers are taken for the least noise, the column's
    devices one group at a time against the plan's budgets, then the pair and Ccol
    against the noise target."""
    models = list(models)
    design = dict(START)
    steps = []
    budgets_met = {}

    # The detector sets only its own noise, so it comes first
    rows = detector_rows(models)
    chosen = choose_detector(rows)
    design.update(chosen.design)
    steps.append(f"detector: {len(rows)} candidates, chosen {describe(design, 'detector')}, Rch up to "
                 f"{chosen.greatest:.0f} Ohm against {RCH_MOST_OHM / DETECTOR_MARGIN:g}")

    # The mirror's diode and sink fingers split the column current between the mirror's
    # branches and the tail, which every later step sees, so they come first. Each split
    # is taken with the load widened where the tail's share takes it past the model's tables.
    rows = candidates(models, [dict(design, diode_fingers=diode, sink_fingers=sink)
                               for diode, sink in MIRROR_FINGERS], jobs, widen=True)
    chosen = quietest(rows, "mirror fingers")
    steps.append(f"mirror fingers: {len(rows)} candidates, chosen {describe(chosen.design, 'fingers')} "
                 f"with the load at {chosen.design['load_w']:g} um, total {total(chosen.points):.1f} uVrms")
    steps.extend(candidate_line(row, "fingers", "mirror", mirror_area) for row in rows)
    design = dict(chosen.design)

    def step(devices, group, variants, area):
        rows = candidates(models, [dict(design, **change) for change in variants], jobs)
        chosen, met = quietest_within(rows, group, BUDGETS_UVRMS[group], area)
        budgets_met[devices] = met
        steps.append(f"{devices}: {len(rows)} candidates, chosen {describe(chosen.design, devices)}, "
                     f"{group} part {part(chosen.points, group):.1f} uVrms against {BUDGETS_UVRMS[group]:g}"
                     + ("" if met else " (budget not met, the quietest taken)"))
        steps.extend(candidate_line(row, devices, group, area) for row in rows)
        return dict(chosen.design)

    design = step("load", "load", [{"load_series": series, "load_w": width}
                                   for series in LOAD_SERIES for width in LOAD_WIDTHS], load_area)
    design = step("mirror", "mirror", [{"mirror_w": w, "mirror_l": l} for w, l in MIRROR_UNITS],
                  mirror_area)
    design = step("cascodes", "cascodes", [{"cascode_w": w, "cascode_l": l} for w, l in CASCODES],
                  cascode_area)
    rows = candidates(models, [dict(design, pair_w=w, pair_l=l) for l in PAIR_LENGTHS for w in PAIR_WIDTHS], jobs)
    usable = [row for row in rows if not row.missed and row.points
              and max(p.offset["total"] for p in row.points) * 1e3 <= OFFSET_SIGMA_MOST_MV]
    if not usable:
        raise SizingError("no pair candidate keeps the targets and the offset")
    passing = [row for row in usable if max(p.noise["total"] for p in row.points) <= NOISE_MOST_UVRMS]
    if passing:
        chosen = min(passing, key=lambda row: (pair_area(row.design), max(p.noise["total"] for p in row.points)))
    else:
        chosen = min(usable, key=lambda row: (max(p.noise["total"] for p in row.points), pair_area(row.design)))
    met = bool(passing)
    steps.append(f"pair: {len(rows)} candidates, {len(passing)} meet {NOISE_MOST_UVRMS:g} uVrms, chosen "
                 f"{describe(chosen.design, 'pair')} at {max(p.noise['total'] for p in chosen.points):.1f} uVrms")
    steps.extend(candidate_line(row, "pair", None, pair_area) for row in rows)
    design = chosen.design
    found = [p.figures["gain_db"] for p in chosen.points]
    steps.append(f"load diode {design['load_diode_w']:g} um, bias {design['ibias_ua']:g} uA, "
                 f"Ccol {design['capacitor_fingers']} fingers: gain {min(found):.2f} to {max(found):.2f} dB")
    return design, list(chosen.points), met, steps


def candidate_line(row, devices, group, area):
    """One candidate of a step, indented under it in the report."""
    text = f"  {describe(row.design, devices)}, {area(row.design):,.0f} um2"
    if row.missed:
        return f"{text}: misses {', '.join(row.missed)}"
    if group:
        text += f", {group} part {part(row.points, group):.1f} uVrms"
    if devices == "fingers":
        text += (f", load {row.design['load_w']:g} um, tail {min(p.figures['i_tail'] for p in row.points) * 1e6:.2f} uA, "
                 f"col_n up to {max(p.nodes['col_n'] for p in row.points):.3f} V")
    return (f"{text}, total {max(p.noise['total'] for p in row.points):.1f} uVrms, "
            f"Ccol {row.design['capacitor_fingers']} fingers")


def describe(design, devices):
    group = devices
    if group == "load":
        return (f"load {design['load_fingers']} strings of {design['load_series']} x "
                f"{design['load_w']:g}/{FIXED['load']['finger_l']:g} a side")
    if group == "mirror":
        return f"mirror unit {design['mirror_w']:g}/{design['mirror_l']:g}"
    if group == "fingers":
        return f"mirror diode of {design['diode_fingers']} fingers, sink of {design['sink_fingers']}"
    if group == "cascodes":
        return f"cascodes {design['cascode_w']:g}/{design['cascode_l']:g}"
    if group == "detector":
        return (f"detector {design['detector_fingers']} x {design['detector_w']:g}/"
                f"{design['detector_l']:g}")
    return f"pair {design['pair_w']:g}/{design['pair_l']:g} x {PAIR_FINGERS}"


def load_area(design):
    strings = 2 * design["load_fingers"] * design["load_w"] + design["load_diode_w"]
    return strings * design["load_series"] * FIXED["load"]["finger_l"]


def mirror_area(design):
    mirror = FIXED["mirror"]
    units = (design["diode_fingers"] + mirror["load_bias_fingers"] + mirror["shifter_fingers"]
             + design["sink_fingers"])
    return units * design["mirror_w"] * design["mirror_l"]


def cascode_area(design):
    return 2 * design["cascode_w"] * design["cascode_l"]


def pair_area(design):
    return 2 * design["pair_w"] * design["pair_l"] * PAIR_FINGERS


# OUTPUT
HEADER = """\
# Generated by tairo.sizing.study (make sizing) from the kit's models at the six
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
    ("load", "M6 (col_n side) and M7 (col_out side), pfet current sources mirroring Mp. Each\n"
             "# is fingers parallel strings of series fingers of finger_l, and Mp one string of\n"
             "# series fingers of diode_w, so that M6 and M7 mirror it at equal length"),
    ("gain_setting", "Differential conductance between col_out and col_n: pfet diodes Ma (col_out)\n"
                     "# and Mn (col_n) into the node gs, which a series stack of column-mirror fingers\n"
                     "# sinks. The schematic draws the stack as a vector of sink_fingers devices, and\n"
                     "# LVS holds the two equal."),
    ("compensation", "MOS capacitor on col_n, the level loop's dominant pole"),
    ("column_capacitor", "Ccol, the nfet MOS capacitor on col_out"),
    ("detector", "M1 and M1r, the detector and reset device of the pixel and of its blind\n"
                 "# reference, from vant (vant_ref) to pix (ref), gate on rst (rst_ref)"),
    ("cint", "Cint and Cint_r, each units of cap_mim_m3_1 from pix (ref) to vss"),
]

KEY_COMMENTS = {
    ("load", "series"): "Fingers in series in each string of M6, M7 and Mp",
    ("bias", "vcas"): "Row line level when selected, on the gates of M5, M3c and M4c",
    ("bias", "vkeep"): "Gate of the keepers",
}

KEY_ORDER = {
    "bias": ["vdd", "vant", "ibias_col_ua", "vcas", "vkeep"],
    "pair": ["finger_w", "finger_l", "fingers", "dummies", "pattern"],
    "mirror": ["finger_w", "finger_l", "diode_fingers", "load_bias_fingers", "shifter_fingers", "dummies"],
    "load": ["m6_finger_w", "m7_finger_w", "finger_l", "fingers", "dummies", "pattern", "diode_w", "series"],
    "column_capacitor": ["finger_w", "finger_l", "fingers"],
}


def sections(design):
    tables = {name: dict(values) for name, values in FIXED.items()}
    tables["bias"]["ibias_col_ua"] = design["ibias_ua"]
    tables["pair"].update(finger_w=design["pair_w"], finger_l=design["pair_l"], fingers=PAIR_FINGERS)
    tables["cascode"] = {"w": design["cascode_w"], "l": design["cascode_l"]}
    tables["mirror"].update(finger_w=design["mirror_w"], finger_l=design["mirror_l"],
                            diode_fingers=design["diode_fingers"])
    tables["gain_setting"]["sink_fingers"] = design["sink_fingers"]
    tables["load"].update(m6_finger_w=design["load_w"], m7_finger_w=design["load_w"],
                          fingers=design["load_fingers"], diode_w=design["load_diode_w"],
                          series=design["load_series"])
    tables["column_capacitor"]["fingers"] = design["capacitor_fingers"]
    tables["detector"] = {"finger_w": design["detector_w"], "finger_l": design["detector_l"],
                          "fingers": design["detector_fingers"]}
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


def predictions(points):
    """The operating point and, where evaluated, the noise per device group and device,
    in the shape that tairo.sizing.crosscheck compares."""
    out = []
    for point in points:
        entry = {
            "corner": point.corner,
            "devices": {name: {key: values[key] for key in ("id", "gm_id", "vgs")}
                        for name, values in point.devices.items()},
            "gain_db": point.figures["gain_db"],
            "col_n": point.nodes["col_n"],
        }
        detector = getattr(point, "detector", None)
        if detector:
            entry["detector_ohm"] = detector["resistance"]
        noise = getattr(point, "noise", None)
        if noise:
            entry["noise_uvrms"] = noise["total"]
            entry["noise_groups"] = dict(noise["groups"])
            entry["noise_devices"] = {name: values["total"] for name, values in noise["devices"].items()}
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


def report(design, points, met, steps, models, extra=(), check=()):
    """The study's figures as plain text tables, one row per corner. check holds the rows of
    the detector's direct op, (rst, model, op)."""
    out = ["Sizing study, written by python3 -m tairo.sizing.study", ""]
    out += [f"  - {step.strip()}" if step.startswith("  ") else f"- {step}" for step in steps]
    out.append(f"- noise row {'met' if met else 'NOT met'} by the model at every corner "
               f"(target {NOISE_MOST_UVRMS:g} uVrms at col_out)")
    out.append("")
    out.append(table("Design", ["quantity", "value"], [
        ["pair finger W/L um", f"{design['pair_w']:g}/{design['pair_l']:g} x {PAIR_FINGERS} a side"],
        ["pair area a device um2", f"{design['pair_w'] * design['pair_l'] * PAIR_FINGERS:g}"],
        ["load finger W/L um", f"{design['load_w']:g}/{FIXED['load']['finger_l']:g}, "
                               f"{design['load_fingers']} strings of {design['load_series']} a side"],
        ["load diode W um", f"{design['load_diode_w']:g}, one string of {design['load_series']}"],
        ["mirror unit W/L um", f"{design['mirror_w']:g}/{design['mirror_l']:g}"],
        ["mirror diode and sink fingers", f"{design['diode_fingers']} and {design['sink_fingers']}"],
        ["cascode W/L um", f"{design['cascode_w']:g}/{design['cascode_l']:g}"],
        ["ibias_col uA", f"{design['ibias_ua']:g}"],
        ["Ccol fingers", f"{design['capacitor_fingers']} of {FIXED['column_capacitor']['finger_w']:g}/"
                         f"{FIXED['column_capacitor']['finger_l']:g}"],
        ["detector M1, M1r finger W/L um", f"{design['detector_w']:g}/{design['detector_l']:g} x "
                                           f"{design['detector_fingers']}"],
        ["Cint, Cint_r", f"{FIXED['cint']['units']} units of {FIXED['cint']['unit_w']:g}/"
                         f"{FIXED['cint']['unit_l']:g}, {CINT_F * 1e12:g} pF at tt"],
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
    rows = []
    for p in points:
        least, greatest = BALANCE_EXTRACTION_DROP_V[float(p.temp_c)]
        low, high = balance_window(p.temp_c)
        rows.append([p.corner, f"{p.figures['gain_db']:.2f}", f"{gain_target(p.temp_c):.2f}",
                     f"{p.figures['gain_db'] - GAIN_EXTRACTION_LOSS_DB[float(p.temp_c)]:.2f}",
                     f"{p.nodes['col_n']:.3f}", f"{low:.3f} to {high:.3f}",
                     f"{p.nodes['col_n'] - greatest:.3f} to {p.nodes['col_n'] - least:.3f}"])
    out.append(table(f"Gain and col_n against their targets after extraction, at least {GAIN_LEAST_DB:g} dB "
                     f"and {BALANCE_LEVEL_V[0]:g} to {BALANCE_LEVEL_V[1]:g} V",
                     ["corner", "gain dB", "target dB", "gain less loss dB", "col_n V", "window V",
                      "col_n less drop V"], rows))
    out.append(table("Noise budget at the noisiest corner, uVrms", ["part", "budget", "model"], [
        [name, f"{budget:g}", f"{part(points, name):.1f}"] for name, budget in BUDGETS_UVRMS.items()]))
    groups = list(column_noise.GROUPS)
    out.append(table("Noise at col_out, 1 Hz to 100 kHz, uVrms, by device group", ["corner", *groups, "total"], [
        [p.corner] + [f"{p.noise['groups'][g]:.1f}" for g in groups] + [f"{p.noise['total']:.1f}"]
        for p in everything]))
    names = list(column_noise.TERMINALS) + list(column_noise.DETECTORS)
    out.append(table("Noise at col_out per device, channel and flicker, uVrms", ["corner", *names], [
        [p.corner] + [f"{p.noise['devices'][n]['channel']:.1f}/{p.noise['devices'][n]['flicker']:.1f}"
                      for n in names] for p in everything]))
    out.append(table("Noise at col_out, the white part of every device, the flicker part and M1's, uVrms",
                     ["corner", "white", "flicker", "M1", "M1r", "total"], [
        [p.corner] + [f"{math.sqrt(sum(v[kind] ** 2 for v in p.noise['devices'].values())):.1f}"
                      for kind in ("channel", "flicker")]
        + [f"{p.noise['devices'][n]['total']:.1f}" for n in column_noise.DETECTORS]
        + [f"{p.noise['total']:.1f}"] for p in everything]))
    out += detector_report(design, points, models, check)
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


def detector_report(design, points, models, check):
    bound = RCH_MOST_OHM / DETECTOR_MARGIN
    out = []
    rows = []
    for row in detector_rows(models):
        mark = "chosen" if row.design == {key: design[key] for key in row.design} else (
            "meets" if row.passes else "")
        rows.append([describe(row.design, "detector"), f"{row.area:g}"]
                    + [f"{row.resistances[m.name] / 1e3:.3f}" for m in models] + [mark])
    out.append(table(f"Detector candidates, Rch at rst = vdd in kOhm, at most {bound / 1e3:g} at every corner",
                     ["candidate", "area um2", *[m.name for m in models], ""], rows))
    rows = []
    for model, p in zip(models, points):
        balance = p.capacitances[SIGNAL_STEPS_V.index(0.0)]
        cgd = p.detector["cgd"]
        try:
            bound_rst = detector_channel(model, design).gate_at(RCH_MOST_OHM * design["detector_fingers"])
        except kit_model.ModelError as error:
            raise SizingError(f"{model.name}: {error}") from None
        rows.append([p.corner, f"{p.detector['resistance'] / 1e3:.3f}", f"{p.detector['thermal']:.3f}",
                     f"{cgd * 1e15:.2f}", f"{cgd / (cgd + balance['pix_selected']) * 1e3:.3f}", f"{bound_rst:.3f}"])
    out.append(table("Detector in the dump state, rst at vdd", ["corner", "Rch kOhm", "noise over 4kT/Rch", "Cgd fF",
                                                                 "rst onto pix mV/V, selected",
                                                                 f"rst for {RCH_MOST_OHM / 1e3:g} kOhm V"], rows))
    if check:
        out.append(table(f"Detector Rch, the model against a direct op at {DETECTOR_CHECK_CORNER}",
                         ["rst V", "model Ohm", "op Ohm", "error %"], [
            [f"{rst:.4f}", f"{predicted:.5g}", f"{measured:.5g}", f"{(measured / predicted - 1) * 100:+.2f}"]
            for rst, predicted, measured in check]))
    rows, marks = [], []
    for model, p in zip(models, points):
        found, levels = integrate_table(model, design, p)
        for row in found:
            rows.append([p.corner, f"{row['rst']:.1f}", f"{row['resistance']:.4g}",
                         f"{row['selected'] * 1e3:.4g}", f"{row['idle'] * 1e3:.4g}"])
        marks.append([p.corner] + [f"{levels[tau]:.3f}" for tau in TAU_MARKS_S])
    out.append(table("Integrate time constant Rch (Cint + Cgg(M3)) against rst, M3 selected and idle at balance",
                     ["corner", "rst V", "Rch Ohm", "tau selected ms", "tau idle ms"], rows))
    out.append(table("rst level of each integrate time constant, M3 selected at balance, V",
                     ["corner", *[f"{tau * 1e3:g} ms" for tau in TAU_MARKS_S]], marks))
    return out


# COMMAND
def extract_all(names, out, jobs):
    out.mkdir(parents=True, exist_ok=True)

    def one(name):
        return kit_model.extract(name, out / name, jobs=1)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, names))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tairo.sizing.study")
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
        design, points, met, steps = size(corner_models, jobs=args.jobs)
        room_point = evaluate(room, design)
        checked = [(m, p) for m, p in zip(corner_models, points) if m.name == DETECTOR_CHECK_CORNER]
        if not checked:
            raise SizingError(f"{DETECTOR_CHECK_CORNER} is not a corner of the specification")
        model, point = checked[0]
        check = check_detector(model, design, point, out / "detector_op")
        text = report(design, points, met, steps, corner_models, [room_point], check)
    except (SizingError, kit_model.ModelError, corners_module.CornerError) as error:
        sys.exit(f"error: {error}")
    (out / "report.txt").write_text(text)
    text = sizes_text(design)
    (out / "sizes.toml").write_text(text)
    compared = predictions(points + [room_point])
    (out / "predictions.json").write_text(json.dumps(compared, indent=1) + "\n")
    print(f"sizing: {out / 'sizes.toml'}, {out / 'report.txt'}, {out / 'predictions.json'}")
    if args.install:
        target = ROOT / "design" / "sizes.toml"
        target.write_text(text)
        print(f"sizing: installed {target}")


if __name__ == "__main__":
    main()
