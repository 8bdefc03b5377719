"""Layout picture tests"""

import struct
import zlib

import pytest

from pilaster import prims
from pilaster.views.picture import main, render, with_text


def chunks(data):
    """Return the type and body of every chunk of PNG bytes."""
    found = []
    position = 8
    while position < len(data):
        length = struct.unpack(">I", data[position:position + 4])[0]
        kind = data[position + 4:position + 8]
        body = data[position + 8:position + 8 + length]
        crc = struct.unpack(">I", data[position + 8 + length:position + 12 + length])[0]
        assert crc == zlib.crc32(kind + body) & 0xFFFFFFFF, kind
        found.append((kind, body))
        position += 12 + length
    return found


def test_picture_names_its_generator(tmp_path):
    gds = prims.Mirror(prims.Unit("nfet_01v8", w=2, l=1), "1:1").cell().write_gds(tmp_path / "mirror.gds")
    png = render(gds, tmp_path / "mirror.png", 300, 200)
    found = chunks(png.read_bytes())
    print([kind for kind, _body in found])

    # Check the size and the text chunk after the header
    assert found[0][0] == b"IHDR" and struct.unpack(">II", found[0][1][:8]) == (300, 200)
    assert found[1] == (b"tEXt", f"Software\x00python3 -m pilaster.views.picture {gds}".encode())
    assert found[-1][0] == b"IEND"


@pytest.mark.parametrize("content", [None, b"", b"this is no layout\n"], ids=["missing", "empty", "garbled"])
def test_bad_layout_fails(tmp_path, content, capsys):
    gds = tmp_path / "cell.gds"
    if content is not None:
        gds.write_bytes(content)
    print(f"layout {content!r}")
    assert main([str(gds), str(tmp_path / "cell.png")]) == 2
    error = capsys.readouterr().err
    print(error, end="")
    assert error.startswith("picture: ") and len(error.splitlines()) == 1
    assert not (tmp_path / "cell.png").exists()


def test_text_needs_a_png():
    with pytest.raises(ValueError, match="not a PNG"):
        with_text(b"GIF89a", "Software", "x")
