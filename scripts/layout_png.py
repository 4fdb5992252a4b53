"""Render a GDS to a PNG with the PDK's KLayout layer colours: layout_png.py GDS PNG [WIDTH_PIXELS]."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

HIDDEN = {"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "pSD", "nSD", "Passiv"}


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: layout_png.py GDS PNG [WIDTH_PIXELS]")
    gds, png = Path(argv[1]), Path(argv[2])
    width = int(argv[3]) if len(argv) == 4 else 900
    layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(layers))
    view.max_hier()

    # Keep only the drawn layers that carry shapes, so empty and marker layers stay out of the picture.
    layout = view.cellview(0).layout()
    used = {(info.layer, info.datatype) for info in (layout.get_info(index) for index in layout.layer_indexes())}
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        name = props.name.split(".")[0] if props.name else ""
        props.visible = (props.source_layer, props.source_datatype) in used and name not in HIDDEN
        view.set_layer_properties(node, props)
        node.next()

    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(sys.argv)
