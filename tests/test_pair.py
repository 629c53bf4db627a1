import pytest

from tairo.layout.drawing import LayoutError
from tairo.primitives.pair import pair, sequence


def test_pattern_and_dummies_follow_parameters():
    assert sequence(2, 1, "ABBA") == "DABBAD"
    assert sequence(4, 2, "ABBA") == "DDABBAABBADD"
    assert sequence(4, 0, "ABBABAAB") == "ABBABAAB"


def test_spice_has_one_device_per_finger():
    primitive = pair(2.0, 1.0, 4, 2, "ABBA", name="pair_case")
    devices = [line for line in primitive.spice.splitlines() if line.startswith("X")]
    assert len(devices) == 2 * 4 + 2 * 2
    assert sum(" gate_a " in line for line in devices) == 4
    assert sum(" gate_b " in line for line in devices) == 4
    assert sum(line.startswith("X") and " source source source " in line for line in devices) == 4
    assert primitive.spice.startswith(".subckt pair_case drain_a drain_b gate_a gate_b source body")


def test_each_side_has_both_orientations():
    primitive = pair(2.0, 1.0, 2, 0, "ABBA")
    row = primitive.drawing
    assert row.devices == 4


def test_eight_fingers_is_the_most():
    sequence(8, 1, "ABBA")
    with pytest.raises(LayoutError, match="1 to 8"):
        sequence(9, 1, "ABBA")


def test_zero_fingers_fails():
    with pytest.raises(LayoutError, match="1 to 8"):
        pair(2.0, 1.0, 0, 1)


def test_length_below_kit_minimum_fails():
    pair(2.0, 0.5, 2, 1)
    with pytest.raises(LayoutError, match="minimum"):
        pair(2.0, 0.14, 2, 1)


def test_width_below_kit_minimum_fails():
    with pytest.raises(LayoutError, match="minimum"):
        pair(0.41, 1.0, 2, 1)


def test_pattern_off_the_common_centroid_fails():
    with pytest.raises(LayoutError, match="centroids"):
        sequence(3, 1, "ABBA")
    with pytest.raises(LayoutError, match="centroids"):
        sequence(4, 1, "AB")


def test_unbalanced_pattern_fails():
    with pytest.raises(LayoutError, match="not 2 each"):
        sequence(2, 1, "AAB")
    with pytest.raises(LayoutError, match="A and B"):
        sequence(2, 1, "ABCA")
    with pytest.raises(LayoutError, match="A and B"):
        sequence(2, 1, "")


def test_garbled_counts_fail():
    with pytest.raises(LayoutError):
        sequence(2.5, 1, "ABBA")
    with pytest.raises(LayoutError):
        sequence(2, -1, "ABBA")
    with pytest.raises(LayoutError):
        sequence(True, 1, "ABBA")
