"""Add the EXTBlock layer (111/0) over every rppd body that Magic wrote without it."""

import sys

import klayout.db as db

POLY = (5, 0)
RESISTOR_BODY = (128, 0)
EXTBLOCK = (111, 0)
GROWTH_UM = 0.18  # as the kit's rppd PCell draws it
CLOSE_UM = 0.16   # half the EXTBlock space rule


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    body = layout.layer(*RESISTOR_BODY)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(GROWTH_UM / layout.dbu))

    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    if not resistors:
        raise SystemExit(f"{path}: no rppd cell found")
    for cell in resistors:
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            raise SystemExit(f"{path}: cell {cell.name} has no resistor body")
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cell.shapes(block).clear()
        # strips of one array share their EXTBlock, because gaps below the rule's 0.31 um
        # between neighbouring strips are closed
        close = int(round(CLOSE_UM / layout.dbu))
        shapes = (heads + bodies).merged().sized(grow).sized(close).sized(-close)
        cell.shapes(block).insert(shapes)
    layout.write(path)
    return len(resistors)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: add_extblock.py GDS")
    print(f"EXTBlock added in {add_extblock(sys.argv[1])} rppd cells")
