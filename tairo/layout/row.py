from dataclasses import dataclass, field

from ..primitives.guard_ring import CONTACT_WIDTH, KINDS, GuardRing, segments
from .drawing import (BUS_WIDTH, TRUNK_WIDTH, FingerShape, LayoutError, MIN_LENGTH,
                     MIN_WIDTH, MODEL, nm)

# Spacing between the diffusions of neighbouring fingers
FINGER_GAP = 340
BUS_PITCH = 800
# From the device box to the first bus, and from the last bus to the ring
BUS_CLEARANCE = 700
RING_CLEARANCE = 900
RING_WIDTH = 410
# A tap stripe between two fingers: its width and its spacing to their diffusion
TAP_WIDTH = 410
TAP_SPACE = 400
# Magic's latch-up rule LU.2 wants every diffusion within 15 um of a tap. Rows
# of fingers taller than this get tap stripes between fingers.
TAP_STRIPE_HEIGHT = 20.0
LATCHUP_REACH = 15000
# Held off the reach when the ring alone is to serve a row
REACH_MARGIN = 500
# Over-run of a bus beyond the outer fingers, room for trunks
BUS_OVERRUN = 1200


@dataclass
class Finger:
    """One gate finger: a one-finger device and the nets on its three terminals."""
    kind: str
    w: float
    l: float
    gate: str
    left: str
    right: str
    device: str = ""

    def __post_init__(self):
        if self.kind not in MODEL:
            raise LayoutError(f"finger kind {self.kind!r} is neither 'n' nor 'p'")
        if self.l < MIN_LENGTH[self.kind] - 1e-9:
            raise LayoutError(f"L = {self.l} um is below the kit's minimum {MIN_LENGTH[self.kind]} um")
        if self.w < MIN_WIDTH[self.kind] - 1e-9:
            raise LayoutError(f"W = {self.w} um is below the kit's minimum {MIN_WIDTH[self.kind]} um")
        if self.l < 0.5 - 1e-9:
            # The finger's gate contact and its stub need at least 0.5 um of poly.
            raise LayoutError(f"L = {self.l} um: rows draw fingers of 0.5 um or longer")


@dataclass
class Bus:
    net: str
    y: int
    x1: int
    x2: int


