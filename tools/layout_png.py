#!/usr/bin/env python3

import argparse
import os
from pathlib import Path

import klayout.lay as lay

# Implants, markers and cut layers clutter a small picture, so only these are drawn
SHOWN = {
    (65, 20): "diffusion",
    (65, 44): "tap",
    (66, 20): "poly",
    (67, 20): "li",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (71, 20): "met4",
    (89, 44): "capm",
    (68, 5): "met1 label",
    (69, 5): "met2 label",
}


def draw(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="Draw each core's GDS as a small PNG.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc/img"))
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for gds in args.gds:
        png = args.out / f"{gds.stem}_layout.png"
        draw(gds, png, args.width)
        print(f"{png}: {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
