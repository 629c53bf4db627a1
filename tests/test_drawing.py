import klayout.db as kdb
import pytest

from tairo.layout import magic
from tairo.layout.drawing import Drawing, LayoutError


def child_drawing(name="child"):
    child = Drawing(name)
    child.finger("n", 1000, 500, 0, 0)
    child.port("a", "metal3", 0, 2000, 400, 2400)
    return child


def test_child_is_defined_before_its_parent():
    child = child_drawing()
    middle = Drawing("middle")
    middle.place(child, 0, 0, "xchild")
    top = Drawing("top")
    top.place(middle, 10000, 0, "xmiddle")
    top.place(child, 0, 20000, "xchild")
    text = top.tcl("out.gds")
    order = [text.index(f"cellname create {name}") for name in ("child", "middle", "top")]
    assert order == sorted(order)
    assert text.count("cellname create child") == 1
    assert "getcell middle child 0 0 parent 2000 0" in text


def test_port_box_is_kept():
    child = child_drawing()
    assert child.boxes["a"] == ("metal3", 0, 2000, 400, 2400)


def test_two_cells_of_one_name_fail():
    top = Drawing("top")
    top.place(child_drawing(), 0, 0, "x1")
    with pytest.raises(LayoutError, match="already named child"):
        top.place(child_drawing(), 0, 10000, "x2")


def test_off_grid_place_fails():
    with pytest.raises(LayoutError, match="off grid"):
        Drawing("top").place(child_drawing(), 3, 0, "x1")


def test_magic_writes_the_hierarchy(tmp_path):
    child = child_drawing()
    top = Drawing("top")
    top.place(child, 0, 0, "xleft")
    top.place(child, 10000, 0, "xright")
    gds = tmp_path / "top.gds"
    magic.run(top.tcl(str(gds)), tmp_path)
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell("top")
    children = sorted(layout.cell(i.cell_index).name for i in cell.each_inst())
    assert children == ["child", "child"]
    origins = sorted(i.trans.disp.x * layout.dbu for i in cell.each_inst())
    assert origins == pytest.approx([0.0, 10.0])


def test_extent_holds_shapes_and_placed_cells():
    child = child_drawing()
    assert child.extent == (0, 2000, 400, 2400)
    top = Drawing("top")
    top.rect("metal1", -1000, 0, 0, 500)
    top.place(child, 5000, 10000, "x1")
    assert top.extent == (-1000, 0, 5400, 12400)


def test_empty_cell_cannot_be_placed():
    with pytest.raises(LayoutError, match="no shapes"):
        Drawing("top").place(Drawing("empty"), 0, 0, "x1")
