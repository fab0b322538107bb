# ============================================================================
# rhigh_layers.py    nSD and EXTBlock over the rhigh arrays
# ============================================================================
# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0). Both are added
# over the resistor poly grown by 0.18 um, as one box an array, which also
# closes the gaps between the folds.

import sys

import klayout.db as db

GROW_UM = 0.18

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    grow = int(round(GROW_UM / layout.dbu))
    poly = layout.layer(*GATPOLY)
    block = layout.layer(*SALBLOCK)
    marker = layout.layer(*POLYRES)
    added = 0
    for cell in layout.each_cell():
        # rhigh is the only resistor here with a salicide block
        if cell.shapes(block).is_empty() or cell.shapes(marker).is_empty():
            continue
        area = db.Region(cell.shapes(poly)).bbox().enlarged(grow, grow)
        for layer in (NSD, EXTBLOCK):
            cell.shapes(layout.layer(*layer)).insert(area)
        added += 1
    if added == 0:
        sys.exit(f"{path}: no rhigh cell found")
    layout.write(path)
    print(f"{path}: nSD and EXTBlock added in {added} rhigh cell(s)")


if __name__ == "__main__":
    main(sys.argv[1])
