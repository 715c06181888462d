#!/usr/bin/env python3
import sys

import klayout.db as db

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
GROWTH = 0.18     # um of EXTBlock beyond the resistor's poly, as in the kit's own rppd


# Magic writes rppd without EXTBlock, so LVS would see no resistor: draw it in every rppd cell
def mend(source, target):
    layout = db.Layout()
    layout.read(source)
    mended = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        poly = db.Region(cell.shapes(layout.layer(*GATPOLY)))
        if poly.is_empty():
            raise SystemExit(f"mend_rppd: {cell.name} has no GatPoly")
        block = poly.sized(round(GROWTH / layout.dbu)) + db.Region(cell.shapes(layout.layer(*SALBLOCK)))
        extblock = cell.shapes(layout.layer(*EXTBLOCK))
        extblock.clear()
        extblock.insert(block.merged())
        mended += 1
    layout.write(target)
    return mended


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: mend_rppd.py MAGIC.gds MENDED.gds")
    print(f"{sys.argv[2]}: EXTBlock drawn in {mend(sys.argv[1], sys.argv[2])} rppd cells")
