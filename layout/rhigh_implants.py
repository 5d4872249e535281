"""Add the nSD and EXTBlock shapes that Magic leaves off its rhigh resistors."""

import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXT_BLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    resistor = layout.find_layer(*POLY_RESISTOR)
    psd = layout.find_layer(*PSD)
    if resistor is None or psd is None:
        raise SystemExit(f"{source} holds no poly resistor")
    nsd = layout.layer(*NSD)
    ext_block = layout.layer(*EXT_BLOCK)

    changed = 0
    for cell in layout.each_cell():
        if cell.shapes(resistor).is_empty():
            continue
        # the kit's rules want nSD equal to pSD on rhigh, and EXTBlock over the same area
        implant = db.Region(cell.shapes(psd))
        cell.shapes(nsd).insert(implant)
        cell.shapes(ext_block).insert(implant)
        changed += 1
    if changed == 0:
        raise SystemExit(f"{source} has no cell with a poly resistor")
    layout.write(target)
    print(f"{target}: nSD and EXTBlock added in {changed} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: rhigh_implants.py MAGIC_GDS GDS")
    main(sys.argv[1], sys.argv[2])
