# ==============================================================================
# plot.py  Layout plot of a drawn leaf
# ==============================================================================
"""Render a GDS to a small PNG with the kit's layer colours.

    python3 layout/plot.py build/gds/amplifier.gds doc/amplifier_layout.png

The kit's layer properties come from $PDK_ROOT at run time. Fill patterns
are dropped so that the PNG stays small.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as klay

LYP    = ("sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
PIXELS = 500       # image width
HIDDEN = {(64, 18), (86, 20), (95, 20), (93, 44), (94, 20), (125, 44), (66, 13),
          (69, 16), (69, 5)}   # deep n-well and implants clutter the plot


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        print("plot.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    view = klay.LayoutView()
    view.load_layout(args.gds)
    view.max_hier()
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"], *LYP)))
    props = view.begin_layers()
    while not props.at_end():
        node = props.current()
        source = view.cellview(0).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if source is not None and (source.layer, source.datatype) in HIDDEN:
            node.visible = False
        node.dither_pattern = 1     # hollow
        view.set_layer_properties(props, node)
        props.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).cell.dbbox()
    view.zoom_box(box)
    height = int(PIXELS * box.height() / box.width())
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, PIXELS, height)
    print(f"plot.py: wrote {args.png} ({box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
