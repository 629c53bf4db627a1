import re

import pytest

from tairo.layout import magic
from tairo.layout.drawing import GRID, FingerShape, LayoutError, MODEL

CASES = [("n", 50000, 8000), ("n", 2000, 4000), ("n", 4000, 500), ("n", 10000, 2000),
         ("p", 10000, 8000), ("p", 7000, 1000),
         ("n", 550, 20000), ("n", 10000, 1000), ("p", 4000, 2000)]


def generated(tmp_path):
    lines = ["drc off", "snap internal"]
    for index, (kind, w, l) in enumerate(CASES):
        lines.append(f"set cell [magic::gencell_makecell sky130::{MODEL[kind]} w {w / 1000:g} "
                     f"l {l / 1000:g} m 1 nf 1 guard 0 topc 1 botc 0 full_metal 1]")
        lines.append("load $cell")
        lines.append(f"save case{index}")
    lines.append("quit -noprompt")
    magic.run("\n".join(lines) + "\n", tmp_path)
    shapes = []
    for index in range(len(CASES)):
        text = (tmp_path / f"case{index}.mag").read_text()
        layers = {}
        layer = None
        # Magic writes a cell with no 5 nm coordinate in 10 nm units and no magscale line
        unit = 2 * GRID
        for line in text.splitlines():
            found = re.match(r"magscale (\d+) (\d+)", line)
            if found:
                unit = 2 * GRID * int(found.group(1)) // int(found.group(2))
                continue
            found = re.match(r"<< (\w+) >>", line)
            if found:
                layer = found.group(1)
                continue
            if line.startswith("rect ") and layer:
                layers.setdefault(layer, []).append([int(v) * unit for v in line.split()[1:]])
        shapes.append(layers)
    return shapes


@pytest.fixture(scope="module")
def magic_shapes(tmp_path_factory):
    return generated(tmp_path_factory.mktemp("geometry"))


@pytest.mark.parametrize("index", range(len(CASES)))
def test_finger_shape_matches_magic(magic_shapes, index):
    kind, w, l = CASES[index]
    shape = FingerShape(kind, w, l)
    layers = magic_shapes[index]
    channel = layers["nmos" if kind == "n" else "pmos"][0]
    assert channel == [-l // 2, shape.diff_bottom, l // 2, shape.diff_top]
    metal = layers["metal1"]
    right_strip = max(r[2] for r in metal)
    assert right_strip == shape.strip_outer
    assert min(r[0] for r in metal if r[0] >= l // 2) == shape.strip_inner
    pad = max(r[3] for r in metal)
    assert pad == shape.pad_top
    assert min(r[1] for r in metal if r[1] > shape.diff_top) == shape.pad_bottom


def test_wrong_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(LayoutError, match="start-up file"):
        magic.rcfile()
