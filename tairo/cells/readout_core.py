from ..layout.drawing import Drawing
from ..primitives.pair import fingers_for, sequence, spread
from ..layout.row import Finger, stacked, trunks

PORTS = ["vdd", "vss", "pix", "ref", "row", "ibias_col", "col_n", "col_out", "vkeep", "tail"]
ROW_GAP = 3000
TRUNK_PITCH = 1000
TRUNK_START = 2000
PORT_REACH = 1500


def alternate(count, kind, w, l, gate, source, drain):
    """Fingers of one device, with the source side alternating."""
    fingers = []
    for index in range(count):
        left, right = (source, drain) if index % 2 == 0 else (drain, source)
        fingers.append(Finger(kind, w, l, gate, left, right))
    return fingers


def stack_nets(count):
    """Nets of a series stack from gs down to vss, and its inner nets."""
    inner = [f"gs_{index}" for index in range(count - 1, 0, -1)]
    return ["gs"] + inner + ["vss"], inner


def bias_fingers(sizes):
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
    fingers += [dummy] * mirror["dummies"]
    tail, switch, shifter = sizes["tail"], sizes["row_switch"], sizes["shifter"]
    fingers += alternate(tail["fingers"], "n", tail["finger_w"], tail["finger_l"],
                         "tail_gate", "vss", "tail")
    fingers.append(Finger("n", switch["w"], switch["l"], "row", "tail", "cs"))
    keeper = sizes["keeper"]
    fingers.append(Finger("n", keeper["w"], keeper["l"], "vkeep", "cs", "tail"))
    fingers += alternate(shifter["fingers"], "n", shifter["finger_w"], shifter["finger_l"],
                         "col_n", "tail_gate", "vdd")
    return fingers


def capacitor_fingers(sizes):
    compensation = sizes["compensation"]
    return [Finger("n", compensation["finger_w"], compensation["finger_l"], "col_n", "vss", "vss")
            for _ in range(compensation["fingers"])]


def column_capacitor_fingers(sizes):
    column = sizes["column_capacitor"]
    return [Finger("n", column["finger_w"], column["finger_l"], "col_out", "vss", "vss")
            for _ in range(column["fingers"])]


def pair_fingers(sizes):
    pair, cascode = sizes["pair"], sizes["cascode"]
    order = sequence(pair["fingers"], pair["dummies"], pair["pattern"])
    nets = {"gate_a": "pix", "gate_b": "ref", "drain_a": "d3", "drain_b": "d4",
            "source": "cs"}
    fingers = fingers_for(order, "n", pair["finger_w"], pair["finger_l"], nets, "source")
    # M4c and M3c side by side at one end. Two fingers there keep the tap
    # stripes between the same pairs of fingers as in the pair primitive.
    m4c = Finger("n", cascode["w"], cascode["l"], "row", "col_n", "d4")
    m3c = Finger("n", cascode["w"], cascode["l"], "row", "d3", "col_out")
    return [m4c, m3c] + fingers


def string_nets(device, count, source, drain):
    """Nets of a string of fingers in series from source to drain, and its inner nets."""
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


def readout_core(sizes, name="readout_core"):
    # Ccol has a row of its own. Shared with Mc, the row would grow by all of
    # Mc's width, which costs more area than Mc's own ring and gap.
    column = stacked(column_capacitor_fingers(sizes), "vss", 0,
                     gate_order=["col_out"], diff_order=["vss"])
    capacitor = stacked(capacitor_fingers(sizes), "vss", column.ring_outer[3] + ROW_GAP,
                        gate_order=["col_n"], diff_order=["vss"])
    _, stack_inner = stack_nets(sizes["gain_setting"]["sink_fingers"])
    bias = stacked(bias_fingers(sizes), "vss", capacitor.ring_outer[3] + ROW_GAP,
                   gate_order=["row", "vkeep", "col_n", "tail_gate", "ibias_col", "vss"],
                   diff_order=["vss", "tail", "cs", "tail_gate", "load_gate", "ibias_col", "gs", "vdd"],
                   links=stack_inner)
    pair = stacked(pair_fingers(sizes), "vss", bias.ring_outer[3] + ROW_GAP,
                   gate_order=["pix", "ref", "cs", "row"],
                   diff_order=["cs", "d3", "d4", "col_out", "col_n"])
    load = stacked(load_fingers(sizes), "vdd", pair.ring_outer[3] + ROW_GAP,
                   gate_order=["load_gate", "gs", "vdd"],
                   diff_order=["vdd", "col_out", "col_n", "gs", "load_gate"],
                   links=load_links(sizes))
    rows = [column, capacitor, bias, pair, load]
    drawing = Drawing(name)
    for row in rows:
        row.draw(drawing)
    # TRUNKS
    nets = PORTS + ["cs", "tail_gate", "load_gate", "gs"]
    trunks(drawing, nets, PORTS, TRUNK_START, rows, load.ring_outer[3] + PORT_REACH, TRUNK_PITCH)
    return drawing
