from dataclasses import dataclass

from ..layout.drawing import Drawing, FingerShape, GRID, LayoutError, MIN_WIDTH as DEVICE_MIN_WIDTH, MODEL, Primitive, nm, snap

KINDS = {
    "psub": ("psubdiff", "psubdiffcont"),
    "nwell": ("nsubdiff", "nsubdiffcont"),
}
CONTACT_WIDTH = 170
# A contact with 120 nm of tap on both sides, the narrowest ring that passes
# the kit's tap enclosure of licon
MIN_WIDTH = 410
DEFAULT_WIDTH = 410
# From the ring's outer edge to the edge of its nwell
WELL_OVERLAP = 400
# Inner box below this has sides that the tap spacing rule would merge
MIN_INNER = 1000
# Contacted pieces of the ring: CONTACT_RUN long every CONTACT_PITCH
CONTACT_RUN = 1000
CONTACT_PITCH = 10000
CORNER_KEEPOUT = 300
GRID_STEP = 10


def segments(low, high):
    """Contacted pieces of a tap from low to high: CONTACT_RUN long every
    CONTACT_PITCH, with one at each end. A tap contacted along its whole length
    gave the RC extraction tens of thousands of resistors on vss, which slowed
    every bench on the extracted core tenfold."""
    if high <= low:
        raise LayoutError(f"tap piece from {low} to {high} nm has no length")
    if high - low <= 2 * CONTACT_RUN:
        return [(low, high)]
    count = max(1, round((high - low) / CONTACT_PITCH))
    step = (high - low - CONTACT_RUN) / count
    starts = [low + round(step * index / GRID_STEP) * GRID_STEP for index in range(count)]
    starts.append(high - CONTACT_RUN)
    return [(start, start + CONTACT_RUN) for start in starts]


