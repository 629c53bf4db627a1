import math
import os
import re
from pathlib import Path

from ..layout.drawing import Drawing, LayoutError, MIN_LENGTH, MIN_WIDTH, MODEL, Primitive
from .pair import spread
from ..layout.row import Finger, stacked, trunks
from ..flow import tomlfile

PORTS = ["in", "out", "bias", "rail"]
INNER = ["mid_in", "mid_out"]
MAX_FINGERS = 16
ROW_GAP = 3000
TRUNK_PITCH = 1000
PORT_REACH = 1500


# PATTERN
def _whole(value, what):
    if not isinstance(value, int) or isinstance(value, bool):
        raise LayoutError(f"{what} = {value!r} is not a whole number")
    return value


def pattern(ratio):
    """Order of the input (A) and output (B) fingers of a ratio, one common centroid.

    The order is a palindrome, so both centroids sit on its middle. A palindrome
    holds an odd count only in its middle finger, and no order at all puts two
    odd counts on one centroid, since the middle of an even row falls between
    fingers.
    """
    if not isinstance(ratio, (tuple, list)) or len(ratio) != 2:
        raise LayoutError(f"ratio {ratio!r} is not a pair (input fingers, output fingers)")
    inputs = _whole(ratio[0], "input fingers")
    outputs = _whole(ratio[1], "output fingers")
    for count, what in ((inputs, "input"), (outputs, "output")):
        if not 1 <= count <= MAX_FINGERS:
            raise LayoutError(f"{what} fingers = {count}: the mirror takes 1 to {MAX_FINGERS} a side")
    if inputs % 2 and outputs % 2:
        raise LayoutError(
            f"ratio ({inputs}, {outputs}) cannot be drawn common-centroid: with both counts odd "
            f"the row's middle falls between two fingers, where neither side can centre; "
            f"use ({2 * inputs}, {2 * outputs})")
    half = spread({"A": inputs // 2, "B": outputs // 2})
    middle = "A" if inputs % 2 else "B" if outputs % 2 else ""
    order = half + middle + half[::-1]
    centre_a = sum(i for i, letter in enumerate(order) if letter == "A") / inputs
    centre_b = sum(i for i, letter in enumerate(order) if letter == "B") / outputs
    assert centre_a == centre_b, order
    return order


def sequence(ratio, dummies):
    """Finger order along both rows: A input, B output, D dummy."""
    order = pattern(ratio)
    _whole(dummies, "dummies a side")
    if dummies < 0:
        raise LayoutError(f"dummies a side = {dummies} is below zero")
    return "D" * dummies + order + "D" * dummies


# FINGERS
def row_fingers(order, kind, w, l, gate, lower, upper):
    """One Finger per letter. `lower` and `upper` map A and B to the nets below
    (towards the rail) and above the device. Active fingers alternate their
    orientation, as in the pair."""
    fingers = []
    active = 0
    for letter in order:
        if letter == "D":
            fingers.append(Finger(kind, w, l, "rail", "rail", "rail"))
            continue
        low, high = lower[letter], upper[letter]
        left, right = (low, high) if active % 2 == 0 else (high, low)
        fingers.append(Finger(kind, w, l, gate, left, right))
        active += 1
    return fingers


def cascoded_mirror(kind, mirror_w, mirror_l, cascode_w, cascode_l, ratio, dummies, name="mirror"):
    """Wide-swing cascoded mirror: Magic Tcl for the layout and the SPICE
    subcircuit of the same drawing.

    The mirror's gates join `in`, the drain of the input cascode, so the input
    side is a diode through its cascode. `bias` drives both cascode gates and
    must sit about one Vgs of the cascode plus one saturation voltage of the
    mirror from the rail, which keeps the mirror saturated and leaves the input
    cascode Vgs(mirror) minus that saturation voltage.
    """
    if kind not in MODEL:
        raise LayoutError(f"kind {kind!r} is neither 'n' nor 'p'")
    for what, w, l in (("mirror", mirror_w, mirror_l), ("cascode", cascode_w, cascode_l)):
        if l < MIN_LENGTH[kind] - 1e-9:
            raise LayoutError(f"{what} L = {l} um is below the kit's minimum of {MIN_LENGTH[kind]} um")
        if w < MIN_WIDTH[kind] - 1e-9:
            raise LayoutError(f"{what} W = {w} um is below the kit's minimum of {MIN_WIDTH[kind]} um")
    order = sequence(ratio, dummies)
    mirror = row_fingers(order, kind, mirror_w, mirror_l, "in",
                         {"A": "rail", "B": "rail"}, {"A": "mid_in", "B": "mid_out"})
    cascode = row_fingers(order, kind, cascode_w, cascode_l, "bias",
                          {"A": "mid_in", "B": "mid_out"}, {"A": "in", "B": "out"})
    lower = stacked(mirror, "rail", 0, gate_order=["in", "rail"], diff_order=["rail", "mid_in", "mid_out"])
    upper = stacked(cascode, "rail", lower.ring_outer[3] + ROW_GAP, gate_order=["bias", "rail"],
                    diff_order=["mid_in", "mid_out", "in", "out", "rail"])
    rows = [lower, upper]
    drawing = Drawing(name)
    for row in rows:
        row.draw(drawing)
    # TRUNKS AND PORTS
    start = max(row.bus_left for row in rows) + 300
    trunks(drawing, PORTS + INNER, PORTS, start, rows, upper.ring_outer[3] + PORT_REACH, TRUNK_PITCH)
    spice = spice_of(name, kind, mirror + cascode)
    return Primitive(name, list(PORTS), drawing, spice, order)


def spice_of(name, kind, fingers):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for index, finger in enumerate(fingers, start=1):
        drain, source = drain_source(finger)
        lines.append(f"X{index} {drain} {finger.gate} {source} rail {MODEL[kind]} "
                     f"w={finger.w:g} l={finger.l:g} nf=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def drain_source(finger):
    """(drain, source) of a finger: the source is the side nearer the rail."""
    rank = {"rail": 0, "mid_in": 1, "mid_out": 1, "in": 2, "out": 2}
    sides = sorted((finger.left, finger.right), key=rank.__getitem__)
    return sides[1], sides[0]


# HAND FIGURES
KIT_GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"
MATCHING = {"n": "sw_mm_vth0_sky130_fd_pr__nfet_01v8", "p": "sw_mm_vth0_sky130_fd_pr__pfet_01v8"}


def matching_constant(kind, path=None):
    """The kit's threshold matching constant of one device, in V um."""
    if kind not in MATCHING:
        raise ValueError(f"kind {kind!r} is neither 'n' nor 'p'")
    path = Path(path or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_GLOBALS)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    found = re.search(rf"^\+\s*{MATCHING[kind]}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        raise ValueError(f"{path}: no {MATCHING[kind]}")
    value = float(found.group(1))
    if not value > 0:
        raise ValueError(f"{path}: {MATCHING[kind]} = {value} is not positive")
    return value


def sigma_vt(kind, w, l, path=None):
    """Threshold sigma of one finger in V. The kit scales the nfet's whole
    threshold shift, mismatch included, by a geometry factor (delvto of
    sky130_fd_pr__nfet_01v8 in models_fet.spice); the pfet's mismatch term
    stands outside its factor."""
    if not (w > 0 and l > 0):
        raise ValueError(f"W = {w} and L = {l} um must both be positive")
    sigma = matching_constant(kind, path) / math.sqrt(w * l)
    if kind == "n":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def ratio_sigma_pct(kind, w, l, ratio, gm_id, path=None):
    """Pelgrom's sigma of the ratio error in percent: gm/Id of the unit times the
    threshold sigma of the mean of each side's fingers."""
    inputs, outputs = ratio
    if not gm_id > 0:
        raise ValueError(f"gm/Id = {gm_id} must be positive")
    if inputs < 1 or outputs < 1:
        raise ValueError(f"ratio {ratio} needs a finger on each side")
    return 100 * gm_id * sigma_vt(kind, w, l, path) * math.sqrt(1 / inputs + 1 / outputs)


def output_resistance(gm_cascode, gmb_cascode, gds_cascode, gds_mirror, outputs):
    """(gm_c + gmb_c) ro_c ro_m of one output finger, its fingers in parallel, in ohm."""
    for value, what in ((gm_cascode, "gm"), (gds_cascode, "gds of the cascode"),
                        (gds_mirror, "gds of the mirror")):
        if not value > 0:
            raise ValueError(f"{what} = {value} must be positive")
    if not gmb_cascode >= 0:
        raise ValueError(f"gmb = {gmb_cascode} must not be negative")
    if outputs < 1:
        raise ValueError(f"{outputs} output fingers")
    return (gm_cascode + gmb_cascode) / (gds_cascode * gds_mirror) / outputs


POINT = ("gm_id", "gm_c_us", "gmb_c_us", "gds_c_ns", "gds_m_ns")
MEASURED = ("ratio_sigma_pct", "rout_mohm")


def by_hand(parameters, point, path=None):
    """Hand figures of a mirror from the operating point of one output finger:
    the ratio error's sigma in percent and the output resistance in MOhm."""
    sigma = ratio_sigma_pct(parameters["kind"], parameters["mirror_w"], parameters["mirror_l"],
                            parameters["ratio"], point["gm_id"], path)
    rout = output_resistance(point["gm_c_us"] * 1e-6, point["gmb_c_us"] * 1e-6,
                             point["gds_c_ns"] * 1e-9, point["gds_m_ns"] * 1e-9,
                             parameters["ratio"][1])
    return {"ratio_sigma_pct": sigma, "rout_mohm": rout / 1e6}


def compare(case, cells, path=None):
    """Each cell's figures of a recorded sign-off run beside its hand figures,
    as {cell: {figure: (measured, hand)}}. The case is a TOML file with the
    run's command and corner and, per cell, the figures of MEASURED and the
    operating point of POINT."""
    case = Path(case)
    data = tomlfile.read(case)
    for key in ("command", "corner"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise ValueError(f"{case}: no {key}")
    found = {}
    for name, (parameters, _) in cells.items():
        entry = data.get(name)
        if not isinstance(entry, dict):
            raise ValueError(f"{case}: no figures of {name}")
        values = {}
        for key in POINT + MEASURED:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{case}: {name}.{key} = {value!r} is not a finite number")
            values[key] = float(value)
        hand = by_hand(parameters, values, path)
        found[name] = {key: (values[key], hand[key]) for key in MEASURED}
    return found


# BENCH
def bench_include(cells):
    """Levels of benches/mirror.sp and the replicas that give its operating points.

    `cells` maps a cell name to (parameters of cascoded_mirror, levels), where
    levels holds input_ua, the design current into in, out, the held output
    level, and headroom, the mirror's drain voltage that the bias diode sets.
    Each cell gets a bias diode of one cascode finger at one input finger's
    current, standing on the headroom, and a replica of one output finger,
    mirror and cascode, whose devices the bench reads by name.
    """
    lines = ["* Written by tairo.flow.build from the mirror cells of tairo/flow/build.py"]
    for name, (parameters, levels) in cells.items():
        kind = parameters["kind"]
        model = MODEL[kind]
        inputs, outputs = parameters["ratio"]
        current = levels["input_ua"] * 1e-6
        unit = current / inputs
        mirror = f"w={parameters['mirror_w']:g} l={parameters['mirror_l']:g} nf=1"
        cascode = f"w={parameters['cascode_w']:g} l={parameters['cascode_l']:g} nf=1"
        # Output current times scale is the ratio over its nominal
        lines.append(f".param {name}_iin={current:g} {name}_out={levels['out']:g} "
                     f"{name}_scale={inputs / (outputs * current):.9g}")
        lines.append(f".subckt {name}_bias bias rail supply")
        if kind == "n":
            lines.append(f"Vheadroom foot rail {levels['headroom']:g}")
            lines.append(f"Iunit supply bias {unit:g}")
        else:
            lines.append(f"Vheadroom rail foot {levels['headroom']:g}")
            lines.append(f"Iunit bias supply {unit:g}")
        lines.append(f"XD bias bias foot rail {model} {cascode}")
        lines.append(".ends")
        lines.append(f".subckt {name}_replica in bias out rail")
        lines.append(f"XM mid in rail rail {model} {mirror}")
        lines.append(f"XC out bias mid rail {model} {cascode}")
        lines.append(".ends")
    return "\n".join(lines) + "\n"
