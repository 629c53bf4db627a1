from ..layout.drawing import PAD4, TRUNK_WIDTH, Drawing, LayoutError
from ..layout.row import BUS_OVERRUN, RING_CLEARANCE, RING_WIDTH, Finger, stacked, trunks
from ..primitives.guard_ring import WELL_OVERLAP
from ..primitives.pair import sequence, spread

PORTS = ["vdd", "vss", "ibias_col", "col_n", "col_out", "tail"]
# Ports that a pixel below the cell reaches, labelled at the bottom edge
BELOW = ["col_n", "col_out", "tail"]
ROW_GAP = 3000
TRUNK_PITCH = 1000
TRUNK_START = 2000
PORT_REACH = 1500
# A metal4 strap on vdd above the load row, fed from the vdd trunk, with a riser
# to each source of the load's strings
STRAP_WIDTH = 1400
# Rows start this far right of the cell's left edge, which is the load row's nwell
LEFT_MARGIN = BUS_OVERRUN + RING_CLEARANCE + RING_WIDTH + WELL_OVERLAP
# Magic writes the implant of a psub tap this far past the tap, so the lowest
# ring sits that far above the cell's bottom edge
IMPLANT_MARGIN = 125


# FINGERS
def alternate(count, kind, w, l, gate, source, drain):
    """Fingers of one device, with the source side alternating."""
    fingers = []
    for index in range(count):
        left, right = (source, drain) if index % 2 == 0 else (drain, source)
        fingers.append(Finger(kind, w, l, gate, left, right))
    return fingers


def stack_nets(count):
    """Nets of a series stack from gs down to vss, and its inner nets."""
    if count < 1:
        raise LayoutError(f"a stack of {count} fingers has none to draw")
    inner = [f"gs_{index}" for index in range(count - 1, 0, -1)]
    return ["gs"] + inner + ["vss"], inner


def mirror_fingers(sizes):
    """The column mirror and the sink stack Mg in one array, between dummies."""
    mirror = sizes["mirror"]
    letters = spread({"B": mirror["diode_fingers"], "Q": mirror["load_bias_fingers"],
                      "S": mirror["shifter_fingers"]})
    drains = {"B": "ibias_col", "Q": "load_gate", "S": "tail_gate"}
    dummy = Finger("n", mirror["finger_w"], mirror["finger_l"], "vss", "vss", "vss")
    fingers = [dummy] * mirror["dummies"]
    # Mg, the sink of gs, in one array with the mirror so that the two match
    nets, _ = stack_nets(sizes["gain_setting"]["sink_fingers"])
    for upper, lower in zip(nets, nets[1:]):
        fingers.append(Finger("n", mirror["finger_w"], mirror["finger_l"], "ibias_col", upper, lower))
    for index, letter in enumerate(letters):
        drain = drains[letter]
        left, right = ("vss", drain) if index % 2 == 0 else (drain, "vss")
        fingers.append(Finger("n", mirror["finger_w"], mirror["finger_l"], "ibias_col", left, right))
    return fingers + [dummy] * mirror["dummies"]


def tail_fingers(sizes):
    tail = sizes["tail"]
    return alternate(tail["fingers"], "n", tail["finger_w"], tail["finger_l"], "tail_gate", "vss", "tail")


def shifter_fingers(sizes):
    shifter = sizes["shifter"]
    return alternate(shifter["fingers"], "n", shifter["finger_w"], shifter["finger_l"],
                     "col_n", "tail_gate", "vdd")


def bias_fingers(sizes):
    return mirror_fingers(sizes) + tail_fingers(sizes) + shifter_fingers(sizes)


def capacitor_fingers(sizes):
    compensation = sizes["compensation"]
    return [Finger("n", compensation["finger_w"], compensation["finger_l"], "col_n", "vss", "vss")
            for _ in range(compensation["fingers"])]


def column_capacitor_fingers(sizes):
    column = sizes["column_capacitor"]
    return [Finger("n", column["finger_w"], column["finger_l"], "col_out", "vss", "vss")
            for _ in range(column["fingers"])]


def string_nets(device, count, source, drain):
    """Nets of a string of fingers in series from source to drain, and its inner nets."""
    if count < 1:
        raise LayoutError(f"a string of {count} fingers has none to draw")
    inner = [f"{device}_{index}" for index in range(1, count)]
    return [source] + inner + [drain], inner


def string(kind, w, l, gate, nets, reverse):
    """The fingers of one string, each joined to the next across the gap."""
    sides = list(zip(nets, nets[1:]))
    if reverse:
        sides = [(right, left) for left, right in reversed(sides)]
    return [Finger(kind, w, l, gate, left, right) for left, right in sides]


