import sys
from pathlib import Path

import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crop_picture  # noqa: E402


def test_a_drawing_is_cut_to_its_content_and_border():
    image = Image.new("RGB", (400, 300), "white")
    image.paste((0, 0, 0), (100, 50, 160, 90))
    cut = crop_picture.crop(image)
    assert cut.size == (60 + 2 * crop_picture.BORDER, 40 + 2 * crop_picture.BORDER)
    corner = Image.new("RGB", (400, 300), "white")
    corner.paste((0, 0, 255), (0, 0, 5, 5))
    assert crop_picture.crop(corner).size == (5 + crop_picture.BORDER, 5 + crop_picture.BORDER)


def test_an_empty_picture_fails():
    with pytest.raises(ValueError):
        crop_picture.crop(Image.new("RGB", (50, 50), "white"))


def test_a_garbled_file_fails(tmp_path):
    source = tmp_path / "broken.png"
    source.write_bytes(b"not a picture")
    with pytest.raises(SystemExit):
        sys.argv = ["crop_picture", str(source), str(tmp_path / "out.png")]
        crop_picture.main()
