import math
from dataclasses import dataclass

# Magic's internal grid for sky130A is 5 nm; all coordinates here are nm.
GRID = 5

# Kit minimum gate lengths of the devices we draw, in um
MIN_LENGTH = {"n": 0.15, "p": 0.15}
MIN_WIDTH = {"n": 0.42, "p": 0.42}
MODEL = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

# Via stacks: cut area and the metal pads around it
VIA1 = 260
VIA2 = 280
PAD1 = 320
PAD2 = 380
PAD3 = 380
# Magic draws via3 as the cut with its surround, 0.32 um square
VIA3 = 320
PAD4 = 400
BUS_WIDTH = 400
TRUNK_WIDTH = 400


class LayoutError(ValueError):
    pass


def nm(um):
    value = int(round(um * 1000))
    if value % GRID:
        raise LayoutError(f"{um} um is off the {GRID} nm grid")
    return value


def snap(value):
    return int(math.floor(value / GRID)) * GRID


@dataclass
class FingerShape:
    """Where Magic's generator puts the metal of a one-finger device.

    The generator (nf 1, guard 0, topc 1, botc 0) centres the poly box on
    the origin, so the diffusion sits lower than the middle by half of the
    extra poly above it. The offsets below were read from generated cells
    and are held by tests/test_geometry.py against Magic itself.
    """
    kind: str
    w: int
    l: int

    @property
    def top_extension(self):
        return 440 if self.kind == "n" else 485

    @property
    def diff_top(self):
        return snap((self.w + 130 - self.top_extension) / 2)

    @property
    def diff_bottom(self):
        return self.diff_top - self.w

    @property
    def strip_inner(self):
        return self.l // 2 + 30

    @property
    def strip_outer(self):
        return self.l // 2 + 260

    @property
    def strip_centre(self):
        return self.l // 2 + 145

    @property
    def pad_bottom(self):
        return self.diff_top + (160 if self.kind == "n" else 205)

    @property
    def pad_top(self):
        return self.diff_top + (390 if self.kind == "n" else 435)

    @property
    def pad_half_width(self):
        return self.l // 2 - 20

    @property
    def diff_half_width(self):
        return self.l // 2 + 290


class Drawing:
    def __init__(self, name):
        self.name = name
        self.lines = []
        self.devices = 0
        self.ports = []
        self.boxes = {}
        self.children = []
        self.extent = None

    def emit(self, line):
        self.lines.append(line)

    def box(self, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if value % GRID:
                raise LayoutError(f"{self.name}: coordinate {value} nm is off grid")
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.emit(f"box values {x1 // GRID} {y1 // GRID} {x2 // GRID} {y2 // GRID}")

    def rect(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.cover(x1, y1, x2, y2)
        self.emit(f"paint {layer}")

    def square(self, layer, x, y, size):
        half = size // 2
        self.rect(layer, x - half, y - half, x - half + size, y - half + size)

    def via1(self, x, y):
        self.square("metal1", x, y, PAD1)
        self.square("metal2", x, y, PAD1)
        self.square("via1", x, y, VIA1)

    def via2(self, x, y):
        self.square("metal2", x, y, PAD2)
        self.square("metal3", x, y, PAD3)
        self.square("via2", x, y, VIA2)

    def via3(self, x, y):
        self.square("metal3", x, y, PAD4)
        self.square("metal4", x, y, PAD4)
        self.square("via3", x, y, VIA3)

    def finger(self, kind, w, l, x, y):
        """Place a one-finger device with its gencell origin at (x, y)."""
        self.devices += 1
        name = f"device{self.devices}"
        self.emit(
            f"set cell [magic::gencell_makecell sky130::{MODEL[kind]} "
            f"w {w / 1000:g} l {l / 1000:g} m 1 nf 1 guard 0 topc 1 botc 0 "
            f"full_metal 1]")
        self.emit(f"getcell $cell child 0 0 parent {x // GRID} {y // GRID}")
        self.emit(f"identify {name}")
        self.emit("select clear")
        return name

    def port(self, name, layer, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.emit(f"label {name} c {layer}")
        self.emit(f"port make {len(self.ports) + 1}")
        self.ports.append(name)
        self.boxes[name] = (layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def cover(self, x1, y1, x2, y2):
        """Grow the drawing's extent to hold a box."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        if self.extent is None:
            self.extent = (x1, y1, x2, y2)
        else:
            a1, b1, a2, b2 = self.extent
            self.extent = (min(a1, x1), min(b1, y1), max(a2, x2), max(b2, y2))

    def place(self, child, x, y, instance):
        """Place another drawing as a subcell with its origin at (x, y)."""
        for value in (x, y):
            if value % GRID:
                raise LayoutError(f"{self.name}: coordinate {value} nm is off grid")
        known = {c.name: c for c in self.cells()}
        if child.name == self.name or known.get(child.name, child) is not child:
            raise LayoutError(f"{self.name}: another cell is already named {child.name}")
        if child not in self.children:
            self.children.append(child)
        if child.extent is None:
            raise LayoutError(f"{self.name}: {child.name} has no shapes to place")
        x1, y1, x2, y2 = child.extent
        self.cover(x1 + x, y1 + y, x2 + x, y2 + y)
        self.emit(f"getcell {child.name} child 0 0 parent {x // GRID} {y // GRID}")
        self.emit(f"identify {instance}")
        self.emit("select clear")

    def cells(self):
        """The drawings placed below this one, each once, every child before its parent."""
        found = []
        for child in self.children:
            for cell in child.cells() + [child]:
                if cell not in found:
                    found.append(cell)
        return found

    def body(self):
        return [f"cellname create {self.name}", f"load {self.name}", "box values 0 0 0 0"] + self.lines

    def tcl(self, gds):
        head = ["drc off", "snap internal"]
        for cell in self.cells():
            head += cell.body()
        head += [
            f"cellname create {self.name}",
            f"load {self.name}",
            "box values 0 0 0 0",
        ]
        tail = [
            f"select top cell",
            f"gds write {gds}",
            "quit -noprompt",
        ]
        return "\n".join(head + self.lines + tail) + "\n"


@dataclass
class Primitive:
    """A drawn primitive: its layout, its ports and the SPICE of the same drawing.
    `sequence` says how it was drawn, such as a pair's finger order."""
    name: str
    ports: list
    drawing: Drawing
    spice: str
    sequence: str

    def tcl(self, gds):
        return self.drawing.tcl(gds)
