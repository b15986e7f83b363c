#!/usr/bin/env python3
"""Cut a schematic picture to its drawing and store it with a small palette."""
import argparse
import sys
from pathlib import Path

from PIL import Image, ImageChops

BORDER = 12
COLOURS = 32


def crop(image):
    """The image cut to its non-white content plus a border; an all-white image fails."""
    rgb = image.convert("RGB")
    box = ImageChops.difference(rgb, Image.new("RGB", rgb.size, "white")).getbbox()
    if box is None:
        raise ValueError("the picture is empty")
    left, top, right, bottom = box
    return rgb.crop((max(0, left - BORDER), max(0, top - BORDER),
                     min(rgb.width, right + BORDER), min(rgb.height, bottom + BORDER)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("output", type=Path)
    options = parser.parse_args()
    try:
        picture = crop(Image.open(options.source))
    except (OSError, ValueError) as error:
        sys.exit(f"crop_picture: {options.source}: {error}")
    picture.quantize(COLOURS).save(options.output, optimize=True)


if __name__ == "__main__":
    main()
