import os
import re
from dataclasses import dataclass
from pathlib import Path

from ..layout.drawing import Drawing, LayoutError, Primitive, nm, snap

MODEL = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ["top", "bottom"]

# The kit's device generator (sky130A.tcl, cap_mim_m3_1 defaults) takes w and l
# from 2 to 30 um. The model files bound neither.
MIN_SIZE = 2.0
MAX_SIZE = 30.0

# Rules in nm, from Magic's full rules and the kit's KLayout deck
UNIT_SPACE = 840        # capm.2a, mimcap to mimcap
PLATE_SURROUND = 140    # capm.3, metal3 around mimcap
# The contact sits inside the mimcap by the device generator's cap_surround,
# which leaves the via3 cuts 0.26 um inside (capm.4 asks 0.14 um).
CONTACT_INSET = 200
CONTACT_TOP_SURROUND = 5
JOIN_WIDTH = 1000       # metal4 bars that join the top plates
PORT_LEDGE = 1000       # metal3 below the array and metal4 above it, for the labels

CAP_FILES = {"typ": "nom", "high": "high", "low": "low"}


class ModelError(ValueError):
    pass


@dataclass
class Unit:
    row: int
    column: int
    x1: int
    y1: int
    x2: int
    y2: int


def check_size(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"unit {what} = {value!r} is not a number")
    if value < MIN_SIZE - 1e-9:
        raise LayoutError(f"unit {what} = {value} um is below the kit's minimum of {MIN_SIZE} um")
    if value > MAX_SIZE + 1e-9:
        raise LayoutError(f"unit {what} = {value} um is above the kit's largest of {MAX_SIZE} um")
    return nm(value)


def check_count(value, what):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise LayoutError(f"{what} = {value!r} is not a whole number of one or more")
    return value


def units(unit_w, unit_l, rows, columns):
    """The mimcap boxes of the array, row by row from the lower left. W runs
    along x and L along y, as Magic extracts them."""
    w = check_size(unit_w, "W")
    l = check_size(unit_l, "L")
    check_count(rows, "rows")
    check_count(columns, "columns")
    found = []
    for row in range(rows):
        for column in range(columns):
            x1 = column * (w + UNIT_SPACE)
            y1 = row * (l + UNIT_SPACE)
            found.append(Unit(row, column, x1, y1, x1 + w, y1 + l))
    return found


def mim_array(unit_w, unit_l, rows, columns, name="mim_array"):
    """Array of cap_mim_m3_1 units on one metal3 bottom plate, top plates joined
    on metal4: Magic Tcl for the layout and the SPICE subcircuit of the same drawing."""
    boxes = units(unit_w, unit_l, rows, columns)
    drawing = Drawing(name)
    right = max(unit.x2 for unit in boxes)
    top = max(unit.y2 for unit in boxes)
    # BOTTOM PLATE
    drawing.rect("metal3", -PLATE_SURROUND, -PLATE_SURROUND - PORT_LEDGE,
                 right + PLATE_SURROUND, top + PLATE_SURROUND)
    # UNITS
    for unit in boxes:
        drawing.rect("mimcap", unit.x1, unit.y1, unit.x2, unit.y2)
        inner = (unit.x1 + CONTACT_INSET, unit.y1 + CONTACT_INSET,
                 unit.x2 - CONTACT_INSET, unit.y2 - CONTACT_INSET)
        drawing.rect("mimcc", *inner)
        grow = CONTACT_TOP_SURROUND
        drawing.rect("metal4", inner[0] - grow, inner[1] - grow, inner[2] + grow, inner[3] + grow)
        drawing.devices += 1
    # TOP PLATE JOINS
    half = JOIN_WIDTH // 2
    middle_x = [unit.x1 + snap((unit.x2 - unit.x1) / 2) for unit in boxes if unit.row == 0]
    middle_y = [unit.y1 + snap((unit.y2 - unit.y1) / 2) for unit in boxes if unit.column == 0]
    for y in middle_y:
        drawing.rect("metal4", middle_x[0] - half, y - half, middle_x[-1] + half, y + half)
    for x in middle_x:
        drawing.rect("metal4", x - half, middle_y[0] - half, x + half, middle_y[-1] + half)
    # PORTS
    x = middle_x[0]
    drawing.rect("metal4", x - half, middle_y[-1], x + half, top + PLATE_SURROUND + PORT_LEDGE)
    drawing.port("top", "metal4", x - half, top + PLATE_SURROUND,
                 x + half, top + PLATE_SURROUND + PORT_LEDGE)
    drawing.port("bottom", "metal3", boxes[0].x1, -PLATE_SURROUND - PORT_LEDGE,
                 boxes[0].x2, -PLATE_SURROUND)
    return Primitive(name, list(PORTS), drawing, spice_of(name, boxes), f"{rows} x {columns}")


def spice_of(name, boxes):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for index, unit in enumerate(boxes, start=1):
        lines.append(f"X{index} top bottom {MODEL} w={(unit.x2 - unit.x1) / 1000:g} "
                     f"l={(unit.y2 - unit.y1) / 1000:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def unit_spice(name, unit_w, unit_l, rows, columns):
    """One unit of an array as its own subcircuit, and the array's unit count,
    for the bench that counts the units of the drawn array."""
    units(unit_w, unit_l, rows, columns)
    return (f".subckt {name}_unit top bottom\n"
            f"X1 top bottom {MODEL} w={unit_w:g} l={unit_l:g}\n"
            f".ends\n"
            f".csparam {name}_count = {rows * columns}\n")


# HAND CALCULATION
def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def model_parameters(cap, folder=None):
    """Area capacitance (F/um2) and edge growth dw (um) of cap_mim_m3_1 at the
    kit's cap corner typ, high or low, read from the combined library."""
    if cap not in CAP_FILES:
        raise ModelError(f"cap corner {cap!r} is none of {', '.join(CAP_FILES)}")
    path = Path(folder or kit_folder()) / "continuous" / f"parameters_cap_{CAP_FILES[cap]}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    number = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
    for key in ("ca", "dw"):
        found = re.search(rf"^\.param\s+sw_cap_mim_{key}\s*=\s*\{{\s*{number}\s*\+\s*"
                          rf"corner_factor\s*\*\s*{number}\s*\}}", text, re.M)
        if not found:
            raise ModelError(f"{path}: no sw_cap_mim_{key} of the form {{A+corner_factor*B}}")
        values[key] = float(found.group(1)) + float(found.group(2))
    if not 0 < values["ca"] < 1e-13 or not 0 <= values["dw"] < 1e-6:
        raise ModelError(f"{path}: sw_cap_mim_ca = {values['ca']} or sw_cap_mim_dw = {values['dw']} "
                         "is out of any sense")
    return values["ca"] * 1e12, values["dw"] * 1e6


def by_hand(unit_w, unit_l, rows, columns, cap="typ", folder=None):
    """Capacitance of the array in pF from the kit's model alone, without wiring.

    The model is C = ca (w + dw)(l + dw), which is an area term ca w l, a
    perimeter term ca dw / 2 for each um of the unit's edge, and ca dw^2.
    """
    units(unit_w, unit_l, rows, columns)
    ca, dw = model_parameters(cap, folder)
    return rows * columns * ca * (unit_w + dw) * (unit_l + dw)