@dataclass
class Row:
    """A row of fingers with gate buses above, diffusion buses below and a tap ring.

    A row of nfets sits in a psub tap ring tied to `ring_net`. A row of pfets sits
    in one nwell with an n-tap ring.
    """
    fingers: list
    ring_net: str
    x: int = 0
    y: int = 0
    gate_order: list = field(default_factory=list)
    diff_order: list = field(default_factory=list)
    taps_every: int = 0
    links: list = field(default_factory=list)

    def __post_init__(self):
        if not self.fingers:
            raise LayoutError("a row needs at least one finger")
        kinds = {f.kind for f in self.fingers}
        if len(kinds) != 1:
            raise LayoutError("a row holds fingers of one kind")
        self.kind = kinds.pop()
        gates = []
        diffs = []
        self.pairs = self._linked_pairs()
        for f in self.fingers:
            if f.gate not in gates:
                gates.append(f.gate)
            for net in (f.left, f.right):
                if net not in diffs and net not in self.links:
                    diffs.append(net)
        self.gate_order = [n for n in self.gate_order if n in gates] + \
            [n for n in gates if n not in self.gate_order]
        self.diff_order = [n for n in self.diff_order if n in diffs] + \
            [n for n in diffs if n not in self.diff_order]
        self._place()

    def _linked_pairs(self):
        """Index of the left finger of each pair that a link joins, by net.

        A link is a net on the facing sides of two neighbouring fingers and
        nowhere else, such as the inner node of a series stack. It is joined by
        metal1 across the gap and gets no bus.
        """
        pairs = {}
        for net in self.links:
            sides = [(index, side) for index, f in enumerate(self.fingers)
                     for side, name in (("left", f.left), ("right", f.right)) if name == net]
            gates = [index for index, f in enumerate(self.fingers) if f.gate == net]
            if gates:
                raise LayoutError(f"link {net} is also the gate of finger {gates[0]}")
            if len(sides) != 2:
                raise LayoutError(f"link {net} is on {len(sides)} finger sides, not 2")
            (first, first_side), (second, second_side) = sides
            if (second != first + 1 or first_side != "right" or second_side != "left"
                    or self.fingers[first].kind != self.fingers[second].kind):
                raise LayoutError(f"link {net} does not join the facing sides of two neighbouring fingers")
            pairs[net] = first
        return pairs

    # PLACEMENT
    def _place(self):
        self.shapes = [FingerShape(f.kind, nm(f.w), nm(f.l)) for f in self.fingers]
        if not self.taps_every and (max(f.w for f in self.fingers) > TAP_STRIPE_HEIGHT
                                    or self.ring_reach() > LATCHUP_REACH - REACH_MARGIN):
            # A stripe every two fingers leaves each finger a tap on one side
            # only, which a long finger's far edge does not reach.
            half = max(s.diff_half_width for s in self.shapes)
            if half + TAP_SPACE >= LATCHUP_REACH:
                raise LayoutError(f"L = {max(f.l for f in self.fingers)} um: a finger this long "
                                  "is out of a tap's reach from both sides")
            # The end fingers have the ring on their outer side, further off than a stripe
            end = BUS_OVERRUN + RING_CLEARANCE
            self.taps_every = 2 if 2 * half + max(TAP_SPACE, end) < LATCHUP_REACH else 1
        self.centres = []
        self.stripes = []
        x = self.x
        count = len(self.shapes)
        for index, shape in enumerate(self.shapes, start=1):
            x += shape.diff_half_width
            self.centres.append(x)
            x += shape.diff_half_width
            if self.taps_every and index % self.taps_every == 0 and index < count:
                self.stripes.append(x + TAP_SPACE + TAP_WIDTH // 2)
                x += 2 * TAP_SPACE + TAP_WIDTH
            else:
                x += FINGER_GAP
        self.right = x - FINGER_GAP
        top = max(s.w + s.pad_top - s.diff_top for s in self.shapes)
        self.device_top = self.y + top
        self.gate_buses = {}
        for index, net in enumerate(self.gate_order):
            self.gate_buses[net] = self.device_top + BUS_CLEARANCE + BUS_WIDTH // 2 + index * BUS_PITCH
        self.diff_buses = {}
        for index, net in enumerate(self.diff_order):
            self.diff_buses[net] = self.y - BUS_CLEARANCE - BUS_WIDTH // 2 - index * BUS_PITCH
        self.bus_left = self.x - BUS_OVERRUN
        self.bus_right = self.right + BUS_OVERRUN
        highest = max(self.gate_buses.values()) if self.gate_buses else self.device_top
        lowest = min(self.diff_buses.values())
        inner = (self.bus_left - RING_CLEARANCE, lowest - BUS_WIDTH // 2 - RING_CLEARANCE,
                 self.bus_right + RING_CLEARANCE, highest + BUS_WIDTH // 2 + RING_CLEARANCE)
        self.ring = GuardRing("psub" if self.kind == "n" else "nwell", inner, RING_WIDTH)
        self.ring_inner = inner
        self.ring_outer = self.ring.outer

    def ring_reach(self):
        """Farthest that a point of the fingers' diffusion lies from the ring's top
        and bottom sides. Many buses can put the ring out of reach of fingers
        shorter than TAP_STRIPE_HEIGHT."""
        top = max(s.w + s.pad_top - s.diff_top for s in self.shapes)
        below = BUS_CLEARANCE + BUS_WIDTH + (len(self.diff_order) - 1) * BUS_PITCH + RING_CLEARANCE
        above = RING_CLEARANCE
        if self.gate_order:
            above += BUS_CLEARANCE + BUS_WIDTH + (len(self.gate_order) - 1) * BUS_PITCH
        worst = 0
        for shape in self.shapes:
            # The point of this finger's diffusion equally far from both sides
            height = min(max((top + above - below) / 2, 0), shape.w)
            worst = max(worst, min(height + below, top - height + above))
        return worst

    def buses(self):
        found = []
        for net, y in list(self.gate_buses.items()) + list(self.diff_buses.items()):
            found.append(Bus(net, y, self.bus_left, self.bus_right))
        return found

    def ring_rails(self):
        """Middle lines of the ring's bottom and top sides, where trunks may tap it."""
        return self.ring.rails()

    @property
    def width(self):
        return self.ring_outer[2] - self.ring_outer[0]

    # DRAWING
    def draw(self, drawing):
        for finger, shape, x in zip(self.fingers, self.shapes, self.centres):
            origin_y = self.y - shape.diff_bottom
            finger.device = drawing.finger(finger.kind, shape.w, shape.l, x, origin_y)
            self._gate(drawing, finger, shape, x, origin_y)
            for side, net in ((-1, finger.left), (1, finger.right)):
                if net not in self.links:
                    self._strip(drawing, shape, x + side * shape.strip_centre, net)
        for index in self.pairs.values():
            self._link(drawing, index)
        for net, y in self.gate_buses.items():
            drawing.rect("metal2", self.bus_left, y - BUS_WIDTH // 2, self.bus_right, y + BUS_WIDTH // 2)
        for net, y in self.diff_buses.items():
            drawing.rect("metal2", self.bus_left, y - BUS_WIDTH // 2, self.bus_right, y + BUS_WIDTH // 2)
        self._ring(drawing)
        self._stripes(drawing)

    def _stripes(self, drawing):
        tap, contact = KINDS[self.ring.kind]
        y1 = self.ring_inner[1] - RING_WIDTH // 2
        y2 = self.ring_inner[3] + RING_WIDTH // 2
        half = TAP_WIDTH // 2
        inset = (TAP_WIDTH - CONTACT_WIDTH) // 2
        for x in self.stripes:
            drawing.rect(tap, x - half, y1, x + half, y2)
            drawing.rect("locali", x - half, y1, x + half, y2)
            for low, high in segments(self.y + 300, self.device_top - 300):
                drawing.rect(contact, x - half + inset, low, x + half - inset, high)

    def _gate(self, drawing, finger, shape, x, origin_y):
        pad_bottom = origin_y + shape.pad_bottom
        pad_top = origin_y + shape.pad_top
        y = self.gate_buses[finger.gate]
        half = min(shape.pad_half_width, 250)
        drawing.rect("metal1", x - half, pad_bottom + 20, x + half, y)
        # Stub to the pad's full width at its top, so no notch forms
        drawing.rect("metal1", x - shape.pad_half_width, pad_bottom + 20, x + shape.pad_half_width, pad_top - 20)
        drawing.via1(x, y)

    def _strip(self, drawing, shape, x, net):
        half = (shape.strip_outer - shape.strip_inner) // 2
        y = self.diff_buses[net]
        drawing.rect("metal1", x - half, self.y + 100, x + half, y)
        drawing.via1(x, y)

    def _link(self, drawing, index):
        left, right = self.shapes[index], self.shapes[index + 1]
        x1 = self.centres[index] + left.strip_inner
        x2 = self.centres[index + 1] - right.strip_inner
        drawing.rect("metal1", x1, self.y + 100, x2, self.y + min(left.w, right.w) - 100)

    def _ring(self, drawing):
        self.ring.draw(drawing, contents=self.contents())

    def contents(self):
        """Box of the fingers and buses that the ring encloses."""
        lowest = min(self.diff_buses.values()) - BUS_WIDTH // 2
        highest = max(self.gate_buses.values()) + BUS_WIDTH // 2 if self.gate_buses else self.device_top
        return (self.bus_left, lowest, self.bus_right, highest)

    def tap(self, drawing, x):
        """Tie the ring to a trunk at x on both rails."""
        for y in self.ring_rails():
            drawing.via1(x, y)
            drawing.via2(x, y)


def stacked(fingers, ring_net, bottom, **options):
    """A row whose ring's lower edge sits at `bottom`."""
    probe = Row(fingers, ring_net, **options)
    return Row(fingers, ring_net, y=bottom - probe.ring_outer[1], **options)


def trunk(drawing, net, x, rows, reach=()):
    """Run a metal3 trunk for `net` at x through every bus and ring of that net.

    `reach` adds y values the trunk must also cover, such as a label's place.
    Returns the trunk's extent (y1, y2), or None where the net needs no trunk.
    """
    points = list(reach)
    buses = []
    rings = []
    for row in rows:
        for bus in row.buses():
            if bus.net == net:
                if not bus.x1 + 300 <= x <= bus.x2 - 300:
                    raise LayoutError(f"trunk {net} at x = {x} misses its bus")
                buses.append(bus.y)
        if row.ring_net == net:
            rings.append(row)
    if not buses and not rings:
        raise LayoutError(f"trunk {net} connects nothing")
    if len(buses) == 1 and not rings and not reach:
        # The net lives on one bus, which joins it already
        return None
    for y in buses:
        drawing.via2(x, y)
        points.append(y)
    for row in rings:
        row.tap(drawing, x)
        points.extend(row.ring_rails())
    y1, y2 = min(points), max(points)
    half = TRUNK_WIDTH // 2
    drawing.rect("metal3", x - half, y1 - half, x + half, y2 + half)
    return y1 - half, y2 + half


def trunks(drawing, nets, ports, start, rows, top, pitch=1000, below=(), bottom=None):
    """Trunks for `nets` side by side from x = start, each through its buses and
    rings. Those among `ports` run up to `top`, where their labels sit. Those
    among `below` run from `bottom` up to `top` and are labelled at `bottom`."""
    half = TRUNK_WIDTH // 2
    if below and bottom is None:
        raise LayoutError("trunks labelled below need a bottom")
    for net in below:
        if net not in ports:
            raise LayoutError(f"trunk {net} is labelled below but is no port")
    for index, net in enumerate(nets):
        x = start + index * pitch
        if net in below:
            trunk(drawing, net, x, rows, reach=[bottom + half, top])
            drawing.port(net, "metal3", x - half, bottom, x + half, bottom + 2 * half)
        elif net in ports:
            trunk(drawing, net, x, rows, reach=[top])
            drawing.port(net, "metal3", x - half, top - half, x + half, top + half)
        else:
            trunk(drawing, net, x, rows)
