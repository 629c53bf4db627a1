import argparse
import math
import re
import sys
from pathlib import Path

from ..sizing import kit_model
from ..flow import ngspice, sizes as sizes_module
from ..flow.corners import CornerError, corners as corner_table
from ..layout.drawing import (Drawing, LayoutError, MIN_LENGTH, MIN_WIDTH, MODEL, Primitive,
                     TRUNK_WIDTH, nm)
from ..layout.row import FINGER_GAP, Finger, Row, trunk

# The kit's model bins of nfet_01v8 and pfet_01v8 end at W = 100 um a finger
MAX_WIDTH = 100.0
PORTS = {1: ["drain", "source", "gate", "body"],
         2: ["drain_a", "source_a", "drain_b", "source_b", "gate", "body"]}
# Depth order of the diffusion buses below the row. Device A takes the first and
# last, B the two between, so that both reach their ports through equal lengths
# of strip and trunk.
DIFF_ORDER = {1: ["source", "drain"], 2: ["source_a", "source_b", "drain_b", "drain_a"]}
PORT_REACH = 1500
BODY_SPACE = 1000

ROOT = Path(__file__).resolve().parent.parent.parent
DECK = ROOT / "benches" / "switch.sp"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
# The bench's source levels are the core's at these temperatures, linear between
COLD, HOT = -40.0, 85.0
LEVELS = ("tail_cold", "tail_hot", "drains_cold", "drains_hot")
# Bounds of the drain current searched for a gate level, in A
LEAST_CURRENT, GREATEST_CURRENT = 1e-12, 1e-2
# The pfet pair is signed off at a size that the kit model extracts
PFET = ("p", 4.0, 2.0, 2)


class HandError(ValueError):
    pass


def signed_off(sizes):
    """(kind, W, L, devices) of each cell that signoff/primitives.toml holds."""
    cascode, switch = sizes["cascode"], sizes["row_switch"]
    return {
        "row_switch_cascode": ("n", cascode["w"], cascode["l"], 2),
        "row_switch_m5": ("n", switch["w"], switch["l"], 1),
        "row_switch_pfet": PFET,
    }


def device_nets(devices):
    """(source, drain) of each device."""
    if devices == 1:
        return [("source", "drain")]
    return [("source_a", "drain_a"), ("source_b", "drain_b")]


