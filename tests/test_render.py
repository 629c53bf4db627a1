import klayout.db as kdb
import pytest

from tairo.flow import render
from tairo.flow.render import RenderError


def layout(path, tops=1):
    drawing = kdb.Layout()
    for index in range(tops):
        cell = drawing.create_cell(f"top{index}")
        cell.shapes(drawing.layer(68, 20)).insert(kdb.Box(0, 0, 20000, 10000))
        cell.shapes(drawing.layer(70, 20)).insert(kdb.Box(5000, 2000, 6000, 8000))
    drawing.write(str(path))
    return path


def test_renders_a_small_picture_of_the_cell_aspect(tmp_path):
    png = tmp_path / "cell.png"
    size = render.render(layout(tmp_path / "cell.gds"), png, width=400)
    assert 0 < size == png.stat().st_size < render.MAX_BYTES
    image = png.read_bytes()
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(image[16:20], "big"), int.from_bytes(image[20:24], "big")
    assert (width, height) == (400, 210)


def test_picture_just_past_the_size_limit_fails(tmp_path, monkeypatch):
    gds = layout(tmp_path / "cell.gds")
    size = render.render(gds, tmp_path / "first.png", width=400)
    monkeypatch.setattr(render, "MAX_BYTES", size)
    assert render.render(gds, tmp_path / "inside.png", width=400) == size
    monkeypatch.setattr(render, "MAX_BYTES", size - 1)
    with pytest.raises(RenderError, match="over the"):
        render.render(gds, tmp_path / "past.png", width=400)
    assert not (tmp_path / "past.png").exists()


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RenderError, match="no such GDS"):
        render.render(tmp_path / "absent.gds", tmp_path / "absent.png")


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(RenderError, match="2 top cells"):
        render.render(layout(tmp_path / "two.gds", tops=2), tmp_path / "two.png")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(RenderError, match="cannot read"):
        render.render(path, tmp_path / "garbled.png")


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(render, "lay", None)
    with pytest.raises(RenderError, match="klayout module is missing"):
        render.render(layout(tmp_path / "cell.gds"), tmp_path / "cell.png")


def test_command_fails_without_a_picture(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit_info:
        render.main([str(tmp_path / "absent.gds"), str(tmp_path / "absent.png")])
    assert "no such GDS" in str(exit_info.value.code)
    assert not (tmp_path / "absent.png").exists()
