# ============================================================================
# test_picture.py    Layout picture: size, aspect and unusable inputs
# ============================================================================

import struct

import pytest
from klayout import db

from roadbed import picture, tech


def gds(tmp_path, width=20.0, height=10.0, name="box.gds"):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("box")
    top.shapes(layout.layer(*tech.LAYERS["met1"])).insert(db.DBox(0, 0, width, height))
    path = tmp_path / name
    layout.write(str(path))
    return path


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_size_follows_the_aspect(tmp_path):
    out = tmp_path / "box.png"
    assert picture.main([str(gds(tmp_path)), str(out), "--width", "400"]) == 0
    width, height = png_size(out)
    assert width == 400 and abs(height - 200) <= 1


def test_tall_layout(tmp_path):
    out = tmp_path / "tall.png"
    picture.picture(gds(tmp_path, 10.0, 30.0), out, 200)
    assert png_size(out) == (200, 600)


def test_missing_layout(tmp_path, capsys):
    assert picture.main([str(tmp_path / "absent.gds"), str(tmp_path / "out.png")]) == 1
    assert "absent.gds is missing" in capsys.readouterr().err


def test_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(picture.PictureError, match="cannot be read"):
        picture.picture(path, tmp_path / "out.png", 400)


def test_empty_layout(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(picture.PictureError, match="draws nothing"):
        picture.picture(path, tmp_path / "out.png", 400)


@pytest.mark.parametrize("width", [99, 4001])
def test_width_just_outside(tmp_path, width):
    with pytest.raises(picture.PictureError, match="outside 100"):
        picture.picture(gds(tmp_path), tmp_path / "out.png", width)