@dataclass
class GuardRing:
    """A tap ring on li1 and met1 around an inner box, in nm.

    A psub ring ties the substrate. An nwell ring ties the nwell that it draws
    over its inner box, so the pfets inside sit in that well.
    """
    kind: str
    inner: tuple
    width: int = DEFAULT_WIDTH

    def __post_init__(self):
        if self.kind not in KINDS:
            raise LayoutError(f"ring kind {self.kind!r} is neither 'psub' nor 'nwell'")
        if not isinstance(self.width, int) or isinstance(self.width, bool):
            raise LayoutError(f"ring width {self.width!r} is not a whole number of nm")
        if self.width < MIN_WIDTH:
            raise LayoutError(f"ring width {self.width} nm is below the {MIN_WIDTH} nm that "
                              "a contact and its tap enclosure need")
        if (self.width - CONTACT_WIDTH) % (2 * GRID):
            raise LayoutError(f"ring width {self.width} nm leaves its contacts off the {GRID} nm grid")
        if len(self.inner) != 4:
            raise LayoutError(f"inner box {self.inner!r} is not (x1, y1, x2, y2)")
        x1, y1, x2, y2 = self.inner
        if any(value % GRID for value in self.inner):
            raise LayoutError(f"inner box {self.inner!r} is off the {GRID} nm grid")
        if x2 - x1 < MIN_INNER or y2 - y1 < MIN_INNER:
            raise LayoutError(f"inner box of {x2 - x1} x {y2 - y1} nm is below the "
                              f"{MIN_INNER} nm a side that a ring can enclose")

    @property
    def outer(self):
        x1, y1, x2, y2 = self.inner
        return (x1 - self.width, y1 - self.width, x2 + self.width, y2 + self.width)

    def rails(self):
        """Middle lines of the ring's bottom and top sides."""
        outer = self.outer
        return [outer[1] + self.width // 2, outer[3] - self.width // 2]

    def encloses(self, box, clearance=0):
        """Whether a box (x1, y1, x2, y2) lies inside the ring's inner box with
        the given clearance."""
        x1, y1, x2, y2 = self.inner
        bx1, by1, bx2, by2 = box
        return (bx1 - clearance >= x1 and by1 - clearance >= y1
                and bx2 + clearance <= x2 and by2 + clearance <= y2)

    def sides(self):
        x1, y1, x2, y2 = self.outer
        w = self.width
        return [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2),
                (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]

    def contacts(self):
        """Contact boxes of each side, on the ring's middle line."""
        inset = (self.width - CONTACT_WIDTH) // 2
        boxes = []
        for sx1, sy1, sx2, sy2 in self.sides():
            if (sx2 - sx1) > (sy2 - sy1):
                pieces = segments(sx1 + inset + CORNER_KEEPOUT, sx2 - inset - CORNER_KEEPOUT)
                boxes += [(low, sy1 + inset, high, sy2 - inset) for low, high in pieces]
            else:
                pieces = segments(sy1 + inset + CORNER_KEEPOUT, sy2 - inset - CORNER_KEEPOUT)
                boxes += [(sx1 + inset, low, sx2 - inset, high) for low, high in pieces]
        return boxes

    def draw(self, drawing, contents=None):
        """Draw the ring. `contents` is the box of what it must enclose."""
        if contents is not None and not self.encloses(contents):
            raise LayoutError(f"{drawing.name}: ring inner box {self.inner} is smaller than "
                              f"its contents {tuple(contents)}")
        tap, contact = KINDS[self.kind]
        if self.kind == "nwell":
            x1, y1, x2, y2 = self.outer
            drawing.rect("nwell", x1 - WELL_OVERLAP, y1 - WELL_OVERLAP,
                         x2 + WELL_OVERLAP, y2 + WELL_OVERLAP)
        for box in self.sides():
            drawing.rect(tap, *box)
            drawing.rect("locali", *box)
            drawing.rect("metal1", *box)
        for box in self.contacts():
            drawing.rect(contact, *box)
            drawing.rect("viali", *box)


# PRIMITIVE
# The device that each kind of ring guards
GUARDED = {"psub": "n", "nwell": "p"}
PORTS = ["drain", "gate", "source", "body"]
# Metal from the device to its port labels, and what it keeps from the ring
REACH = 600
PORT_LENGTH = 400
CLEARANCE = 500


def guard_ring(kind, inner_w, inner_h, width=DEFAULT_WIDTH / 1000, device_w=2.0, device_l=1.0,
               name="guard_ring"):
    """A ring around an inner box of inner_w x inner_h um, guarding one finger of
    its kind at the box's centre: an nfet in a psub ring, a pfet in an nwell ring.
    LVS takes no cell without a device, so the primitive carries the device that
    it is drawn for."""
    ring = GuardRing(kind, (0, 0, nm(inner_w), nm(inner_h)), nm(width))
    device = GUARDED[kind]
    if device_w < DEVICE_MIN_WIDTH[device] - 1e-9:
        raise LayoutError(f"device W = {device_w} um is below the kit's minimum of "
                          f"{DEVICE_MIN_WIDTH[device]} um")
    if device_l < 0.5 - 1e-9:
        raise LayoutError(f"device L = {device_l} um: the guarded finger needs 0.5 um or more "
                          "for its gate contact")
    shape = FingerShape(device, nm(device_w), nm(device_l))
    x = snap(nm(inner_w) / 2)
    bottom = snap((nm(inner_h) - shape.w) / 2)
    origin_y = bottom - shape.diff_bottom
    pad_bottom, pad_top = origin_y + shape.pad_bottom, origin_y + shape.pad_top
    low, high = bottom - REACH - PORT_LENGTH, pad_top + REACH + PORT_LENGTH
    contents = (x - shape.diff_half_width - CLEARANCE, low - CLEARANCE,
                x + shape.diff_half_width + CLEARANCE, high + CLEARANCE)
    drawing = Drawing(name)
    ring.draw(drawing, contents=contents)
    drawing.finger(device, shape.w, shape.l, x, origin_y)
    # GATE
    half = min(shape.pad_half_width, 250)
    drawing.rect("metal1", x - half, pad_bottom + 20, x + half, high - PORT_LENGTH)
    drawing.rect("metal1", x - shape.pad_half_width, pad_bottom + 20,
                 x + shape.pad_half_width, pad_top - 20)
    drawing.port("gate", "metal1", x - half, high - PORT_LENGTH, x + half, high)
    # SOURCE AND DRAIN
    strip = (shape.strip_outer - shape.strip_inner) // 2
    for side, port in ((-1, "source"), (1, "drain")):
        centre = x + side * shape.strip_centre
        drawing.rect("metal1", centre - strip, low + PORT_LENGTH, centre + strip, bottom + 100)
        drawing.port(port, "metal1", centre - strip, low, centre + strip, low + PORT_LENGTH)
    # BODY
    x1, y1, _, _ = ring.outer
    drawing.port("body", "metal1", x1, y1, x1 + ring.width, y1 + ring.width)
    spice = (f".subckt {name} {' '.join(PORTS)}\n"
             f"X1 drain gate source body {MODEL[device]} w={device_w:g} l={device_l:g} nf=1\n"
             ".ends\n")
    return Primitive(name, list(PORTS), drawing, spice, kind)
