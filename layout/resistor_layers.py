"""Add the layers that Magic leaves off the kit's poly resistors: EXTBlock, and nSD too for rhigh."""

import argparse

import klayout.db as db

POLY_RESISTOR = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXT_BLOCK = (111, 0)


def main(source, target, rhigh):
    layout = db.Layout()
    layout.read(source)
    resistor = layout.find_layer(*POLY_RESISTOR)
    psd = layout.find_layer(*PSD)
    if resistor is None or psd is None:
        raise SystemExit(f"{source} holds no poly resistor")
    added = [layout.layer(*EXT_BLOCK)] + ([layout.layer(*NSD)] if rhigh else [])

    changed = 0
    for cell in layout.each_cell():
        if cell.shapes(resistor).is_empty():
            continue
        # EXTBlock covers the resistor's pSD area, and rhigh also wants nSD equal to its pSD
        implant = db.Region(cell.shapes(psd))
        for layer in added:
            cell.shapes(layer).insert(implant)
        changed += 1
    if changed == 0:
        raise SystemExit(f"{source} has no cell with a poly resistor")
    layout.write(target)
    print(f"{target}: {'nSD and ' if rhigh else ''}EXTBlock added in {changed} resistor cells")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("source", help="GDS written by Magic")
    parser.add_argument("target", help="GDS to write")
    parser.add_argument("--rhigh", action="store_true", help="the resistors are rhigh, which also need nSD")
    arguments = parser.parse_args()
    main(arguments.source, arguments.target, arguments.rhigh)
