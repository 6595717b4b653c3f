"""Add the layers that Magic leaves out of an IHP SG13G2 GDS.

Magic writes an rppd resistor without its EXTBlock (111/0) marker, and neither the kit's deck nor
an extraction of the GDS then sees a resistor. In every cell that holds an rppd body (PolyRes 128/0),
EXTBlock is drawn over the body and the poly heads that touch it, grown by 0.18 um as the kit's
PCell grows its pSD. Usage: fix_gds.py IN.gds OUT.gds
"""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
GROW_NM = 180


def fix(source, target):
    layout = db.Layout()
    layout.read(source)
    dbu_nm = layout.dbu * 1000
    resistors = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(layout.layer(*POLYRES)))
        if body.is_empty():
            continue
        if not (db.Region(cell.shapes(layout.layer(*NSD))) & body).is_empty():
            raise SystemExit(f"{source}: cell {cell.name} holds an rhigh, which this script does not mend")
        poly = db.Region(cell.shapes(layout.layer(*POLY)))
        block = (poly.interacting(body) + body).merged().sized(round(GROW_NM / dbu_nm))
        cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
        resistors += body.count()
    layout.write(target)
    return resistors


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    count = fix(sys.argv[1], sys.argv[2])
    print(f"{sys.argv[2]}: EXTBlock over {count} rppd bodies")
