import re
import shutil

import pytest

from tairo.flow import sizes
from tairo.flow.sizes import SizesError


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


MISSING = object()


def changed(tmp_path, section, key=None, value=MISSING, add=None):
    """The project's sizes file with one key of one section set to a TOML value
    (text), deleted (MISSING), a key added, or the whole section dropped (no key)."""
    lines = sizes.DEFAULT.read_text().splitlines()
    out, current, found = [], None, False
    for line in lines:
        header = re.match(r"^\[(\w+)\]$", line)
        if header:
            current = header.group(1)
            if current == section:
                found = True
                if key is None and add is None:
                    continue
                out.append(line)
                if add:
                    out.append(add)
                continue
        if current == section and key is None and add is None:
            if header is None and line and not line.startswith("#"):
                continue
        if current == section and key and re.match(rf"^{key} = ", line):
            if value is not MISSING:
                out.append(f"{key} = {value}")
            continue
        out.append(line)
    assert found, section
    path = tmp_path / "sizes.toml"
    path.write_text("\n".join(out) + "\n")
    return path


def test_missing_key_fails(tmp_path):
    with pytest.raises(SizesError, match="finger_l is missing"):
        sizes.load(changed(tmp_path, "pair", "finger_l"))


def test_missing_section_fails(tmp_path):
    with pytest.raises(SizesError, match=r"\[shifter\] is missing"):
        sizes.load(changed(tmp_path, "shifter"))


def test_text_for_a_number_fails(tmp_path):
    with pytest.raises(SizesError, match="not a number"):
        sizes.load(changed(tmp_path, "bias", "vant", '"0.8"'))


def test_fraction_for_a_count_fails(tmp_path):
    with pytest.raises(SizesError, match="not int"):
        sizes.load(changed(tmp_path, "pair", "fingers", "8.5"))


def test_negative_and_zero_sizes_fail(tmp_path):
    with pytest.raises(SizesError, match="positive"):
        sizes.load(changed(tmp_path, "row_switch", "w", "-4.0"))
    with pytest.raises(SizesError, match="positive"):
        sizes.load(changed(tmp_path, "row_switch", "w", "0.0"))


def test_zero_dummies_allowed(tmp_path):
    data = sizes.load(changed(tmp_path, "pair", "dummies", "0"))
    assert data["pair"]["dummies"] == 0


def test_unknown_key_fails(tmp_path):
    with pytest.raises(SizesError, match="unknown keys"):
        sizes.load(changed(tmp_path, "shifter", add="width = 3.0"))


def test_column_capacitor_is_read():
    column = sizes.load()["column_capacitor"]
    assert column["fingers"] >= 1 and column["finger_w"] > 0 and column["finger_l"] > 0


@pytest.mark.parametrize("key", ["finger_w", "finger_l", "fingers"])
def test_column_capacitor_key_missing_fails(tmp_path, key):
    with pytest.raises(SizesError, match=rf"\[column_capacitor\] {key} is missing"):
        sizes.load(changed(tmp_path, "column_capacitor", key))


@pytest.mark.parametrize("key, value", [
    ("fingers", "0"),
    ("fingers", "-16"),
    ("finger_w", "0.0"),
    ("finger_l", "-20.0"),
])
def test_column_capacitor_non_positive_fails(tmp_path, key, value):
    with pytest.raises(SizesError, match=r"\[column_capacitor\] .* must be positive"):
        sizes.load(changed(tmp_path, "column_capacitor", key, value))


def test_column_capacitor_section_missing_fails(tmp_path):
    with pytest.raises(SizesError, match=r"\[column_capacitor\] is missing"):
        sizes.load(changed(tmp_path, "column_capacitor"))


def test_one_column_capacitor_finger_is_allowed(tmp_path):
    path = changed(tmp_path, "column_capacitor", "fingers", "1")
    assert sizes.load(path)["column_capacitor"]["fingers"] == 1
