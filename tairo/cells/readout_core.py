from ..layout.drawing import TRUNK_WIDTH, Drawing, LayoutError
from .colload import BELOW, colload
from .pixel import pixel

PORTS = ["vdd", "vss", "pix", "ref", "vant", "vant_ref", "rst", "rst_ref", "row", "ibias_col",
         "col_n", "col_out", "vkeep", "tail"]
# Nets of both cells, joined in the channel between them
JOINED = ["col_out", "col_n", "tail", "vss"]
# From each cell's edge to the nearest track, and from track to track
TRACK_CLEARANCE = 1500
TRACK_PITCH = 1200
RISER_SPACE = 400
# The core's port labels sit on the port shapes of the cell that has the net
LABELLED_FROM = {"pixel": ["pix", "ref", "vant", "vant_ref", "rst", "rst_ref", "row", "vkeep"],
                 "colload": ["vdd", "vss", "ibias_col", "col_n", "col_out", "tail"]}


def centre(box):
    _, x1, y1, x2, y2 = box
    return (x1 + x2) // 2, (y1 + y2) // 2


def moved(box, dx, dy):
    layer, x1, y1, x2, y2 = box
    return layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy


def join(drawing, low, high, y):
    """A metal3 riser from the shape below up to the track at y, a metal4 run
    along the track, and a metal3 riser up to the shape above."""
    half = TRUNK_WIDTH // 2
    (x1, y1), (x2, y2) = centre(low), centre(high)
    drawing.rect("metal3", x1 - half, y1, x1 + half, y + half)
    drawing.rect("metal3", x2 - half, y - half, x2 + half, y2)
    drawing.via3(x1, y)
    drawing.via3(x2, y)
    if x1 != x2:
        drawing.rect("metal4", min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def assemble(name, lower, upper, lower_faces, upper_faces, labelled):
    """Place `upper` above `lower`, left edges aligned, with a channel between them.
    The faces are the metal3 shapes of each joined net on the edge that faces the
    channel, in the cell's own coordinates."""
    for cell, faces in ((lower, lower_faces), (upper, upper_faces)):
        for net, (layer, x1, y1, x2, y2) in faces.items():
            if layer != "metal3":
                raise LayoutError(f"{cell.name}: the face of {net} is on {layer}, not metal3")
        edge = cell.extent[3] if cell is lower else cell.extent[1]
        for net, box in faces.items():
            if abs(centre(box)[1] - edge) > TRUNK_WIDTH:
                raise LayoutError(f"{cell.name}: {net} does not sit on the edge that faces the channel")
    if sorted(lower_faces) != sorted(upper_faces):
        raise LayoutError("the two cells face the channel with different nets")
    joined = list(lower_faces)
    dx = lower.extent[0] - upper.extent[0]
    channel = lower.extent[3] + TRACK_CLEARANCE
    dy = channel + (len(joined) - 1) * TRACK_PITCH + TRACK_CLEARANCE - upper.extent[1]
    # A riser from below to track i and one from above to a lower track j share
    # the height between the two tracks, so they must stand apart
    for i, first in enumerate(joined):
        for j, second in enumerate(joined[:i]):
            below = centre(lower_faces[first])[0]
            above = centre(upper_faces[second])[0] + dx
            if abs(below - above) < TRUNK_WIDTH + RISER_SPACE:
                raise LayoutError(f"the risers of {first} and {second} would touch")
    drawing = Drawing(name)
    drawing.place(lower, 0, 0, f"X{lower.name}")
    drawing.place(upper, dx, dy, f"X{upper.name}")
    for index, net in enumerate(joined):
        join(drawing, lower_faces[net], moved(upper_faces[net], dx, dy), channel + index * TRACK_PITCH)
    for cell, shift in ((lower, (0, 0)), (upper, (dx, dy))):
        for net in labelled.get(cell.name, []):
            if net not in cell.boxes:
                raise LayoutError(f"{cell.name} labels no {net}")
            layer, x1, y1, x2, y2 = moved(cell.boxes[net], *shift)
            drawing.port(net, layer, x1, y1, x2, y2)
    return drawing


def readout_core(sizes, name="readout_core"):
    """One pixel above one colload, joined on col_out, col_n, tail and vss."""
    load, front = colload(sizes), pixel(sizes)
    # colload's trunks of the nets it labels at its bottom edge run up to its top edge
    top = load.extent[3]
    lower_faces = {}
    for net in JOINED:
        layer, x1, y1, x2, y2 = load.boxes[net]
        lower_faces[net] = (layer, x1, top - TRUNK_WIDTH, x2, top) if net in BELOW else load.boxes[net]
    upper_faces = {net: front.boxes[net] for net in JOINED}
    core = assemble(name, load, front, lower_faces, upper_faces, LABELLED_FROM)
    missing = [net for net in PORTS if net not in core.ports]
    if missing:
        raise LayoutError(f"{name} labels no {', '.join(missing)}")
    return core
