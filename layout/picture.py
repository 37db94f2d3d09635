#!/usr/bin/env python3
"""Datasheet pictures of the drawn cells, in the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

DEFAULT_GDS = ["build/layout/ota.gds", "build/layout/integrator.gds"]
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
MAXIMUM_BYTES = 300_000


def draw(gds, png, properties, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.load_layer_props(properties)
    view.max_hier()

    top = view.active_cellview().cell
    if top is None or top.bbox().empty():
        raise RuntimeError(f"{gds}: no top cell with shapes")

    # A small margin keeps the outer rails off the picture's edge
    box = top.dbbox().enlarged(0.02 * max(top.dbbox().width(), top.dbbox().height()))
    height = max(1, round(width * box.height() / box.width()))

    # Oversampling smooths the picture but its grey edges compress worse,
    # so a dense cell is drawn again without it to stay under the size limit.
    for oversampling in (2, 1):
        view.save_image_with_options(png, width, height, 0, oversampling, 0, box, False)
        size = os.path.getsize(png)
        if size <= MAXIMUM_BYTES:
            return width, height, size
    os.remove(png)
    raise RuntimeError(f"{png}: {size} bytes, more than {MAXIMUM_BYTES}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw each GDS as doc/layout_CELL.png.")
    parser.add_argument("gds", nargs="*", default=DEFAULT_GDS)
    parser.add_argument("--out", default="doc", help="folder for the pictures")
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels")
    arguments = parser.parse_args(argv)

    properties = os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_PROPERTIES)
    problems = [f"{path}: no such file" for path in arguments.gds if not os.path.isfile(path)]
    if not os.path.isfile(properties):
        problems.append(f"{properties}: no layer properties (is PDK_ROOT set?)")
    if problems:
        for problem in problems:
            print(f"picture: {problem}", file=sys.stderr)
        return 1

    os.makedirs(arguments.out, exist_ok=True)
    for gds in arguments.gds:
        name = os.path.splitext(os.path.basename(gds))[0]
        png = os.path.join(arguments.out, f"layout_{name}.png")
        try:
            width, height, size = draw(gds, png, properties, arguments.width)
        except RuntimeError as error:
            print(f"picture: {str(error).strip()}", file=sys.stderr)
            return 1
        print(f"{png}: {width} x {height} px, {size // 1000} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
