# EXTBlock over rppd bodies

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# Cover the whole poly of each resistor by 0.18 um (Rppd.d) and merge blocks closer than 0.31 um (EXTB.b)
ENCLOSURE_UM = 0.18
MERGE_UM = 0.155


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    if len(layout.top_cells()) != 1:
        sys.exit(f"lubra: {path} has {len(layout.top_cells())} top cells, and EXTBlock needs one")
    top = layout.top_cell()

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    # Find rppd poly, heads and body, where it lies under salicide block and pSD
    poly = (region(GATPOLY) | region(POLYRES)).merged()
    bodies = poly & region(SALBLOCK) & region(PSD)
    resistors = poly.interacting(bodies)
    if resistors.is_empty():
        print(f"extblock: {path} holds no rppd body")
        return 0

    grow = round(ENCLOSURE_UM / layout.dbu)
    merge = round(MERGE_UM / layout.dbu)
    block = resistors.sized(grow).sized(merge).sized(-merge)
    block |= region(EXTBLOCK)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"extblock: {path} has EXTBlock over {bodies.count()} rppd bodies")
    return bodies.count()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    add_extblock(sys.argv[1])
