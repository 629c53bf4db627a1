import pytest

from tairo.primitives.guard_ring import CONTACT_PITCH, CONTACT_RUN, segments
from tairo.layout.drawing import Drawing, LayoutError
from tairo.layout.row import Finger, Row, stacked, trunks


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


def tall(l, count=4):
    return [Finger("n", 50.0, l, "g", "vss", "vss") for _ in range(count)]


@pytest.mark.parametrize("l, every", [(12.3, 2), (12.35, 1), (14.0, 1), (20.0, 1)])
def test_long_fingers_get_a_tap_stripe_on_both_sides(l, every):
    # An end finger reaches the ring beyond its outer side while L + 2.68 um < 15 um
    row = Row(tall(l), "vss")
    assert row.taps_every == every
    assert len(row.stripes) == 3 // every


def test_short_tall_fingers_share_a_stripe_by_two():
    assert Row(tall(10.0), "vss").taps_every == 2


def test_finger_out_of_reach_from_both_sides_fails():
    assert Row(tall(28.6), "vss").taps_every == 1
    with pytest.raises(LayoutError, match="out of a tap's reach"):
        Row(tall(28.7), "vss")


# CONTACTED PIECES OF TAPS
def test_short_tap_is_contacted_whole():
    assert segments(0, 1500) == [(0, 1500)]


def test_long_tap_is_contacted_at_both_ends_and_along():
    pieces = segments(0, 100000)
    assert pieces[0][0] == 0 and pieces[-1][1] == 100000
    assert all(high - low == CONTACT_RUN for low, high in pieces)
    gaps = [next_low - high for (_, high), (next_low, _) in zip(pieces, pieces[1:])]
    assert max(gaps) <= CONTACT_PITCH
    assert all(gap >= 0 for gap in gaps)


def test_tap_just_over_two_runs_gets_two_pieces():
    pieces = segments(0, 2 * CONTACT_RUN + 10)
    assert len(pieces) == 2 and pieces[0][0] == 0 and pieces[-1][1] == 2 * CONTACT_RUN + 10


def fingers_on(count, w, nets):
    """Fingers of width w whose sides carry `count` distinct nets."""
    return [Finger("p", w, 4.0, "g", nets[index], nets[index + 1]) for index in range(count)]


def test_ring_reach_grows_with_the_buses():
    few = Row(fingers_on(2, 10.0, ["a", "b", "c"]), "vdd")
    many = Row(fingers_on(10, 10.0, [f"n{index}" for index in range(11)]), "vdd")
    assert few.ring_reach() < many.ring_reach()
    # Each bus below the fingers moves the bottom side down by one pitch, half of
    # which the worst point takes
    more = Row(fingers_on(11, 10.0, [f"n{index}" for index in range(12)]), "vdd")
    assert more.ring_reach() - many.ring_reach() == pytest.approx(400, abs=1)


def test_fingers_under_the_stripe_height_get_stripes_when_the_ring_is_out_of_reach():
    nets = [f"n{index}" for index in range(15)]
    row = Row(fingers_on(14, 20.0, nets), "vdd")
    assert row.ring_reach() > 15000 - 500
    assert row.stripes
    # The same fingers with few buses keep the ring alone
    row = Row(fingers_on(2, 20.0, ["a", "b", "a"]), "vdd")
    assert row.ring_reach() <= 15000 - 500
    assert not row.stripes


# TRUNKS
def two_rows():
    lower = stacked([Finger("n", 2.0, 1.0, "a", "vss", "b")], "vss", 1000)
    upper = stacked([Finger("n", 2.0, 1.0, "a", "b", "vss")], "vss", lower.ring_outer[3] + 3000)
    return [lower, upper]


def test_trunk_labelled_below_runs_from_the_bottom_to_the_top():
    drawing = Drawing("rows")
    placed = two_rows()
    top = placed[1].ring_outer[3] + 1500
    trunks(drawing, ["a", "b", "vss"], ["a", "vss"], 0, placed, top, below=["a"], bottom=0)
    assert drawing.ports == ["a", "vss"]
    assert drawing.boxes["a"] == ("metal3", -200, 0, 200, 400)
    assert drawing.boxes["vss"] == ("metal3", 1800, top - 200, 2200, top + 200)
    assert f"box values -40 0 40 {(top + 200) // 5}" in drawing.lines


def test_trunk_labelled_below_without_a_bottom_fails():
    with pytest.raises(LayoutError, match="need a bottom"):
        trunks(Drawing("rows"), ["a"], ["a"], 0, two_rows(), 20000, below=["a"])


def test_trunk_labelled_below_that_is_no_port_fails():
    with pytest.raises(LayoutError, match="b is labelled below but is no port"):
        trunks(Drawing("rows"), ["a", "b"], ["a"], 0, two_rows(), 20000, below=["b"], bottom=0)
