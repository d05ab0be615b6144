import os
import sys
import traceback

try:
    import klayout.db as db
except ImportError:
    db = None


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(2)


def read(path):
    """A GDS file read into a new layout; a missing module or file, or a bad read, fails."""
    if db is None:
        fail("the klayout Python module is not installed")
    if not os.path.isfile(path):
        fail(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    return layout


def load(argv, usage):
    if len(argv) != 3:
        fail(f"usage: {usage} GDS TOPCELL")
    path, top = argv[1], argv[2]
    layout = read(path)

    cell = layout.cell(top)
    if cell is None:
        fail(f"no cell {top} in {path}")
    if cell.bbox().empty():
        fail(f"cell {top} in {path} is empty")
    cell.flatten(True)
    return layout, cell


def region(layout, cell, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def at(layout, box):
    center = box.center()
    return f"{center.x * layout.dbu:.3f},{center.y * layout.dbu:.3f} um"


def finish(rule_names, cell, violations, counts=""):
    for line in violations:
        print(line)
    detail = f" ({counts})" if counts else ""
    if violations:
        noun = "violation" if len(violations) == 1 else "violations"
        print(f"{rule_names} on {cell.name}: {len(violations)} {noun}{detail}")
        return 1
    print(f"{rule_names} on {cell.name}: clean{detail}")
    return 0


def guarded(main, argv):
    # a crash would otherwise exit with 1 and read as a list of violations
    try:
        return main(argv)
    except Exception:
        traceback.print_exc()
        print("error: the check stopped before its end", file=sys.stderr)
        return 2
