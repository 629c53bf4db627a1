import pytest

from tairo.layout import Drawing, LayoutError
from tairo.row import Finger, Row


def stack(nets, gate="g"):
    return [Finger("n", 2.0, 4.0, gate, upper, lower) for upper, lower in zip(nets, nets[1:])]


def test_links_join_a_series_stack_without_buses():
    row = Row(stack(["top", "a", "b", "vss"]), "vss", links=["a", "b"])
    assert list(row.diff_buses) == ["top", "vss"]
    assert row.pairs == {"a": 0, "b": 1}
    drawing = Drawing("stack")
    row.draw(drawing)
    assert drawing.devices == 3


def test_link_across_one_finger_fails():
    fingers = stack(["top", "a"]) + stack(["b", "c"]) + stack(["a", "vss"])
    with pytest.raises(LayoutError, match="neighbouring"):
        Row(fingers, "vss", links=["a"])


def test_link_on_sides_that_do_not_face_fails():
    fingers = [Finger("n", 2.0, 4.0, "g", "a", "top"), Finger("n", 2.0, 4.0, "g", "vss", "a")]
    with pytest.raises(LayoutError, match="facing"):
        Row(fingers, "vss", links=["a"])


def test_link_on_three_sides_fails():
    fingers = stack(["top", "a", "vss"]) + [Finger("n", 2.0, 4.0, "g", "a", "vss")]
    with pytest.raises(LayoutError, match="on 3 finger sides"):
        Row(fingers, "vss", links=["a"])


def test_missing_link_fails():
    with pytest.raises(LayoutError, match="on 0 finger sides"):
        Row(stack(["top", "a", "vss"]), "vss", links=["absent"])


def test_link_on_a_gate_fails():
    fingers = stack(["top", "a", "vss"])
    fingers[0].gate = "a"
    with pytest.raises(LayoutError, match="gate"):
        Row(fingers, "vss", links=["a"])