def check(kind, w, l, devices):
    if kind not in MODEL:
        raise LayoutError(f"kind {kind!r} is neither 'n' nor 'p'")
    if not isinstance(devices, int) or isinstance(devices, bool) or devices not in PORTS:
        raise LayoutError(f"devices = {devices!r}: the row switch takes 1 or 2 devices on one gate")
    for name, value in (("W", w), ("L", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LayoutError(f"{name} = {value!r} is not a number")
    if l < MIN_LENGTH[kind] - 1e-9:
        raise LayoutError(f"L = {l} um is below the kit's minimum of {MIN_LENGTH[kind]} um")
    if w < MIN_WIDTH[kind] - 1e-9:
        raise LayoutError(f"W = {w} um is below the kit's minimum of {MIN_WIDTH[kind]} um")
    if w > MAX_WIDTH + 1e-9:
        raise LayoutError(f"W = {w} um is above the {MAX_WIDTH:g} um of the kit's widest model bin; "
                          "draw a wider switch as several devices")
    nm(w)
    nm(l)


def switch_fingers(kind, w, l, devices, nets=None):
    """One finger a device, all on one gate and all with the source on the left,
    so that the two devices of a pair are alike."""
    check(kind, w, l, devices)
    names = {port: port for port in PORTS[devices]}
    names.update(nets or {})
    return [Finger(kind, w, l, names["gate"], names[source], names[drain])
            for source, drain in device_nets(devices)]


def row_switch(kind, w, l, devices, name="row_switch"):
    """One or two devices of finger W/L on one gate: Magic Tcl for the layout and
    the SPICE subcircuit of the same drawing."""
    fingers = switch_fingers(kind, w, l, devices)
    ports = PORTS[devices]
    row = Row(fingers, ring_net="body", gate_order=["gate"], diff_order=DIFF_ORDER[devices])
    drawing = Drawing(name)
    row.draw(drawing)
    # TRUNKS AND PORTS
    # Each device's trunks sit at the same offsets from its own finger, a quarter
    # of the finger pitch to either side, which keeps them 0.71 um apart or more.
    pitch = (row.centres[1] - row.centres[0]) if devices == 2 else \
        2 * row.shapes[0].diff_half_width + FINGER_GAP
    quarter = (pitch // 4) // 5 * 5
    above = row.ring_outer[3] + PORT_REACH
    below = row.ring_outer[1] - PORT_REACH
    places = {}
    for (source, drain), centre in zip(device_nets(devices), row.centres):
        places[source] = (centre - quarter, below)
        places[drain] = (centre + quarter, below)
    middle = (row.centres[0] + row.centres[-1]) // 2
    places["gate"] = (middle // 5 * 5, above)
    places["body"] = (row.centres[0] - quarter - BODY_SPACE, below)
    half = TRUNK_WIDTH // 2
    for port in ports:
        x, y = places[port]
        trunk(drawing, port, x, [row], reach=[y])
        drawing.port(port, "metal3", x - half, y - half, x + half, y + half)
    return Primitive(name, list(ports), drawing, spice_of(name, fingers, kind, ports), "")


def spice_of(name, fingers, kind, ports):
    lines = [f".subckt {name} {' '.join(ports)}"]
    for index, finger in enumerate(fingers, start=1):
        lines.append(f"X{index} {finger.right} {finger.gate} {finger.left} body {MODEL[kind]} "
                     f"w={finger.w:g} l={finger.l:g} nf=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# HAND CALCULATION
def source_levels(text):
    """The bench's source levels in V, read from its .param lines."""
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if name in LEVELS:
                try:
                    found[name] = float(value)
                except ValueError:
                    raise HandError(f"the bench's level {name} = {value!r} is not a number") from None
    missing = [name for name in LEVELS if name not in found]
    if missing:
        raise HandError(f"the bench sets no level {', '.join(missing)}")
    if any(not 0 < value < 1.8 for value in found.values()):
        raise HandError(f"a bench level is outside 0 to 1.8 V: {found}")
    return found


def level(levels, net, temp_c):
    cold, hot = levels[f"{net}_cold"], levels[f"{net}_hot"]
    return cold + (temp_c - COLD) * (hot - cold) / (HOT - COLD)


def bias(sizes, levels, temp_c):
    """(polarity, W, L, |Vgs|, |Vsb|) of each signed-off cell at its bench bias."""
    vcas, vdd = sizes["bias"]["vcas"], sizes["bias"]["vdd"]
    drains, tail = level(levels, "drains", temp_c), level(levels, "tail", temp_c)
    cells = signed_off(sizes)
    places = {"row_switch_cascode": (vcas - drains, drains), "row_switch_m5": (vcas - tail, tail),
              "row_switch_pfet": (vdd, 0.0)}
    return {name: ("nfet" if kind == "n" else "pfet", w, l) + places[name]
            for name, (kind, w, l, _) in cells.items()}


def saturated_current(geometry, vgs, vsb):
    """Drain current of the saturated device at |Vgs|, from the kit model's Vgs."""
    for name, value in (("Vgs", vgs), ("Vsb", vsb)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HandError(f"{name} = {value!r} is not a number")
    low, high = math.log(LEAST_CURRENT), math.log(GREATEST_CURRENT)
    if not geometry.vgs(LEAST_CURRENT, vsb) <= vgs <= geometry.vgs(GREATEST_CURRENT, vsb):
        raise HandError(f"Vgs = {vgs:.3f} V at Vsb = {vsb:.3f} V gives the {geometry.kind} "
                        f"{geometry.w:g}/{geometry.l:g} no current between {LEAST_CURRENT:g} "
                        f"and {GREATEST_CURRENT:g} A")
    for _ in range(100):
        middle = (low + high) / 2
        if geometry.vgs(math.exp(middle), vsb) > vgs:
            high = middle
        else:
            low = middle
    return math.exp((low + high) / 2)


def by_hand(geometry, vgs, vsb):
    """On-resistance at Vds = 0, one over the source transconductance gms of the same
    device saturated at the same gate and source levels.

    The drain current is F(Vs) - F(Vd), so the resistance at Vds = 0 and gms are
    one derivative. gms is mu Cox W/L (Vgs - Vt) in strong inversion and near I / UT in
    weak inversion. The kit model's gm/Id and gms/gm are measured at |Vds| = 0.6 V.
    """
    current = saturated_current(geometry, vgs, vsb)
    return 1.0 / (geometry.gms_gm(current) * geometry.gm_id(current) * current)


def mismatch_by_hand(geometry, vgs, vsb, avt, abeta):
    """Sigma of the on-resistance difference of two devices over their mean, in %.

    avt and abeta are the kit's sigmas of a pair's Vgs difference and beta ratio
    times sqrt(W L). The threshold part is gm/Id times the Vgs difference, its
    weak-inversion form.
    """
    for name, value in (("avt", avt), ("abeta", abeta)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise HandError(f"{name} = {value!r} is not a number of zero or more")
    current = saturated_current(geometry, vgs, vsb)
    spread = math.hypot(geometry.gm_id(current) * avt, abeta)
    return 100 * spread / math.sqrt(geometry.w * geometry.l)


# FIGURES OF A SIGNOFF RUN
FIGURES = {"row_switch_cascode": "ron_cascode_a_ohm", "row_switch_m5": "ron_m5_ohm",
           "row_switch_pfet": "ron_pfet_a_ohm"}


def run_figures(folder, names):
    """Each corner's figures of the switch bench, from its run.log under folder."""
    found = {}
    for name in names:
        path = Path(folder) / name / "run.log"
        try:
            printed = ngspice.printed(path.read_text(), path, HandError)
        except OSError as error:
            raise HandError(f"{path}: cannot read ({error.strerror})") from None
        missing = [figure for figure in FIGURES.values() if figure not in printed]
        if missing:
            raise HandError(f"{path}: no {', '.join(missing)}")
        found[name] = printed
    return found


def hand_table(models, sizes, levels, runs=None):
    """Rows (corner, cell, |Vgs|, |Vsb|, current, IC, hand ohm, bench ohm or None)."""
    rows = []
    for model in models:
        for cell, (polarity, w, l, vgs, vsb) in bias(sizes, levels, model.temp_c).items():
            geometry = getattr(model, polarity).geometry(w, l)
            current = saturated_current(geometry, vgs, vsb)
            figure = runs[model.name][FIGURES[cell]] if runs else None
            rows.append((model.name, cell, vgs, vsb, current, geometry.ic(current),
                         by_hand(geometry, vgs, vsb), figure))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tairo.primitives.switch",
        description="Hand figures of the row switch's on-resistance at each corner")
    parser.add_argument("--models", required=True,
                        help="folder of the kit model's runs, one per corner (python3 -m tairo.sizing.kit_model --runs)")
    parser.add_argument("--runs", help="the switch bench's runs of a signoff run, for the figures beside")
    parser.add_argument("--sizes", default=str(sizes_module.DEFAULT))
    parser.add_argument("corners", nargs="*", help="corners of signoff/primitives.limits.toml, all by default")
    args = parser.parse_args(argv)
    try:
        names = args.corners or list(corner_table(LIMITS))
        sizes = sizes_module.load(args.sizes)
        levels = source_levels(DECK.read_text())
        models = [kit_model.load(Path(args.models) / name / "model.json") for name in names]
        runs = run_figures(args.runs, names) if args.runs else None
        rows = hand_table(models, sizes, levels, runs)
    except (HandError, kit_model.ModelError, sizes_module.SizesError, CornerError, OSError) as error:
        print(f"switch: {error}", file=sys.stderr)
        return 1
    print("corner cell vgs_V vsb_V id_sat_uA ic hand_ohm bench_ohm hand_over_bench")
    for corner, cell, vgs, vsb, current, ic, hand, figure in rows:
        beside = f"{figure:.0f} {hand / figure:.2f}" if figure else "- -"
        print(f"{corner} {cell} {vgs:.4f} {vsb:.4f} {current * 1e6:.3f} {ic:.3f} {hand:.0f} {beside}")
    print("corner cascode_mismatch_sigma_pct")
    for model in models:
        _, w, l, vgs, vsb = bias(sizes, levels, model.temp_c)["row_switch_cascode"]
        sigma = mismatch_by_hand(model.nfet.geometry(w, l), vgs, vsb, model.nfet.avt, model.nfet.abeta)
        print(f"{model.name} {sigma:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
