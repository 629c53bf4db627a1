import argparse
import sys
import time
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

try:
    import klayout.db as kdb
except ImportError:
    kdb = None

# LAYERS
# sky130 GDS numbers, as in $PDK_ROOT/sky130A/libs.tech/klayout/lvs/sky130.lvs
DRAWN = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}
# Lower conductor, cut, upper conductor
STACK = [
    ("li1", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3", "met4"),
    ("met4", "via4", "met5"),
]

KIND_NAME = {"n": "nfet", "p": "pfet"}
RING_NAME = {"psub": "psub tap", "ntap": "n-tap", "other": "tap of neither kind"}
RIGHT_RING = {"n": "psub", "p": "ntap"}


class CheckError(Exception):
    """The check could not judge the layout."""


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


@dataclass
class Ring:
    kind: str
    index: int
    bbox: object
    holes: list


@dataclass
class Device:
    kind: str
    w: float
    l: float
    x: float
    y: float
    gate: int
    left: int = None
    right: int = None
    horizontal: bool = True
    bottom: int = 0
    top: int = 0
    box: object = None
    region: object = None
    ring: tuple = None

    def __str__(self):
        return f"{KIND_NAME[self.kind]} W={um(self.w)} L={um(self.l)} at ({um(self.x)}, {um(self.y)}) um"

    @property
    def dummy(self):
        return self.left == self.gate and self.right == self.gate

    def key(self):
        return (self.kind, round(self.w * 1000), round(self.l * 1000), self.horizontal,
                self.bottom, self.top, self.ring)

    def other(self, net):
        """The diffusion net across the gate from `net`."""
        return self.right if self.left == net else self.left


@dataclass
class Report:
    path: str
    devices: list = field(default_factory=list)
    rings: int = 0
    matched: list = field(default_factory=list)
    findings: list = field(default_factory=list)
    error: str = ""
    seconds: float = 0.0
    dbu: float = 0.001

    @property
    def passed(self):
        return not self.error and not self.findings

    def summary(self):
        if self.error:
            return f"{self.path}: ERROR, cannot check: {self.error} ({self.seconds:.2f} s)"
        nfets = sum(d.kind == "n" for d in self.devices)
        pfets = sum(d.kind == "p" for d in self.devices)
        rotated = sum(not d.horizontal for d in self.devices)
        verdict = "PASS" if self.passed else "FAIL"
        counts = [count(nfets, "nfet"), count(pfets, "pfet"), count(self.rings, "closed tap ring"),
                  count(len(self.matched), "matched row"), count(len(self.findings), "finding")]
        text = f"{self.path}: {verdict}, " + ", ".join(counts)
        if rotated:
            text += f", {count(rotated, 'rotated device')} not checked for dummies"
        return text + f" ({self.seconds:.2f} s)"


# READING
def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError("no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"unreadable GDS: {str(error).splitlines()[0]}") from None
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError("the GDS has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops[:5])
        raise CheckError(f"the GDS has {len(tops)} top cells ({names}); the check reads one")
    top = tops[0]
    top.flatten(True)
    read_layers = list(DRAWN.values()) + list(LABELS.values())
    found = 0
    for number, datatype in read_layers:
        index = layout.find_layer(number, datatype)
        if index is not None:
            found += top.shapes(index).size()
    if not found:
        raise CheckError(f"top cell {top.name} has no shapes on the layers the check reads")
    return layout, top


def flat(layout, top, name):
    index = layout.find_layer(*DRAWN[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


# EXTRACTION
def extract(layout, top):
    """Devices and nets by LayoutToNetlist on the flattened top cell."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in DRAWN.items():
        layers[name] = l2n.make_polygon_layer(layout.layer(number, datatype), name)
    texts = {}
    for name, (number, datatype) in LABELS.items():
        texts[name] = l2n.make_text_layer(layout.layer(number, datatype), name + "_label")
    nwell, diff, tap, poly = layers["nwell"], layers["diff"], layers["tap"], layers["poly"]
    gate = poly & diff
    sd = diff - poly
    derived = {
        "ngate": gate - nwell,
        "pgate": gate & nwell,
        "nsd": sd - nwell,
        "psd": sd & nwell,
        "ptap": (tap & layers["psdm"]) - nwell,
        "ntap": tap & layers["nsdm"] & nwell,
        "psub": kdb.Region(top.bbox().enlarged(1000)) - nwell,
    }
    for name, region in derived.items():
        l2n.register(region, name)
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("NFET"),
                        {"SD": derived["nsd"], "G": derived["ngate"], "P": poly, "W": derived["psub"]})
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("PFET"),
                        {"SD": derived["psd"], "G": derived["pgate"], "P": poly, "W": nwell})
    licon = layers["licon"]
    for lower in (derived["nsd"], derived["psd"], poly, derived["ptap"], derived["ntap"]):
        l2n.connect(lower)
        l2n.connect(lower, licon)
    l2n.connect(licon)
    l2n.connect(licon, layers["li1"])
    # A MiM capacitor's contact is via3 on capm. It joins the top plate to
    # metal4, not to the metal3 of the bottom plate.
    cuts = dict(layers)
    cuts["via3"] = layers["via3"] - layers["capm"]
    l2n.register(cuts["via3"], "via3_off_capm")
    for lower, cut, upper in STACK:
        for name in (lower, upper):
            l2n.connect(layers[name])
        l2n.connect(cuts[cut])
        l2n.connect(layers[lower], cuts[cut])
        l2n.connect(cuts[cut], layers[upper])
    for name, text in texts.items():
        l2n.connect(layers[name], text)
    l2n.connect(derived["psub"])
    l2n.connect(nwell)
    l2n.connect(derived["psub"], derived["ptap"])
    l2n.connect(nwell, derived["ntap"])
    l2n.extract_netlist()
    errors = [entry for entry in l2n.each_log_entry() if entry.severity == kdb.Severity.Error]
    if errors:
        raise CheckError(f"extraction: {errors[0].message}")
    return l2n, derived


def device_shapes(layout, top):
    """Gate polygons and merged diffusion polygons, flat, for placing devices."""
    diff = flat(layout, top, "diff").merged()
    gates = (flat(layout, top, "poly") & diff).merged()
    return list(gates.each()), list(diff.each())


def containing(polygons, point):
    for polygon in polygons:
        if polygon.bbox().contains(point) and polygon.inside(point):
            return polygon
    return None


def devices_of(layout, top, l2n, derived):
    circuit = l2n.netlist().top_circuit()
    if circuit is None:
        raise CheckError("the extraction gave no top circuit")
    gates, diffusions = device_shapes(layout, top)
    dbu = layout.dbu
    found = []
    placed = set()
    for device in circuit.each_device():
        kind = "n" if device.device_class().name == "NFET" else "p"
        point = device.trans.disp
        centre = kdb.Point(round(point.x / dbu), round(point.y / dbu))
        gate = containing(gates, centre)
        if gate is None:
            raise CheckError(f"no gate polygon at the extracted {KIND_NAME[kind]} at "
                             f"({um(point.x)}, {um(point.y)}) um")
        placed.add(gates.index(gate))
        terminals = {}
        for name in ("S", "G", "D"):
            net = device.net_for_terminal(device.device_class().terminal_id(name))
            terminals[name] = net.cluster_id if net else None
        part = Device(kind, device.parameter("W"), device.parameter("L"), point.x, point.y,
                      terminals["G"])
        box = gate.bbox()
        sd = derived["nsd" if kind == "n" else "psd"]
        wanted = sorted((terminals["S"], terminals["D"]), key=str)

        def probe(x, y):
            net = l2n.probe_net(sd, kdb.Point(x, y))
            return net.cluster_id if net else None

        middle = box.center()
        left, right = probe(box.left - 1, middle.y), probe(box.right + 1, middle.y)
        if sorted((left, right), key=str) == wanted:
            part.left, part.right = left, right
        else:
            below, above = probe(middle.x, box.bottom - 1), probe(middle.x, box.top + 1)
            if sorted((below, above), key=str) != wanted:
                raise CheckError(f"cannot find the diffusion sides of {part}")
            part.left, part.right, part.horizontal = below, above, False
        diffusion = containing(diffusions, middle)
        if diffusion is None:
            raise CheckError(f"no diffusion polygon under the gate of {part}")
        part.box = diffusion.bbox() + box
        part.bottom, part.top = diffusion.bbox().bottom, diffusion.bbox().top
        part.region = kdb.Region(diffusion) + kdb.Region(gate)
        found.append(part)
    lost = [gate for index, gate in enumerate(gates) if index not in placed]
    if lost:
        centre = lost[0].bbox().center()
        raise CheckError(f"poly over diffusion forms no device at {count(len(lost), 'place')}, "
                         f"the first at ({um(centre.x * dbu)}, {um(centre.y * dbu)}) um")
    return found, circuit


# RINGS
def rings_of(layout, top):
    tap = flat(layout, top, "tap")
    nwell = flat(layout, top, "nwell")
    psub = (tap & flat(layout, top, "psdm")) - nwell
    ntap = tap & flat(layout, top, "nsdm") & nwell
    regions = {"psub": psub, "ntap": ntap, "other": tap - psub - ntap}
    rings = []
    for kind, region in regions.items():
        for index, polygon in enumerate(region.merged().each()):
            holes = [kdb.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())]
            rings.append(Ring(kind, index, polygon.bbox(), holes))
    return rings


def encloses(ring, device):
    for hole in ring.holes:
        if hole.bbox().contains(device.box.p1) and hole.bbox().contains(device.box.p2):
            if (device.region - kdb.Region(hole)).is_empty():
                return True
    return False


def overlaps(ring, device):
    for hole in ring.holes:
        if hole.bbox().overlaps(device.box) and not (device.region & kdb.Region(hole)).is_empty():
            return True
    return False


def ring_findings(devices, rings):
    findings = []
    for device in devices:
        right = RIGHT_RING[device.kind]
        wanted = f"a {RING_NAME[right]} ring" if right == "psub" else f"an {RING_NAME[right]} ring"
        closed = [ring for ring in rings if ring.kind == right and encloses(ring, device)]
        if closed:
            # The innermost ring, where rings nest
            inner = min(closed, key=lambda ring: ring.bbox.area())
            device.ring = (inner.kind, inner.index)
            continue
        wrong = [ring for ring in rings if ring.kind != right and encloses(ring, device)]
        if wrong:
            kind = RING_NAME[min(wrong, key=lambda ring: ring.bbox.area()).kind]
            findings.append(f"{device} lies in a ring of {kind}, the wrong kind: it needs {wanted}")
            continue
        if any(ring.kind == right and overlaps(ring, device) for ring in rings):
            findings.append(f"{device} crosses the edge of {wanted}: its gate or diffusion is "
                            "not inside the ring's hole")
            continue
        around = [ring for ring in rings if ring.kind == right
                  and ring.bbox.contains(device.box.p1) and ring.bbox.contains(device.box.p2)]
        if around:
            findings.append(f"{device} lies in an open {RING_NAME[right]} ring (the tap around it "
                            "has no closed hole that holds the device)")
            continue
        findings.append(f"{device} is not enclosed by {wanted}")
    return findings


# ROWS
def bands(devices):
    """Devices in horizontal bands of overlapping diffusion, each sorted by x."""
    found = []
    for device in sorted(devices, key=lambda d: (d.box.bottom, d.box.top)):
        if found and device.box.bottom < found[-1][1]:
            found[-1][0].append(device)
            found[-1][1] = max(found[-1][1], device.box.top)
        else:
            found.append([[device], device.box.top])
    return [sorted(band, key=lambda d: d.x) for band, _ in found]


def links(rows, circuit):
    """Inner nodes of series stacks: a net on the facing sides of two neighbours
    and on no other terminal, pin or label."""
    counts = {net.cluster_id: (net.terminal_count(), net.name or "") for net in circuit.each_net()}
    found = set()
    for row in rows:
        for first, second in zip(row, row[1:]):
            if not (first.horizontal and second.horizontal) or first.right != second.left:
                continue
            count, name = counts.get(first.right, (0, ""))
            if count == 2 and not name:
                found.add(first.right)
    return found


def runs(row):
    found = []
    for device in row:
        if found and found[-1][-1].key() == device.key():
            found[-1].append(device)
        else:
            found.append([device])
    return found


def matched(run, inner):
    """True where two active devices share a source and differ in gate or drain."""
    active = [device for device in run if not device.dummy]
    for first, second in combinations(active, 2):
        shared = ({first.left, first.right} & {second.left, second.right}) - inner - {None}
        for net in shared:
            if first.gate != second.gate or first.other(net) != second.other(net):
                return True
    return False


def row_findings(devices, circuit, report):
    rows = bands(devices)
    inner = links(rows, circuit)
    findings = []
    for row in rows:
        for run in runs(row):
            if not run[0].horizontal or not matched(run, inner):
                continue
            report.matched.append(run)
            first = run[0]
            name = (f"matched row of {len(run)} {KIND_NAME[first.kind]}s W={um(first.w)} L={um(first.l)} "
                    f"at y = {um((first.bottom + first.top) / 2 * report.dbu)} um "
                    f"(x = {um(run[0].x)} to {um(run[-1].x)} um)")
            for side, end in (("left", run[0]), ("right", run[-1])):
                if not end.dummy:
                    findings.append(f"{name} has no end dummy on its {side}")
    return findings


# CHECK
def check(path, verbose=False):
    start = time.perf_counter()
    report = Report(str(path))
    try:
        if kdb is None:
            raise CheckError("the klayout Python module is missing; run with $PYTHON_EXE")
        layout, top = read(path)
        report.dbu = layout.dbu
        l2n, derived = extract(layout, top)
        report.devices, circuit = devices_of(layout, top, l2n, derived)
        rings = rings_of(layout, top)
        report.rings = sum(len(ring.holes) > 0 for ring in rings)
        report.findings += ring_findings(report.devices, rings)
        report.findings += row_findings(report.devices, circuit, report)
        if verbose:
            names = {net.cluster_id: net.expanded_name() for net in circuit.each_net()}
            for device in sorted(report.devices, key=lambda d: (d.y, d.x)):
                print(f"{path}: device {device}, gate {names.get(device.gate)}, "
                      f"sides {names.get(device.left)} {names.get(device.right)}, ring {device.ring}")
            for run in report.matched:
                print(f"{path}: matched row " + " ".join(
                    "D" if device.dummy else names.get(device.gate, "?") for device in run))
    except CheckError as error:
        report.error = str(error)
    except Exception as error:
        report.error = f"{type(error).__name__}: {error}"
    report.seconds = time.perf_counter() - start
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tairo.checks.layout_rules",
        description="Tap rings around every MOS device and end dummies on every matched row.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--verbose", action="store_true", help="list devices and matched rows")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        report = check(path, args.verbose)
        for finding in report.findings:
            print(f"{path}: {finding}")
        print(report.summary())
        if report.error:
            status = 2
        elif report.findings and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
