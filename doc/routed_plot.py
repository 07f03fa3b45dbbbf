#!/usr/bin/env python3
"""The routed logic from the stock flow's GDS, drawn by KLayout with a caption underneath."""

import argparse
import sys
from pathlib import Path

import numpy as np

from pngplot import PlotError, canvas, text, write_png

SIZE = 440
CAPTION = 64
# ASAP7 GDS layers: cell boundary, then M1 to M6 with the power straps on M5 and M6
LAYERS = [("BOUNDARY", 235, (0, 0, 0)), ("M1", 19, (70, 100, 200)), ("M2", 20, (210, 70, 60)),
          ("M3", 30, (50, 160, 80)), ("M4", 40, (200, 140, 40)), ("M5", 50, (150, 70, 180)),
          ("M6", 60, (40, 160, 180))]


def render(gds, size=SIZE):
    """RGB array of the top cell at every level of hierarchy and its size in um; a missing or empty GDS is an error."""
    import klayout.db as db
    import klayout.lay as lay

    path = Path(gds)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlotError(f"{path} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise PlotError(f"{path} holds {len(tops)} top cells, or an empty one")
    present = {layout.get_info(index).layer for index in layout.layer_indexes()}
    missing = [name for name, number, _ in LAYERS if number not in present]
    if missing:
        raise PlotError(f"{path} has no shapes on {', '.join(missing)}")

    view = lay.LayoutView()
    view.load_layout(str(path), False)
    view.max_hier()
    view.clear_layers()
    for name, number, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0@1"
        node.name = name
        value = (colour[0] << 16) | (colour[1] << 8) | colour[2]
        node.fill_color, node.frame_color = value, value
        node.dither_pattern = 1 if number == 235 else 0
        view.insert_layer(view.end_layers(), node)
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("grid-show-ruler", "false"),
                       ("text-visible", "false")):
        view.set_config(key, value)
    view.zoom_fit()
    pixels = view.get_pixels_with_options(size, size)
    argb = np.array([[pixels.pixel(x, y) for x in range(size)] for y in range(size)], dtype=np.uint32)
    box = tops[0].dbbox()
    return np.stack([(argb >> 16) & 255, (argb >> 8) & 255, argb & 255], axis=-1).astype(np.uint8), (box.width(), box.height())


def plot(layout_image, extent, path, run, design="AMADCO_LOGIC"):
    size = layout_image.shape[0]
    image = canvas(size, size + CAPTION)
    image[:size] = layout_image
    x = 8
    for name, _, colour in LAYERS[1:]:
        image[size + 8:size + 14, x:x + 10] = colour
        text(image, x + 14, size + 7, name)
        x += 14 + 6 * len(name) + 12
    text(image, 8, size + 22, f"{design} ROUTED BY THE STOCK FLOW ON ASAP7")
    text(image, 8, size + 34, f"6_FINAL.GDS, {extent[0]:.1f} X {extent[1]:.1f} UM, STANDARD CELLS MERGED")
    text(image, 8, size + 46, run)
    write_png(path, image)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the flow's 6_final.gds")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--run", required=True, help="the run, as the caption names it")
    args = parser.parse_args(argv)
    try:
        plot(*render(args.gds), args.out, args.run)
    except (OSError, ValueError, ImportError) as error:
        print(f"routed_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
