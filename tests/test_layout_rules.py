import shlex
from pathlib import Path

import klayout.db as kdb
import pytest

from tairo.checks import layout_rules

from tairo.layout import magic
from tairo.checks.layout_rules import DRAWN, LABELS, check
from tairo.primitives.pair import pair

CASES = Path(__file__).parent / "cases" / "layout_rules"

# Drawing of a test finger, in nm
DIFF_EXTENSION = 500
FINGER_GAP = 600
POLY_OVERHANG = 150
HEAD_HEIGHT = 400
CUT = 170
PAD = 330
STUB = 300
BUS = 400
BUS_PITCH = 800
BUS_CLEARANCE = 1200
IMPLANT_GROWTH = 125
WELL_GROWTH = 300


def nm(text):
    return int(round(float(text) * 1000))


class Case:
    """A layout drawn from a case file of tests/cases/layout_rules."""

    def __init__(self, path):
        self.name = path.stem
        self.shapes = []
        self.labels = []
        self.expected = []
        fingers = []
        ports = []
        statements = []
        for line in path.read_text().splitlines():
            words = shlex.split(line, comments=True)
            if not words:
                continue
            if words[0] == "finger":
                fingers.append(words[1:])
            elif words[0] == "ports":
                ports += words[1:]
            elif words[0] == "expect":
                self.expected.append(line.split("expect", 1)[1].strip())
            elif words[0] in ("ring", "nwell", "box"):
                statements.append(words)
            else:
                raise ValueError(f"{path.name}: unknown statement {words[0]}")
        if fingers:
            self.row(fingers, ports)
        for words in statements:
            getattr(self, words[0])(*words[1:])

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def bbox(self):
        box = kdb.Box()
        for _, shape in self.shapes:
            box += shape
        return box

    # ROW
    def row(self, fingers, ports):
        parsed = []
        for words in fingers:
            kind = words[0]
            options = dict(word.split("=", 1) for word in words[1:])
            parsed.append((kind, nm(options["w"]), nm(options["l"]), options["gate"],
                           options["left"], options["right"], nm(options.get("space", "0"))))
        gate_nets, diff_nets = [], []
        for _, _, _, gate, left, right, _ in parsed:
            if gate not in gate_nets:
                gate_nets.append(gate)
            for net in (left, right):
                if net not in diff_nets:
                    diff_nets.append(net)
        top = max(w for _, w, *_ in parsed) + POLY_OVERHANG + HEAD_HEIGHT
        gate_bus = {net: top + BUS_CLEARANCE + index * BUS_PITCH for index, net in enumerate(gate_nets)}
        diff_bus = {net: -BUS_CLEARANCE - index * BUS_PITCH for index, net in enumerate(diff_nets)}
        x = 0
        stubs = []
        for index, (kind, w, l, gate, left, right, space) in enumerate(parsed):
            if index:
                x += parsed[index - 1][2] // 2 + 2 * DIFF_EXTENSION + FINGER_GAP + l // 2 + space
            self.finger(kind, w, l, x, gate, left, right, gate_bus, diff_bus, stubs)
        start = -2 * DIFF_EXTENSION
        joins = [net for net in gate_nets if net in diff_bus]
        left_end = start - 1000 - len(joins) * BUS_PITCH
        right_end = x + parsed[-1][2] // 2 + 2 * DIFF_EXTENSION
        for y in list(gate_bus.values()) + list(diff_bus.values()):
            self.rect("met2", left_end, y - BUS // 2, right_end, y + BUS // 2)
        for index, net in enumerate(joins):
            join_x = start - 800 - index * BUS_PITCH
            for y in (gate_bus[net], diff_bus[net]):
                self.square("via2", join_x, y, 280)
                self.square("met3", join_x, y, 380)
            self.rect("met3", join_x - 190, diff_bus[net], join_x + 190, gate_bus[net])
        for net in ports:
            y = diff_bus.get(net, gate_bus.get(net))
            self.labels.append(("met2", net, left_end + 200, y))

    def finger(self, kind, w, l, x, gate, left, right, gate_bus, diff_bus, stubs):
        half = l // 2
        self.rect("diff", x - half - DIFF_EXTENSION, 0, x + half + DIFF_EXTENSION, w)
        self.rect("nsdm" if kind == "n" else "psdm", x - half - DIFF_EXTENSION - IMPLANT_GROWTH,
                  -IMPLANT_GROWTH, x + half + DIFF_EXTENSION + IMPLANT_GROWTH, w + IMPLANT_GROWTH)
        self.rect("poly", x - half, -POLY_OVERHANG, x + half, w + POLY_OVERHANG)
        head = max(half, 200)
        self.rect("poly", x - head, w + POLY_OVERHANG, x + head, w + POLY_OVERHANG + HEAD_HEIGHT)
        contact_y = w + POLY_OVERHANG + HEAD_HEIGHT // 2
        self.contact(x, contact_y, gate_bus[gate])
        for side, net in ((-1, left), (1, right)):
            self.contact(x + side * (half + DIFF_EXTENSION // 2), w // 2, diff_bus[net])

    def contact(self, x, y, bus_y):
        self.square("licon", x, y, CUT)
        self.square("li1", x, y, PAD)
        self.square("mcon", x, y, CUT)
        self.rect("met1", x - STUB // 2, y, x + STUB // 2, bus_y)
        self.square("met1", x, y, PAD)
        self.square("met1", x, bus_y, PAD)
        self.square("via", x, bus_y, 260)

    # RINGS AND WELLS
    def ring(self, kind, *options):
        options = dict(word.split("=", 1) for word in options)
        width = nm(options.get("width", "0.5"))
        if "inner" in options:
            x1, y1, x2, y2 = (nm(value) for value in options["inner"].split(","))
        else:
            clearance = nm(options.get("clearance", "1"))
            box = self.bbox().enlarged(clearance)
            x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
        outer = (x1 - width, y1 - width, x2 + width, y2 + width)
        sides = {
            "bottom": (outer[0], outer[1], outer[2], y1),
            "top": (outer[0], y2, outer[2], outer[3]),
            "left": (outer[0], outer[1], x1, outer[3]),
            "right": (x2, outer[1], outer[2], outer[3]),
        }
        gap = options.get("gap")
        gap_width = nm(options.get("gap_width", "0.5"))
        implant = "psdm" if kind == "psub" else "nsdm"
        for name, (sx1, sy1, sx2, sy2) in sides.items():
            grown = (sx1 - IMPLANT_GROWTH, sy1 - IMPLANT_GROWTH, sx2 + IMPLANT_GROWTH, sy2 + IMPLANT_GROWTH)
            self.rect(implant, *grown)
            if kind == "ntap":
                self.rect("nwell", sx1 - WELL_GROWTH, sy1 - WELL_GROWTH, sx2 + WELL_GROWTH, sy2 + WELL_GROWTH)
            if name != gap:
                self.rect("tap", sx1, sy1, sx2, sy2)
            elif name in ("left", "right"):
                middle = (sy1 + sy2) // 2
                self.rect("tap", sx1, sy1, sx2, middle - gap_width // 2)
                self.rect("tap", sx1, middle - gap_width // 2 + gap_width, sx2, sy2)
            else:
                middle = (sx1 + sx2) // 2
                self.rect("tap", sx1, sy1, middle - gap_width // 2, sy2)
                self.rect("tap", middle - gap_width // 2 + gap_width, sy1, sx2, sy2)

    def nwell(self):
        box = self.bbox().enlarged(500)
        self.rect("nwell", box.left, box.bottom, box.right, box.top)

    def box(self, layer, *values):
        self.rect(layer, *(nm(value) for value in values))

    def write(self, directory):
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        for layer, box in self.shapes:
            cell.shapes(layout.layer(*DRAWN[layer])).insert(box)
        for layer, text, x, y in self.labels:
            cell.shapes(layout.layer(*LABELS[layer])).insert(kdb.Text(text, x, y))
        path = Path(directory) / f"{self.name}.gds"
        layout.write(str(path))
        return path


def case_files():
    return sorted(path for path in CASES.glob("*.txt") if path.name != "README.txt")


# CASES
@pytest.mark.parametrize("path", case_files(), ids=lambda path: path.stem)
def test_case(path, tmp_path):
    case = Case(path)
    assert case.expected, f"{path.name} states no expectation"
    report = check(case.write(tmp_path))
    assert not report.error, report.error
    if case.expected == ["pass"]:
        assert report.passed, report.findings
        assert report.devices
        return
    assert len(report.findings) == len(case.expected), report.findings
    for expected, finding in zip(case.expected, report.findings):
        assert expected in finding


def test_cases_cover_the_brief():
    names = {path.stem for path in case_files()}
    assert {"ringed_nfet", "nfet_without_ring", "nfet_in_ntap_ring", "ringed_pfet", "open_ring",
            "row_with_dummies", "row_without_left_dummy", "row_without_right_dummy",
            "capacitor_row"} <= names


def test_passing_row_is_found_as_matched(tmp_path):
    report = check(Case(CASES / "row_with_dummies.txt").write(tmp_path))
    assert report.passed
    assert [len(run) for run in report.matched] == [6]
    assert sum(device.dummy for device in report.devices) == 2


def test_capacitor_and_stack_rows_are_not_matched(tmp_path):
    for name in ("capacitor_row", "series_stack"):
        report = check(Case(CASES / f"{name}.txt").write(tmp_path))
        assert report.passed and not report.matched, name


# FAILURES
def run(argv, capsys):
    status = layout_rules.main([str(item) for item in argv])
    return status, capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    status, out = run([tmp_path / "absent.gds"], capsys)
    assert status == 2
    assert "ERROR" in out and "no such file" in out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    status, out = run([path], capsys)
    assert status == 2
    assert "unreadable GDS" in out


def test_truncated_file_fails(tmp_path, capsys):
    whole = Case(CASES / "ringed_nfet.txt").write(tmp_path)
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:-200])
    status, out = run([path], capsys)
    assert status == 2
    assert "ERROR" in out


def cannot_check(layout, path, capsys, says):
    layout.write(str(path))
    status, out = run([path], capsys)
    assert status == 2
    assert says in out


def test_empty_layout_fails(tmp_path, capsys):
    layout = kdb.Layout()
    layout.create_cell("empty")
    cannot_check(layout, tmp_path / "empty.gds", capsys, "no shapes on the layers the check reads")


def test_layout_without_cells_fails(tmp_path, capsys):
    cannot_check(kdb.Layout(), tmp_path / "no_cells.gds", capsys, "no top cell")


def test_layout_on_other_layers_only_fails(tmp_path, capsys):
    layout = kdb.Layout()
    cell = layout.create_cell("other")
    cell.shapes(layout.layer(235, 4)).insert(kdb.Box(0, 0, 1000, 1000))
    cannot_check(layout, tmp_path / "other.gds", capsys, "no shapes on the layers the check reads")


def test_two_top_cells_fail(tmp_path, capsys):
    layout = kdb.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*DRAWN["met1"])).insert(kdb.Box(0, 0, 1000, 1000))
    cannot_check(layout, tmp_path / "two.gds", capsys, "2 top cells")


def test_finding_and_pass_give_one_status(tmp_path, capsys):
    good = Case(CASES / "ringed_nfet.txt").write(tmp_path)
    bad = Case(CASES / "nfet_without_ring.txt").write(tmp_path)
    for order in ([good, bad], [bad, good]):
        status, out = run(order, capsys)
        assert status == 1
        assert out.count("PASS") == 1 and out.count("FAIL") == 1
    status, out = run([good], capsys)
    assert status == 0
    status, out = run([tmp_path / "absent.gds", bad], capsys)
    assert status == 2


def test_no_gds_is_a_usage_error(capsys):
    with pytest.raises(SystemExit) as exit_info:
        layout_rules.main([])
    assert exit_info.value.code != 0


# MAGIC LAYOUTS
@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    magic.rcfile()
    directory = tmp_path_factory.mktemp("pairs")
    found = {}
    for name, dummies in (("pair_dummies", 1), ("pair_bare", 0)):
        primitive = pair(2.0, 1.0, 2, dummies, "ABBA", name=name)
        gds = directory / f"{name}.gds"
        magic.run(primitive.tcl(str(gds)), directory / name)
        found[name] = gds
    return found


def test_drawn_pair_passes(pair_gds):
    report = check(pair_gds["pair_dummies"])
    assert report.passed, report.error or report.findings
    assert len(report.devices) == 6 and len(report.matched) == 1


def test_drawn_pair_without_dummies_fails_at_both_ends(pair_gds):
    report = check(pair_gds["pair_bare"])
    assert not report.error
    assert len(report.findings) == 2
    assert "4 nfets W=2 L=1" in report.findings[0] and report.findings[0].endswith("on its left")
    assert report.findings[1].endswith("on its right")


def test_drawn_pair_without_its_ring_fails(pair_gds, tmp_path):
    layout = kdb.Layout()
    layout.read(str(pair_gds["pair_dummies"]))
    top = layout.top_cell()
    top.flatten(True)
    top.shapes(layout.find_layer(*DRAWN["tap"])).clear()
    path = tmp_path / "pair_without_ring.gds"
    layout.write(str(path))
    report = check(path)
    assert len(report.findings) == 6
    assert all("is not enclosed by a psub tap ring" in finding for finding in report.findings)


def draw(path, boxes):
    layout = kdb.Layout()
    cell = layout.create_cell("drawn")
    for layer, box in boxes:
        cell.shapes(layout.layer(*DRAWN[layer])).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


def test_gate_without_both_diffusion_sides_fails(tmp_path):
    path = draw(tmp_path / "half_gate.gds", [("diff", (0, 0, 2000, 2000)), ("poly", (1500, -200, 2500, 2200))])
    report = check(path)
    assert "poly over diffusion forms no device at 1 place" in report.error


def test_rotated_device_is_ringed_but_not_put_in_rows(tmp_path):
    ring = [("tap", box) for box in ((-3000, -3000, 5000, -2500), (-3000, 4500, 5000, 5000),
                                     (-3000, -3000, -2500, 5000), (4500, -3000, 5000, 5000))]
    ring += [("psdm", (-3200, -3200, 5200, 5200))]
    path = draw(tmp_path / "rotated.gds", ring + [("diff", (0, 0, 2000, 2000)),
                                                 ("poly", (-200, 500, 2200, 1500))])
    report = check(path)
    assert report.passed, report.error or report.findings
    assert [device.horizontal for device in report.devices] == [False]
    assert "1 rotated device not checked for dummies" in report.summary()


def test_mim_contact_joins_metal4_alone(tmp_path):
    layout = kdb.Layout()
    cell = layout.create_cell("mim")
    boxes = [("met3", (0, 0, 10000, 10000)), ("capm", (1000, 1000, 9000, 9000)),
             ("via3", (4000, 4000, 4200, 4200)), ("met4", (3000, 3000, 7000, 7000)),
             ("met3", (20000, 0, 22000, 2000)), ("via3", (20900, 900, 21100, 1100)),
             ("met4", (20000, 0, 22000, 2000))]
    for layer, box in boxes:
        cell.shapes(layout.layer(*DRAWN[layer])).insert(kdb.Box(*box))
    for layer, text, x, y in (("met3", "bottom", 500, 500), ("met4", "top", 5000, 5000),
                              ("met3", "a", 20100, 100), ("met4", "b", 21900, 1900)):
        cell.shapes(layout.layer(*LABELS[layer])).insert(kdb.Text(text, x, y))
    path = tmp_path / "mim.gds"
    layout.write(str(path))
    l2n, _ = layout_rules.extract(*layout_rules.read(path))
    names = sorted(net.name for net in l2n.netlist().top_circuit().each_net() if net.name)
    assert names == ["a,b", "bottom", "top"]
