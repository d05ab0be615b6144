import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("tsd_core", "tsd_bias")
WIDTH = 900
MARGIN = 2.0

# name, layer, datatype, colour, stipple (0 solid, 1 hollow, 5 and 9 hatched)
LAYERS = [
    ("TopMetal1", 126, 0, 0x606060, 1),
    ("MIM", 36, 0, 0xe07000, 1),
    ("Metal3", 30, 0, 0x00a0a0, 0),
    ("Metal2", 10, 0, 0xc000c0, 0),
    ("Metal1", 8, 0, 0x2040ff, 5),
    ("GatPoly", 5, 0, 0xe00000, 9),
    ("PolyRes", 128, 0, 0xff9090, 9),
    ("Activ", 1, 0, 0x00b000, 1),
    ("NWell", 31, 0, 0xb0b060, 1),
]


def main(argv):
    # the picture of one drawn block, build/gds/CELL.gds to doc/CELL_layout.png
    name = argv[1] if len(argv) > 1 else CELLS[0]
    if len(argv) > 2 or name not in CELLS:
        print(f"usage: layout_picture.py [{' | '.join(CELLS)}]", file=sys.stderr)
        return 2
    source = ROOT / "build" / "gds" / f"{name}.gds"
    target = ROOT / "doc" / f"{name}_layout.png"
    if not source.is_file():
        print(f"layout_picture.py: no {source}; run make layout first", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    index = view.load_layout(str(source), False)
    layout = view.cellview(index).layout()
    cell = layout.cell(name)
    if cell is None:
        print(f"layout_picture.py: no cell {name} in {source}", file=sys.stderr)
        return 2
    view.select_cell(cell.cell_index(), index)
    view.max_hier()

    view.clear_layers()
    for name, number, datatype, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    box = cell.dbbox().enlarged(MARGIN, MARGIN)
    height = round(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(str(target), WIDTH, height)
    print(f"layout_picture.py: {target} ({WIDTH} x {height} px, {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
