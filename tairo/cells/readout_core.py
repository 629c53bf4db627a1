from ..layout import Drawing, TRUNK_WIDTH
from ..pair import fingers_for, sequence
from ..row import Finger, Row, trunk

PORTS = ["vdd", "vss", "pix", "ref", "row", "ibias_col", "col_n", "col_out"]
ROW_GAP = 3000
TRUNK_PITCH = 1000
TRUNK_START = 2000
PORT_REACH = 1500


def spread(counts):
    """Interleave device letters so that each is spread evenly along the row."""
    total = sum(counts.values())
    slots = []
    for letter, count in counts.items():
        for index in range(count):
            slots.append(((index + 0.5) / count, letter))
    slots.sort()
    assert len(slots) == total
    return "".join(letter for _, letter in slots)


def alternate(count, kind, w, l, gate, source, drain):
    """Fingers of one device, with the source side alternating."""
    fingers = []
    for index in range(count):
        left, right = (source, drain) if index % 2 == 0 else (drain, source)
        fingers.append(Finger(kind, w, l, gate, left, right))
    return fingers


def bias_fingers(sizes):
    mirror = sizes["mirror"]
    letters = spread({"B": mirror["diode_fingers"], "Q": mirror["load_bias_fingers"],
                      "S": mirror["shifter_fingers"]})
    drains = {"B": "ibias_col", "Q": "load_gate", "S": "tail_gate"}
    dummy = Finger("n", mirror["finger_w"], mirror["finger_l"], "vss", "vss", "vss")
    fingers = [dummy] * mirror["dummies"]
    for index, letter in enumerate(letters):
        drain = drains[letter]
        left, right = ("vss", drain) if index % 2 == 0 else (drain, "vss")
        fingers.append(Finger("n", mirror["finger_w"], mirror["finger_l"], "ibias_col", left, right))
    fingers += [dummy] * mirror["dummies"]
    tail, switch, shifter = sizes["tail"], sizes["row_switch"], sizes["shifter"]
    fingers += alternate(tail["fingers"], "n", tail["finger_w"], tail["finger_l"],
                         "tail_gate", "vss", "tail")
    fingers.append(Finger("n", switch["w"], switch["l"], "row", "tail", "cs"))
    fingers += alternate(shifter["fingers"], "n", shifter["finger_w"], shifter["finger_l"],
                         "col_n", "tail_gate", "vdd")
    return fingers


def capacitor_fingers(sizes):
    compensation = sizes["compensation"]
    return [Finger("n", compensation["finger_w"], compensation["finger_l"], "col_n", "vss", "vss")
            for _ in range(compensation["fingers"])]


def pair_fingers(sizes):
    pair = sizes["pair"]
    order = sequence(pair["fingers"], pair["dummies"], pair["pattern"])
    nets = {"gate_a": "pix", "gate_b": "ref", "drain_a": "col_out", "drain_b": "col_n",
            "source": "cs"}
    return fingers_for(order, "n", pair["finger_w"], pair["finger_l"], nets, "source")


def load_fingers(sizes):
    load = sizes["load"]
    order = sequence(load["fingers"], load["dummies"], load["pattern"])
    nets = {"gate_a": "load_gate", "gate_b": "load_gate", "drain_a": "col_out",
            "drain_b": "col_n", "source": "vdd"}
    fingers = fingers_for(order, "p", load["m7_finger_w"], load["finger_l"], nets, "source")
    # M6 is the B side, on col_n
    for letter, finger in zip(order, fingers):
        if letter == "B":
            finger.w = load["m6_finger_w"]
    # Mp, the diode that M6 and M7 mirror
    fingers.append(Finger("p", load["diode_w"], load["finger_l"], "load_gate", "vdd", "load_gate"))
    return fingers


def stacked(fingers, ring_net, bottom, **orders):
    """A row whose ring's lower edge sits at `bottom`."""
    probe = Row(fingers, ring_net, **orders)
    offset = bottom - probe.ring_outer[1]
    return Row(fingers, ring_net, y=offset, **orders)


def readout_core(sizes, name="readout_core"):
    capacitor = stacked(capacitor_fingers(sizes), "vss", 0,
                        gate_order=["col_n"], diff_order=["vss"])
    bias = stacked(bias_fingers(sizes), "vss", capacitor.ring_outer[3] + ROW_GAP,
                   gate_order=["row", "col_n", "tail_gate", "ibias_col", "vss"],
                   diff_order=["vss", "tail", "cs", "tail_gate", "load_gate", "ibias_col", "vdd"])
    pair = stacked(pair_fingers(sizes), "vss", bias.ring_outer[3] + ROW_GAP,
                   gate_order=["pix", "ref", "cs"], diff_order=["cs", "col_out", "col_n"])
    load = stacked(load_fingers(sizes), "vdd", pair.ring_outer[3] + ROW_GAP,
                   gate_order=["load_gate", "vdd"], diff_order=["vdd", "col_out", "col_n", "load_gate"])
    rows = [capacitor, bias, pair, load]
    drawing = Drawing(name)
    for row in rows:
        row.draw(drawing)
    # TRUNKS
    nets = PORTS + ["cs", "tail", "tail_gate", "load_gate"]
    top = load.ring_outer[3] + PORT_REACH
    for index, net in enumerate(nets):
        x = TRUNK_START + index * TRUNK_PITCH
        reach = [top] if net in PORTS else []
        trunk(drawing, net, x, rows, reach=reach)
        if net in PORTS:
            half = TRUNK_WIDTH // 2
            drawing.port(net, "metal3", x - half, top - half, x + half, top + half)
    return drawing
