from ..layout.drawing import Drawing, LayoutError, TRUNK_WIDTH, snap
from ..layout.row import BUS_PITCH, BUS_WIDTH, RING_WIDTH, Finger, Row, stacked, trunk
from ..primitives.mim import PLATE_SURROUND, PORT_LEDGE, mim_array, units as mim_units
from ..primitives.pair import fingers_for, sequence
from ..primitives.switch import switch_fingers

PORTS = ["pix", "ref", "vant", "vant_ref", "rst", "rst_ref", "row", "vkeep", "tail",
         "col_out", "col_n", "vss"]
# The nets of each side, pix first
SIDES = {"pix": {"node": "pix", "source": "vant", "gate": "rst"},
         "ref": {"node": "ref", "source": "vant_ref", "gate": "rst_ref"}}
ROW_GAP = 3000
TRUNK_PITCH = 1000
PORT_REACH = 1500
# From a capacitor array's plate to the pair row's ring
ARRAY_GAP = 3000
# Magic's capm.11 keeps metal3 that is not a bottom plate 1.34 um from any
# mimcap, so the links to the pair run this far above the arrays' top.
ARRAY_DROP = 2000
# Metal3 below each array's plate, for the ties of its shield and of the rings,
# and how far it runs over the array's own ledge
LEDGE = 3000
LEDGE_OVERLAP = 100
TIE_PITCH = 5000
SHIELD_MARGIN = 1000
STRAP_WIDTH = 1000
# Vias from metal3 to metal5, in nm as Magic draws them
VIA3 = 320
VIA3_PAD3 = 380
VIA3_PAD4 = 400
VIA4 = 1180


