"""Add the EXTBlock shapes that Magic leaves off its rppd resistors."""

import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
PSD = (14, 0)
EXT_BLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    resistor = layout.find_layer(*POLY_RESISTOR)
    psd = layout.find_layer(*PSD)
    if resistor is None or psd is None:
        raise SystemExit(f"{source} holds no poly resistor")
    ext_block = layout.layer(*EXT_BLOCK)

    changed = 0
    for cell in layout.each_cell():
        if cell.shapes(resistor).is_empty():
            continue
        # rppd wants EXTBlock over its whole pSD area
        cell.shapes(ext_block).insert(db.Region(cell.shapes(psd)))
        changed += 1
    if changed == 0:
        raise SystemExit(f"{source} has no cell with a poly resistor")
    layout.write(target)
    print(f"{target}: EXTBlock added in {changed} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: pair_extblock.py MAGIC_GDS GDS")
    main(sys.argv[1], sys.argv[2])
