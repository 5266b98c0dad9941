"""Generates doc/bectap_buffer_core.png from the built GDS of the buffer core, and prints its matching figures."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "bectap_buffer_core.gds"
SEGMENTS = ROOT / "build" / "layout" / "bectap_buffer_core.segments"
PNG = ROOT / "doc" / "bectap_buffer_core.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Drawing layers shown, as GDS layer and datatype
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (64, 16), (66, 44), (67, 44), (68, 44), (69, 44), (68, 5), (69, 5), (70, 5)}

DIFF = (65, 20)
POLY = (66, 20)
METALS = [(68, 20), (69, 20), (70, 20)]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def figures():
    """Prints the box, the metal over each matched gate and the groups' moments."""
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    um = layout.dbu
    box = top.dbbox()
    print(f"box: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2")

    gates = region(layout, top, DIFF) & region(layout, top, POLY)
    metal = db.Region()
    for layer in METALS:
        metal += region(layout, top, layer)
    metal.merge()

    # Each listed segment is the gate under its centre
    groups = {}
    print(f"{'segment':8s} {'group':9s} {'gate um2':>9s} {'metal um2':>10s} {'share':>7s}")
    for line in SEGMENTS.read_text().split("\n"):
        if not line.strip():
            continue
        name, group, x, y = line.split()
        point = db.Point(round(float(x) / um), round(float(y) / um))
        gate = db.Region([polygon for polygon in gates.each() if polygon.inside(point)])
        if gate.count() != 1:
            print(f"plot_layout: no single gate at {name} ({x}, {y})", file=sys.stderr)
            return 1
        gate_area = gate.area() * um * um
        covered = (gate & metal).area() * um * um
        centre = gate.bbox().center()
        groups.setdefault(group, []).append((centre.x * um, centre.y * um, gate_area))
        print(f"{name:8s} {group:9s} {gate_area:9.2f} {covered:10.2f} {100 * covered / gate_area:6.1f} %")

    # Centroids and second moments about the common centroid of A and B
    for device in ("pair", "mirror"):
        both = groups[f"{device}_A"] + groups[f"{device}_B"]
        total = sum(area for _, _, area in both)
        x0 = sum(x * area for x, _, area in both) / total
        y0 = sum(y * area for _, y, area in both) / total
        for side in ("A", "B"):
            members = groups[f"{device}_{side}"]
            weight = sum(area for _, _, area in members)
            x = sum(px * area for px, _, area in members) / weight
            y = sum(py * area for _, py, area in members) / weight
            x2 = sum((px - x0) ** 2 * area for px, _, area in members) / weight
            y2 = sum((py - y0) ** 2 * area for _, py, area in members) / weight
            print(f"{device} {side}: centroid ({x:.3f}, {y:.3f}) um, x2 {x2:.2f} um2, y2 {y2:.2f} um2"
                  f" about ({x0:.3f}, {y0:.3f})")
    return 0


def picture():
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
    view.save_image(str(PNG), 630, 700)
    print(f"wrote {PNG}")


def main():
    for path in (GDS, SEGMENTS):
        if not path.is_file():
            print(f"plot_layout: no {path}; run make layout first", file=sys.stderr)
            return 1
    status = figures()
    picture()
    return status


if __name__ == "__main__":
    sys.exit(main())
