import sys

import rules
from rules import db, fail

GATPOLY, SALBLOCK, EXTBLOCK = (5, 0), (28, 0), (111, 0)
GROWTH = 0.18
# notches under twice this between the heads of a row would break EXTB.b
CLOSING = 0.16


def shapes(layout, cell, pair):
    index = layout.find_layer(*pair)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def main(argv):
    if len(argv) != 3:
        fail("usage: extblock.py IN.gds OUT.gds")
    source, target = argv[1], argv[2]
    layout = rules.read(source)

    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    if not resistors:
        fail(f"no rppd cell in {source}")

    grow, close = round(GROWTH / layout.dbu), round(CLOSING / layout.dbu)
    extblock = layout.layer(*EXTBLOCK)
    for cell in resistors:
        body = shapes(layout, cell, GATPOLY) + shapes(layout, cell, SALBLOCK)
        if body.is_empty():
            fail(f"{cell.name} in {source} has no GatPoly or SalBlock")
        cell.shapes(extblock).insert(body.sized(grow).sized(close).sized(-close).merged())

    layout.write(target)
    print(f"extblock.py: EXTBlock added to {' and '.join(cell.name for cell in resistors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
