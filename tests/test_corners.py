from pathlib import Path

import pytest

from tairo.flow.corners import (CornerError, cap, corners, deck_lines, model_library, study_corners,
                           supply)


def test_reads_the_six_corners_of_the_specification():
    found = corners()
    assert list(found) == ["tt_m40", "tt_85", "ss_m40", "ss_85", "ff_m40", "ff_85"]
    assert found["ss_m40"] == ("ss", -40)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CornerError, match="cannot read"):
        corners(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, reason", [
    ("[[corner]\n", "not valid TOML"),
    ('kind = "analog"\n', "no corners"),
    ('[[corner]]\nname = "tt_85"\ntemp = 85\n', "no process"),
])
def test_garbled_limits_file_fails(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=reason):
        corners(path)


def test_deck_lines_name_the_kit_library():
    assert deck_lines("ff", 85) == f".lib {model_library()} ff\n.temp 85\n"


def test_kit_not_on_this_machine_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(CornerError, match="missing"):
        model_library()


def test_room_point_joins_the_specification_corners():
    found = study_corners()
    assert found["tt_27"] == ("tt", 27)
    assert set(corners()) < set(found)


def test_supply_of_a_corner_and_of_the_room_point():
    assert supply("ss_m40") == 1.8
    assert supply("tt_27") == 1.8


@pytest.mark.parametrize("text, reason", [
    ('[[corner]]\nname = "tt_m40"\nprocess = "tt"\ntemp = -40\n', "no positive vdd"),
    ('[[corner]]\nname = "tt_m40"\nprocess = "tt"\ntemp = -40\nvdd = 0\n', "no positive vdd"),
    ('[[corner]]\nname = "ff_85"\nprocess = "ff"\ntemp = 85\nvdd = 1.8\n', "no corner tt_m40"),
])
def test_supply_missing_or_garbled_fails(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=reason):
        supply("tt_m40", path)


def test_cap_corners_of_the_specification():
    assert [cap(name) for name in ("tt_m40", "ss_85", "ff_m40")] == ["typ", "high", "low"]
    primitives = Path(__file__).resolve().parent.parent / "signoff" / "primitives.limits.toml"
    assert [cap(name, primitives) for name in ("tt_85", "ss_m40", "ff_85")] == ["typ", "high", "low"]


@pytest.mark.parametrize("text, reason", [
    ('[[corner]]\nname = "tt_m40"\ncap = "nominal"\n', "none of typ"),
    ('[[corner]]\nname = "ff_85"\ncap = "low"\n', "no corner tt_m40"),
    ('[[corner]\nname = ', "not valid TOML"),
])
def test_cap_missing_or_garbled_fails(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=reason):
        cap("tt_m40", path)


def test_cap_of_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(CornerError, match="cannot read"):
        cap("tt_m40", tmp_path / "absent.toml")
