"""Generates doc/bectap_buffer_core.png from the built GDS of the buffer core."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "bectap_buffer_core.gds"
PNG = ROOT / "doc" / "bectap_buffer_core.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Drawing layers shown, as GDS layer and datatype
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (64, 16), (66, 44), (67, 44), (68, 44), (69, 44), (68, 5), (69, 5), (70, 5)}


def main():
    if not GDS.is_file():
        print(f"plot_layout: no {GDS}; run make layout first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # Only the layers a reader needs: wells, diffusion, poly, contacts and metals
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(str(PNG), 1000, 620)
    print(f"wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
