from ..layout.drawing import Drawing, LayoutError, MIN_LENGTH, MIN_WIDTH, MODEL, Primitive, TRUNK_WIDTH
from ..layout.row import Finger, Row, trunk

MAX_FINGERS = 8
PORTS = ["drain_a", "drain_b", "gate_a", "gate_b", "source", "body"]
TRUNK_PITCH = 1000


def sequence(fingers, dummies, pattern):
    """Finger order along the row: A and B for the two sides, D for dummies."""
    if not isinstance(fingers, int) or isinstance(fingers, bool):
        raise LayoutError(f"fingers a side = {fingers!r} is not a whole number")
    if not 1 <= fingers <= MAX_FINGERS:
        raise LayoutError(f"fingers a side = {fingers}: the pair takes 1 to {MAX_FINGERS}")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise LayoutError(f"dummies a side = {dummies!r} is not a whole number of zero or more")
    if not pattern or set(pattern) - {"A", "B"}:
        raise LayoutError(f"pattern {pattern!r} must be made of A and B")
    count = 2 * fingers
    active = (pattern * (count // len(pattern) + 1))[:count]
    if active.count("A") != fingers or active.count("B") != fingers:
        raise LayoutError(
            f"pattern {pattern!r} over {count} fingers gives {active.count('A')} A and "
            f"{active.count('B')} B, not {fingers} each")
    centre_a = sum(i for i, letter in enumerate(active) if letter == "A")
    centre_b = sum(i for i, letter in enumerate(active) if letter == "B")
    if centre_a != centre_b:
        raise LayoutError(
            f"pattern {pattern!r} over {count} fingers puts the centroids of A and B "
            f"{abs(centre_a - centre_b) / fingers:g} finger pitches apart")
    return "D" * dummies + active + "D" * dummies


def spread(counts):
    """Letters spread evenly along a run, each at the middles of its equal shares."""
    slots = sorted(((index + 0.5) / count, letter)
                   for letter, count in counts.items() for index in range(count))
    return "".join(letter for _, letter in slots)


def fingers_for(order, kind, finger_w, finger_l, nets, dummy_gate):
    """One Finger per letter. Active fingers alternate their source side so that
    each side of the pair has fingers of both orientations."""
    result = []
    active = 0
    for letter in order:
        if letter == "D":
            result.append(Finger(kind, finger_w, finger_l, nets[dummy_gate],
                                 nets["source"], nets["source"]))
            continue
        drain = nets["drain_" + letter.lower()]
        gate = nets["gate_" + letter.lower()]
        left, right = (nets["source"], drain) if active % 2 == 0 else (drain, nets["source"])
        result.append(Finger(kind, finger_w, finger_l, gate, left, right))
        active += 1
    return result


def pair(finger_w, finger_l, fingers, dummies, pattern="ABBA", name="pair",
         kind="n", dummy_gate="source"):
    """Common-centroid differential pair: Magic Tcl for the layout and the SPICE
    subcircuit of the same drawing."""
    if kind not in MODEL:
        raise LayoutError(f"kind {kind!r} is neither 'n' nor 'p'")
    if finger_l < MIN_LENGTH[kind] - 1e-9:
        raise LayoutError(f"L = {finger_l} um is below the kit's minimum of {MIN_LENGTH[kind]} um")
    if finger_w < MIN_WIDTH[kind] - 1e-9:
        raise LayoutError(f"W = {finger_w} um is below the kit's minimum of {MIN_WIDTH[kind]} um")
    if dummy_gate not in ("source", "body"):
        raise LayoutError(f"dummy_gate {dummy_gate!r} is neither 'source' nor 'body'")
    order = sequence(fingers, dummies, pattern)
    nets = {port: port for port in PORTS}
    row_fingers = fingers_for(order, kind, finger_w, finger_l, nets, dummy_gate)
    row = Row(row_fingers, ring_net="body",
              gate_order=["gate_a", "gate_b"], diff_order=["source", "drain_a", "drain_b"])
    drawing = Drawing(name)
    row.draw(drawing)
    # TRUNKS AND PORTS
    left = row.centres[0]
    above = row.ring_outer[3] + 1500
    below = row.ring_outer[1] - 1500
    places = {"gate_a": above, "gate_b": above, "drain_a": below, "drain_b": below,
              "source": below, "body": below}
    for index, port in enumerate(PORTS):
        x = left + index * TRUNK_PITCH
        trunk(drawing, port, x, [row], reach=[places[port]])
        label_y = places[port]
        half = TRUNK_WIDTH // 2
        drawing.port(port, "metal3", x - half, label_y - half, x + half, label_y + half)
    return Primitive(name, list(PORTS), drawing, spice_of(name, row_fingers, kind), order)


def spice_of(name, row_fingers, kind):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for index, finger in enumerate(row_fingers, start=1):
        drain = finger.right if finger.left == "source" else finger.left
        lines.append(f"X{index} {drain} {finger.gate} source body {MODEL[kind]} "
                     f"w={finger.w:g} l={finger.l:g} nf=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