def array_shape(cint):
    """Cint in two columns as the signed-off mim_cint, or in one for an odd count."""
    count = cint["units"]
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise LayoutError(f"[cint] units = {count!r} is not a whole number of one or more")
    columns = 2 if count % 2 == 0 else 1
    return dict(unit_w=cint["unit_w"], unit_l=cint["unit_l"], rows=count // columns, columns=columns)


def pair_order(sizes):
    pair = sizes["pair"]
    return sequence(pair["fingers"], pair["dummies"], pair["pattern"])


def pair_fingers(sizes):
    pair = sizes["pair"]
    nets = {"gate_a": "pix", "gate_b": "ref", "drain_a": "d3", "drain_b": "d4", "source": "cs"}
    return fingers_for(pair_order(sizes), "n", pair["finger_w"], pair["finger_l"], nets, "source")


def between_sides(row, order):
    """The middle of the gap between an A and a B finger nearest the row's middle."""
    middle = (row.centres[0] + row.centres[-1]) / 2
    gaps = [(row.centres[index] + row.centres[index + 1]) / 2 for index in range(len(order) - 1)
            if {order[index], order[index + 1]} == {"A", "B"}]
    if not gaps:
        raise LayoutError(f"the pair's order {order} has no A finger beside a B finger")
    return snap(min(gaps, key=lambda x: (abs(x - middle), x)))


def switch_row_fingers(sizes):
    """M3c and M4c as the row switch primitive draws its pair, then M5 and Mk."""
    cascode, switch, keeper = sizes["cascode"], sizes["row_switch"], sizes["keeper"]
    fingers = switch_fingers("n", cascode["w"], cascode["l"], 2,
                             nets={"gate": "row", "source_a": "d3", "drain_a": "col_out",
                                   "source_b": "d4", "drain_b": "col_n"})
    fingers.append(Finger("n", switch["w"], switch["l"], "row", "tail", "cs"))
    fingers.append(Finger("n", keeper["w"], keeper["l"], "vkeep", "cs", "tail"))
    return fingers


def detector_fingers(sizes, side):
    """M1 (pix) or M1r (ref). The ref side is the pix side mirrored, finger by finger."""
    detector = sizes["detector"]
    nets = SIDES[side]
    fingers = []
    for index in range(detector["fingers"]):
        left, right = ("source", "node") if index % 2 == 0 else ("node", "source")
        fingers.append((nets["gate"], nets[left], nets[right]))
    if side == "ref":
        fingers = [(gate, right, left) for gate, left, right in reversed(fingers)]
    return [Finger("n", detector["finger_w"], detector["finger_l"], gate, left, right)
            for gate, left, right in fingers]


def via3(drawing, x, y):
    drawing.square("metal3", x, y, VIA3_PAD3)
    drawing.square("metal4", x, y, VIA3_PAD4)
    drawing.square("via3", x, y, VIA3)


class Mirror:
    """Coordinates of one side. The ref side is the pix side mirrored about the
    pair row's middle, so both carry the same wiring."""

    def __init__(self, side, axis_twice):
        self.side = side
        self.axis_twice = axis_twice

    def x(self, value):
        return value if self.side == "pix" else self.axis_twice - value

    def rect(self, drawing, layer, x1, y1, x2, y2):
        drawing.rect(layer, self.x(x1), y1, self.x(x2), y2)


def pixel(sizes, name="pixel"):
    # ROWS
    switches = switch_row_fingers(sizes)
    switch_options = dict(gate_order=["row", "vkeep"],
                          diff_order=["d3", "d4", "col_n", "col_out", "cs", "tail"])
    pair_options = dict(gate_order=["cs", "pix", "ref"], diff_order=["cs", "d3", "d4"])
    switch_probe = Row(switches, "vss", **switch_options)
    pair_probe = Row(pair_fingers(sizes), "vss", **pair_options)
    # Twice the pair row's middle, which is on the grid where the middle may not be
    axis_twice = pair_probe.ring_outer[0] + pair_probe.ring_outer[2]
    middle = snap(axis_twice / 2)
    switch_x = snap((axis_twice - switch_probe.ring_outer[0] - switch_probe.ring_outer[2]) / 2)
    switch = stacked(switches, "vss", 0, x=switch_x, **switch_options)
    pair = stacked(pair_fingers(sizes), "vss", switch.ring_outer[3] + ROW_GAP, **pair_options)
    pix_y = pair.gate_buses["pix"]
    # A second cs line above ref, so that pix and ref each lie between cs and the other
    cs_line = pair.gate_buses["ref"] + BUS_PITCH
    if cs_line + BUS_WIDTH // 2 > pair.ring_inner[3]:
        raise LayoutError("the pair row's second cs line does not fit inside its ring")

    # ARRAYS
    shape = array_shape(sizes["cint"])
    cint = mim_array(name=f"{name}_cint", **shape)
    boxes = mim_units(**shape)
    units_right = max(unit.x2 for unit in boxes)
    units_top = max(unit.y2 for unit in boxes)
    array_y = pix_y - ARRAY_DROP - units_top
    array_x = pair.ring_outer[0] - ARRAY_GAP - PLATE_SURROUND - units_right
    trunk_x = array_x + snap(units_right / 2)
    plate_x1 = array_x - PLATE_SURROUND
    plate_x2 = array_x + units_right + PLATE_SURROUND
    plate_bottom = array_y - PLATE_SURROUND - PORT_LEDGE
    ledge = (plate_bottom - LEDGE, plate_bottom + LEDGE_OVERLAP)
    ledge_y = snap((ledge[0] + ledge[1]) / 2)

    # DETECTOR ROWS
    detector_rows = {}
    for side, nets in SIDES.items():
        fingers = detector_fingers(sizes, side)
        options = dict(gate_order=[nets["gate"]], diff_order=[nets["node"], nets["source"]])
        span = Row(fingers, "vss", **options).right
        left = snap(trunk_x - span / 2)
        if side == "ref":
            left = axis_twice - left - span
        detector_rows[side] = stacked(fingers, "vss", pair.ring_outer[3], x=left, **options)
    rows = [switch, pair] + list(detector_rows.values())
    drawing = Drawing(name)
    for row in rows:
        row.draw(drawing)
    top = max(row.ring_outer[3] for row in detector_rows.values()) + PORT_REACH
    bottom = switch.ring_outer[1] - PORT_REACH
    labels = {}
    half = TRUNK_WIDTH // 2

    # PAIR TO SWITCHES
    drawing.rect("metal2", pair.bus_left, cs_line - BUS_WIDTH // 2, pair.bus_right, cs_line + BUS_WIDTH // 2)
    # cs crosses the pair between an A and a B finger. Between two of one side
    # it gave that side 13 fF more to cs than the other.
    x = between_sides(pair, pair_order(sizes))
    trunk(drawing, "cs", x, [pair], reach=[cs_line])
    drawing.via2(x, cs_line)
    cs_below = pair.diff_buses["cs"]
    for y in (cs_below, switch.diff_buses["cs"]):
        drawing.via2(middle, y)
    drawing.rect("metal3", middle - TRUNK_WIDTH // 2, switch.diff_buses["cs"] - TRUNK_WIDTH // 2,
                 middle + TRUNK_WIDTH // 2, cs_below + TRUNK_WIDTH // 2)
    trunk(drawing, "d3", middle - TRUNK_PITCH, [pair, switch])
    trunk(drawing, "d4", middle + TRUNK_PITCH, [pair, switch])
    for net, step in (("tail", -4), ("col_out", -3), ("row", -2), ("vkeep", 2), ("col_n", 3), ("vss", 4)):
        x = middle + step * TRUNK_PITCH
        trunk(drawing, net, x, [switch], reach=[bottom])
        labels[net] = (x, bottom)
    for x in (switch.ring_outer[0], switch.ring_outer[2] - RING_WIDTH):
        drawing.rect("metal1", x, switch.ring_outer[3] - RING_WIDTH, x + RING_WIDTH,
                     pair.ring_outer[1] + RING_WIDTH)

    # EACH SIDE
    # Drawn in the pix side's coordinates and mirrored for ref. The arrays are not
    # mirrored but moved, so the top plate's tab and its jog keep their length.
    tab = cint.drawing.boxes["top"]
    near = detector_rows["pix"]
    for side, nets in SIDES.items():
        mirror = Mirror(side, axis_twice)
        x = mirror.x(trunk_x)
        offset = mirror.x(array_x) - (units_right if side == "ref" else 0)
        drawing.place(cint.drawing, offset, array_y, "Cint" if side == "pix" else "Cint_r")
        # The node from the detector down to the top plate and across to the pair
        trunk(drawing, nets["node"], x, [detector_rows[side]], reach=[pix_y, top])
        labels[nets["node"]] = (x, top)
        via3(drawing, x, pix_y)
        tab_x1, tab_x2 = offset + tab[1], offset + tab[3]
        drawing.rect("metal4", tab_x1, array_y + tab[2], tab_x2, pix_y + 500)
        drawing.rect("metal4", min(tab_x1, x - half), pix_y - 500, max(tab_x2, x + half), pix_y + 500)
        bus_y = pair.gate_buses[nets["node"]]
        end = pair.bus_left + 500
        mirror.rect(drawing, "metal3", trunk_x - half, bus_y - half, end + half, bus_y + half)
        drawing.via2(mirror.x(end), bus_y)
        # Source and gate of the detector up to their labels
        for net, step in ((nets["source"], -1), (nets["gate"], 1)):
            x_net = mirror.x(trunk_x + step * TRUNK_PITCH)
            trunk(drawing, net, x_net, [detector_rows[side]], reach=[top])
            labels[net] = (x_net, top)
        # The detector's ring to the pair's
        mirror.rect(drawing, "metal1", near.ring_outer[2] - RING_WIDTH, pair.ring_outer[3] - RING_WIDTH,
                    pair.ring_outer[0] + RING_WIDTH, pair.ring_outer[3] + RING_WIDTH)
        # The plate down to the pair's ring, and up to the shield
        mirror.rect(drawing, "metal3", plate_x1, ledge[0], plate_x2, ledge[1])
        mirror.rect(drawing, "metal1", plate_x1, ledge_y - STRAP_WIDTH // 2,
                    pair.ring_outer[0] + RING_WIDTH, ledge_y + STRAP_WIDTH // 2)
        if ledge_y - STRAP_WIDTH // 2 < pair.ring_outer[1]:
            # An array taller than the pair row reaches its ring from below
            mirror.rect(drawing, "metal1", pair.ring_outer[0], ledge_y - STRAP_WIDTH // 2,
                        pair.ring_outer[0] + RING_WIDTH, pair.ring_outer[1] + RING_WIDTH)
        # The ties move with the array, as its top plate's tab does
        for index, tie in enumerate(range(plate_x1 + 1000, plate_x2 - 3000, TIE_PITCH)):
            tie += offset - array_x
            if index % 2:
                via3(drawing, tie, ledge_y)
                drawing.rect("metal4", tie - 300, ledge_y - 800, tie + 2200, ledge_y + 800)
                drawing.square("via4", tie + 1400, ledge_y, VIA4)
            else:
                drawing.via2(tie, ledge_y)
                drawing.via1(tie, ledge_y)
        # SHIELD
        shield_top = near.ring_outer[1] if side == "pix" else near.ring_outer[3] + SHIELD_MARGIN
        mirror.rect(drawing, "metal5", min(plate_x1, near.ring_outer[0]) - SHIELD_MARGIN,
                    ledge[0] - SHIELD_MARGIN, max(plate_x2, near.ring_outer[2]) + SHIELD_MARGIN,
                    shield_top)

    # LABELS
    for net in PORTS:
        x, y = labels[net]
        drawing.port(net, "metal3", x - half, y - half, x + half, y + half)
    return drawing
