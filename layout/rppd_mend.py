"""Add EXTBlock (111/0) and pSD (14/0) over each rppd that Magic wrote without them.

Magic's GDS of an IHP rppd carries its body on PolyRes (128/0) and SalBlock, but neither EXTBlock
nor pSD over it, so the resistor would extract as no device. Each cell that holds a body gets both
layers over the resistor's poly (body and the GatPoly heads that touch it) grown by 0.18 um,
merged across the 0.48 um between a cell's bars.

    python3 layout/rppd_mend.py IN.gds OUT.gds
"""
import sys

import klayout.db as db


def mend(layout):
    """Add the layers in place; return the number of bodies found."""
    res, poly = layout.layer(128, 0), layout.layer(5, 0)
    ext, psd = layout.layer(111, 0), layout.layer(14, 0)
    grow, close = round(0.18 / layout.dbu), round(0.2 / layout.dbu)
    found = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(res))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(body)
        cover = (body + heads).merged().sized(grow + close).sized(-close)
        cell.shapes(ext).insert(cover)
        cell.shapes(psd).insert(cover)
        found += body.count()
    return found


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    layout = db.Layout()
    layout.read(argv[1])
    found = mend(layout)
    if not found:
        sys.exit(f"rppd_mend: no rppd body (128/0) in {argv[1]}")
    layout.write(argv[2])
    print(f"rppd_mend: {found} rppd bodies mended, {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