def load_fingers(sizes):
    """M6 and M7 in strings of fingers in series, common-centroid, then Mp as one
    string, then Ma and Mn between dummies. The strings of a side join at their
    inner nodes, as the schematic's fingers with mult do."""
    load = sizes["load"]
    series = load["series"]
    order = sequence(load["fingers"], load["dummies"], load["pattern"])
    sides = {"A": ("m7", load["m7_finger_w"], "col_out"), "B": ("m6", load["m6_finger_w"], "col_n")}
    fingers = []
    active = 0
    for letter in order:
        if letter == "D":
            fingers.append(Finger("p", load["m7_finger_w"], load["finger_l"], "vdd", "vdd", "vdd"))
            continue
        device, w, drain = sides[letter]
        nets, _ = string_nets(device, series, "vdd", drain)
        fingers += string("p", w, load["finger_l"], "load_gate", nets, reverse=active % 2 == 1)
        active += 1
    # Mp, the diode that M6 and M7 mirror
    nets, _ = string_nets("mp", series, "vdd", "load_gate")
    fingers += string("p", load["diode_w"], load["finger_l"], "load_gate", nets, reverse=False)
    # Ma and Mn, the diodes into gs, between dummies
    gain = sizes["gain_setting"]
    for gate, left, right in (("vdd", "vdd", "vdd"), ("gs", "col_out", "gs"),
                              ("gs", "gs", "col_n"), ("vdd", "vdd", "vdd")):
        fingers.append(Finger("p", gain["diode_w"], gain["diode_l"], gate, left, right))
    return fingers


def load_links(sizes):
    """Mp's inner nets, which join two neighbouring fingers and nothing else. The
    strings of M6 and M7 join theirs on buses."""
    return string_nets("mp", sizes["load"]["series"], "vdd", "load_gate")[1]


# ROWS
def column_row(sizes, bottom, x=0):
    return stacked(column_capacitor_fingers(sizes), "vss", bottom, x=x,
                   gate_order=["col_out"], diff_order=["vss"])


def capacitor_row(sizes, bottom, x=0):
    return stacked(capacitor_fingers(sizes), "vss", bottom, x=x,
                   gate_order=["col_n"], diff_order=["vss"])


def bias_row(sizes, bottom, x=0):
    _, stack_inner = stack_nets(sizes["gain_setting"]["sink_fingers"])
    return stacked(bias_fingers(sizes), "vss", bottom, x=x,
                   gate_order=["col_n", "tail_gate", "ibias_col", "vss"],
                   diff_order=["vss", "tail", "tail_gate", "load_gate", "ibias_col", "gs", "vdd"],
                   links=stack_inner)


def load_row(sizes, bottom, x=0):
    return stacked(load_fingers(sizes), "vdd", bottom, x=x,
                   gate_order=["load_gate", "gs", "vdd"],
                   diff_order=["vdd", "col_out", "col_n", "gs", "load_gate"],
                   links=load_links(sizes))


# CELL
def rows(sizes):
    """The cell's rows from the bottom up."""
    # Ccol has a row of its own. Shared with Mc, the row would grow by all of
    # Mc's width, which costs more area than Mc's own ring and gap.
    column = column_row(sizes, IMPLANT_MARGIN, LEFT_MARGIN)
    capacitor = capacitor_row(sizes, column.ring_outer[3] + ROW_GAP, LEFT_MARGIN)
    bias = bias_row(sizes, capacitor.ring_outer[3] + ROW_GAP, LEFT_MARGIN)
    load = load_row(sizes, bias.ring_outer[3] + ROW_GAP, LEFT_MARGIN)
    return [column, capacitor, bias, load]


def supply_taps(row):
    """x of every diffusion strip on vdd of a finger that conducts, which leaves
    out the dummies with their gates on vdd."""
    taps = []
    for finger, shape, x in zip(row.fingers, row.shapes, row.centres):
        if finger.gate == "vdd":
            continue
        for side, net in ((-1, finger.left), (1, finger.right)):
            if net == "vdd":
                taps.append(x + side * shape.strip_centre)
    return taps


def vdd_strap(drawing, row, trunk_x, top):
    """The load's sources along the met2 bus of vdd drop by up to 0.2 mV at the far
    string and leave the two sides 60 uV apart, which is 14 uV of input offset.
    A metal4 strap with a riser to each source takes the drop off the bus."""
    bus = row.diff_buses["vdd"]
    taps = supply_taps(row)
    if not taps:
        raise LayoutError("the load row has no source on vdd")
    y = top - STRAP_WIDTH // 2
    half = TRUNK_WIDTH // 2
    for x in taps:
        drawing.via2(x, bus)
        drawing.rect("metal3", x - half, bus, x + half, y)
        drawing.via3(x, y)
    drawing.via3(trunk_x, y)
    drawing.rect("metal4", min(taps + [trunk_x]) - PAD4 // 2, y - STRAP_WIDTH // 2,
                 max(taps + [trunk_x]) + PAD4 // 2, y + STRAP_WIDTH // 2)


def colload(sizes, name="colload"):
    placed = rows(sizes)
    drawing = Drawing(name)
    for row in placed:
        row.draw(drawing)
    # TRUNKS
    nets = PORTS + ["tail_gate", "load_gate", "gs"]
    top = placed[-1].ring_outer[3] + PORT_REACH
    trunks(drawing, nets, PORTS, LEFT_MARGIN + TRUNK_START, placed, top, TRUNK_PITCH,
           below=BELOW, bottom=0)
    vdd_strap(drawing, placed[-1], LEFT_MARGIN + TRUNK_START + nets.index("vdd") * TRUNK_PITCH, top)
    return drawing
