"""Adds the EXTBlock layer to every rppd cell of a GDS that Magic wrote."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))

    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    if not resistors:
        sys.exit(f"extblock: {path} holds no rppd cell")
    for cell in resistors:
        # Magic draws GatPoly only at the heads, so the body comes from the PolyRes marker.
        body = db.Region(cell.shapes(gatpoly)) + db.Region(cell.shapes(polyres))
        if body.is_empty():
            sys.exit(f"extblock: {cell.name} has no GatPoly or PolyRes")
        cell.shapes(extblock).insert(body.merged().sized(grow))
    layout.write(path)
    print(f"extblock: {len(resistors)} rppd cells in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
