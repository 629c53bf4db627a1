import shutil

import pytest

from tairo import sizes
from tairo.sizes import SizesError


def test_project_sizes_load():
    data = sizes.load()
    assert data["pair"]["fingers"] <= 8
    assert data["load"]["m6_finger_w"] == data["load"]["m7_finger_w"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizesError, match="cannot read"):
        sizes.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[pair\nfinger_w = 2\n")
    with pytest.raises(SizesError, match="not valid TOML"):
        sizes.load(path)


def edited(tmp_path, old, new):
    path = tmp_path / "sizes.toml"
    text = sizes.DEFAULT.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_missing_key_fails(tmp_path):
    with pytest.raises(SizesError, match="finger_l is missing"):
        sizes.load(edited(tmp_path, "finger_l = 8.0\nfingers = 8", "fingers = 8"))


def test_missing_section_fails(tmp_path):
    with pytest.raises(SizesError, match=r"\[shifter\] is missing"):
        sizes.load(edited(tmp_path, "[shifter]\nfinger_w = 10.0\nfinger_l = 2.0\nfingers = 8\n", ""))


def test_text_for_a_number_fails(tmp_path):
    with pytest.raises(SizesError, match="not a number"):
        sizes.load(edited(tmp_path, "vant = 0.8", 'vant = "0.8"'))


def test_fraction_for_a_count_fails(tmp_path):
    with pytest.raises(SizesError, match="not int"):
        sizes.load(edited(tmp_path, "fingers = 8", "fingers = 8.5"))


def test_negative_and_zero_sizes_fail(tmp_path):
    with pytest.raises(SizesError, match="positive"):
        sizes.load(edited(tmp_path, "w = 4.0", "w = -4.0"))
    with pytest.raises(SizesError, match="positive"):
        sizes.load(edited(tmp_path, "w = 4.0", "w = 0.0"))


def test_zero_dummies_allowed(tmp_path):
    data = sizes.load(edited(tmp_path, "dummies = 1\npattern = \"ABBA\"\n\n# M3c",
                             "dummies = 0\npattern = \"ABBA\"\n\n# M3c"))
    assert data["pair"]["dummies"] == 0


def test_unknown_key_fails(tmp_path):
    with pytest.raises(SizesError, match="unknown keys"):
        sizes.load(edited(tmp_path, "[shifter]\n", "[shifter]\nwidth = 3.0\n"))


COLUMN_CAPACITOR = "[column_capacitor]\nfinger_w = 50.0\nfinger_l = 20.0\nfingers = 16\n"


def test_column_capacitor_is_read():
    column = sizes.load()["column_capacitor"]
    assert column["fingers"] * column["finger_w"] * column["finger_l"] == pytest.approx(16000)


@pytest.mark.parametrize("key", ["finger_w", "finger_l", "fingers"])
def test_column_capacitor_key_missing_fails(tmp_path, key):
    lines = [line for line in COLUMN_CAPACITOR.splitlines(keepends=True)
             if not line.startswith(key + " ")]
    with pytest.raises(SizesError, match=rf"\[column_capacitor\] {key} is missing"):
        sizes.load(edited(tmp_path, COLUMN_CAPACITOR, "".join(lines)))


@pytest.mark.parametrize("old, new", [
    ("fingers = 16", "fingers = 0"),
    ("fingers = 16", "fingers = -16"),
    ("finger_w = 50.0", "finger_w = 0.0"),
    ("finger_l = 20.0", "finger_l = -20.0"),
])
def test_column_capacitor_non_positive_fails(tmp_path, old, new):
    text = COLUMN_CAPACITOR.replace(old, new)
    with pytest.raises(SizesError, match=r"\[column_capacitor\] .* must be positive"):
        sizes.load(edited(tmp_path, COLUMN_CAPACITOR, text))


def test_column_capacitor_section_missing_fails(tmp_path):
    with pytest.raises(SizesError, match=r"\[column_capacitor\] is missing"):
        sizes.load(edited(tmp_path, COLUMN_CAPACITOR, ""))


def test_one_column_capacitor_finger_is_allowed(tmp_path):
    text = COLUMN_CAPACITOR.replace("fingers = 16", "fingers = 1")
    assert sizes.load(edited(tmp_path, COLUMN_CAPACITOR, text))["column_capacitor"]["fingers"] == 1
