"""Add the resistor marker layers that Magic leaves out of lna_core's GDS."""
import sys

import klayout.db as db

# GDS layers of SG13G2
GATPOLY = (5, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)

# The kit's PCells cover the body and both heads; the heads reach 0.18 um past the poly.
HEAD_MARGIN_UM = 0.18


def mend(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*GATPOLY)
    salblock = layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    margin = int(round(HEAD_MARGIN_UM / layout.dbu))
    mended = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        body = db.Region(cell.begin_shapes_rec(salblock))
        heads = db.Region(db.Region(cell.begin_shapes_rec(poly)).bbox()).sized(margin)
        block = (body + heads).merged()
        cell.shapes(extblock).insert(block)
        if kind == "rhigh":
            cell.shapes(nsd).insert(block)
        mended += 1
    layout.write(target)
    print(f"resistor_layers: EXTBlock added to {mended} resistor cells, {target} written")


if __name__ == "__main__":
    mend(sys.argv[1], sys.argv[2])
