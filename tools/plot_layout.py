import argparse
import math
import sys

import klayout.db as db
import klayout.lay as lay

# SG13G2 drawing layers, bottom first
LAYERS = [
    ("NWell", 31, 0, "#c8e6c9"),
    ("Activ", 1, 0, "#2e7d32"),
    ("GatPoly", 5, 0, "#d32f2f"),
    ("PolyRes", 128, 0, "#ff9800"),
    ("Metal1", 8, 0, "#1565c0"),
    ("Metal2", 10, 0, "#8e24aa"),
    ("Metal3", 30, 0, "#00897b"),
    ("Metal4", 50, 0, "#6d4c41"),
    ("Metal5", 67, 0, "#546e7a"),
    ("MIM", 36, 0, "#fbc02d"),
    ("TopMetal1", 126, 0, "#424242"),
]


def scale_length(span):
    target = span / 5
    base = 10 ** math.floor(math.log10(target))
    for step in (5, 2, 1):
        if step * base <= target:
            return step * base
    return base


def main():
    parser = argparse.ArgumentParser(description="plot a GDS cell as a small PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to plot, default the top cell")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        print(f"no cell {args.cell or '(top)'} in {args.gds}", file=sys.stderr)
        return 1
    box = cell.dbbox()
    if box.empty():
        print(f"cell {cell.name} is empty", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("default-text-size", "0")
    index = view.load_layout(args.gds, False)
    view.active_cellview().cell_name = cell.name
    view.max_hier()
    view.clear_layers()
    present = {(info.layer, info.datatype) for info in map(layout.get_info, layout.layer_indexes())}
    for name, layer, datatype, colour in LAYERS:
        if (layer, datatype) not in present:
            continue
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0 if name == "NWell" else 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    # scale bar below the cell
    length = scale_length(box.width())
    margin = 0.06 * max(box.width(), box.height())
    left = box.left
    bottom = box.bottom - margin
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(left, bottom)
    ruler.p2 = db.DPoint(left + length, bottom)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)

    title = lay.Annotation()
    title.p1 = db.DPoint(box.left, box.top + margin)
    title.p2 = db.DPoint(box.left, box.top + margin)
    title.style = lay.Annotation.StyleLine
    title.outline = lay.Annotation.OutlineDiag
    title.fmt = f"{cell.name}  {box.width():.2f} x {box.height():.2f} um"
    title.main_xalign = lay.Annotation.AlignLeft
    view.insert_annotation(title)

    frame = box.enlarged(margin * 1.5, margin * 2.5)
    height = max(100, int(args.width * frame.height() / frame.width()))
    view.zoom_box(frame)
    view.save_image_with_options(args.png, args.width, height, 1, 2, 0, frame, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
