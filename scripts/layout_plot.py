"""Draws drawn cells side by side, to one scale, with their names and sizes."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# SKY130 DRAWING LAYERS, BOTTOM TO TOP
LAYERS = [
    ("nwell", 64, 20, 0xc9daf8, 0),
    ("diff", 65, 20, 0x6aa84f, 0),
    ("tap", 65, 44, 0x93c47d, 0),
    ("poly", 66, 20, 0xcc0000, 0),
    ("li1", 67, 20, 0xb4a7d6, 0),
    ("met1", 68, 20, 0x3d85c6, 0),
    ("met2", 69, 20, 0xe69138, 0),
    ("met3", 70, 20, 0x8e7cc3, 0),
    ("capm", 89, 44, 0xf1c232, 0),
    ("met4", 71, 20, 0x45818e, 0),
    ("licon", 66, 44, 0x202020, 0),
    ("mcon", 67, 44, 0x202020, 0),
    ("via", 68, 44, 0x202020, 0),
    ("via2", 69, 44, 0x202020, 0),
    ("via3", 70, 44, 0x202020, 0),
]
TEXT_LAYER = db.LayerInfo(255, 0)
GAP_UM = 8.0
TITLE_UM = 2.0
SCALE_BAR_UM = 10.0


def read_cell(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def text(layout, string, height_um):
    generator = db.TextGenerator.default_generator()
    unit = generator.text(string, layout.dbu, 1.0)
    if unit.is_empty():
        raise ValueError(f"no glyphs for {string!r}")
    scale = height_um / (unit.bbox().height() * layout.dbu)
    return generator.text(string, layout.dbu, scale)


def compose(paths):
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("layout_plot")
    text_index = combined.layer(TEXT_LAYER)
    x = 0.0
    for path in paths:
        source, cell = read_cell(path)
        box = cell.dbbox()
        if box.empty():
            raise ValueError(f"{path}: cell {cell.name} is empty")
        target = combined.create_cell(cell.name)
        target.copy_tree(cell)
        shift = db.DCplxTrans(1.0, 0.0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        title = f"{cell.name}  {box.width():.1f} x {box.height():.1f} um"
        label = text(combined, title, TITLE_UM)
        top.shapes(text_index).insert(label.moved(round(x / combined.dbu), round((box.height() + TITLE_UM) / combined.dbu)))
        x += box.width() + GAP_UM

    # scale bar under the first cell
    bar = db.DBox(0, -2.5 * TITLE_UM, SCALE_BAR_UM, -2.2 * TITLE_UM)
    top.shapes(text_index).insert(bar)
    legend = text(combined, f"{SCALE_BAR_UM:g} um", TITLE_UM * 0.8)
    top.shapes(text_index).insert(legend.moved(round((SCALE_BAR_UM + 1.0) / combined.dbu), round(-2.9 * TITLE_UM / combined.dbu)))
    return combined, top


def render(layout, top, output, width_px):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.max_hier()
    view.clear_layers()
    for name, number, datatype, colour, pattern in LAYERS + [("text", TEXT_LAYER.layer, TEXT_LAYER.datatype, 0x000000, 0)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)

    box = top.dbbox().enlarged(2.0, 2.0)
    height_px = max(1, round(width_px * box.height() / box.width()))
    view.save_image_with_options(str(output), width_px, height_px, 0, 0, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--width", type=int, default=1600, help="image width in pixels")
    arguments = parser.parse_args()

    missing = [str(path) for path in arguments.gds if not path.is_file()]
    if missing:
        sys.exit(f"layout_plot: missing GDS: {', '.join(missing)}")

    layout, top = compose(arguments.gds)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    render(layout, top, arguments.out, arguments.width)
    if not arguments.out.is_file() or arguments.out.stat().st_size == 0:
        sys.exit(f"layout_plot: no image written to {arguments.out}")
    print(f"{arguments.out}: {arguments.out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
