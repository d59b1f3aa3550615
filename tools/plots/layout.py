import argparse
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
WIDTH_PIXELS = 1600

# SKY130 LAYERS
# Wells and devices first, metal above them, MIM top plates last.
LAYERS = [
    ("nwell", 64, 20, "#d8d0ff", 2),
    ("diff", 65, 20, "#2ca02c", 5),
    ("poly", 66, 20, "#d62728", 9),
    ("li1", 67, 20, "#ff9f1c", 13),
    ("met1", 68, 20, "#1f4fd0", 6),
    ("met2", 69, 20, "#c030c0", 10),
    ("met3", 70, 20, "#17a5b8", 14),
    ("capm", 89, 44, "#8c5a2b", 3),
]
# A routed block shows its wires alone, the upper metal on top.
ROUTING = [
    ("li1", 67, 20, "#ff9f1c", 13),
    ("met1", 68, 20, "#1f4fd0", 6),
    ("met2", 69, 20, "#c030c0", 10),
    ("met3", 70, 20, "#17a5b8", 14),
    ("met4", 71, 20, "#2ca02c", 10),
    ("met5", 72, 20, "#606060", 6),
]
LAYER_SETS = {"devices": LAYERS, "routing": ROUTING}
TEXT_LAYER = (10000, 0)  # not a kit layer: title, legend and scale
TEXT_COLOUR = "#000000"
SOLID = 0


def drawn_from(generator):
    """The last commit of the layout's generator, and whether the working copy has changed it since."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)

    found = git("log", "-1", "--format=%h", "--", str(generator))
    commit = found.stdout.strip()
    if found.returncode != 0 or not commit:
        raise ValueError(f"{generator} has no commit; give the commit with --commit")
    if git("diff", "--quiet", "HEAD", "--", str(generator)).returncode != 0:
        commit += " with uncommitted changes"
    return commit


def read_layout(path, cell_name, layers=LAYERS):
    if not path.is_file():
        raise ValueError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise ValueError(f"{path}: {failure}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{path}: no cell {cell_name}")
    drawn = [name for name, layer, datatype, _, _ in layers
             if layout.find_layer(layer, datatype) is not None
             and not cell.dbbox_per_layer(layout.find_layer(layer, datatype)).empty()]
    if not drawn:
        raise ValueError(f"{path}: {cell_name} has nothing on the plotted layers")
    return drawn


def scale_length(width):
    """A round length near a fifth of the width: 1, 2 or 5 times a power of ten, in um."""
    target = width / 5
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


def add_annotations(layout, cell, title, drawn, layers=LAYERS):
    """Title above the block, a scale bar and the legend below it, on a layer of their own."""
    box = cell.dbbox()
    size = max(box.width(), box.height()) / 40
    shapes = cell.shapes(layout.layer(*TEXT_LAYER))

    # TITLE
    # One text a line, upwards from the block, smaller where the longest line would pass its width.
    lines = title.split("\n")
    height = min(1.5 * size, box.width() / (0.7 * max(len(line) for line in lines)))
    for number, line in enumerate(reversed(lines)):
        shapes.insert(db.DText(line, db.DTrans(box.left, box.top + 2 * size + 1.5 * number * height), height, -1))
    top = box.top + 2 * size + 1.5 * len(lines) * height

    # SCALE
    length = scale_length(box.width())
    bottom = box.bottom - 3 * size
    shapes.insert(db.DBox(box.left, bottom, box.left + length, bottom + 0.4 * size))
    shapes.insert(db.DText(f"{length:g} um", db.DTrans(box.left + length + size, bottom - 0.3 * size), size, -1))

    # LEGEND
    # Rows of swatches under the scale, as many a row as the block's width takes.
    entries = [entry for entry in layers if entry[0] in drawn]
    pitch = 8 * size
    columns = max(1, int(box.width() // pitch))
    for number, (name, layer, datatype, _, _) in enumerate(entries):
        left = box.left + (number % columns) * pitch
        top = bottom - 2 * size - (number // columns) * 2 * size
        swatch = db.DBox(left, top - 1.2 * size, left + 2 * size, top)
        cell.shapes(layout.layer(layer, datatype)).insert(swatch)
        shapes.insert(db.DText(name, db.DTrans(left + 3 * size, top - 1.2 * size), size, -1))
    rows = (len(entries) + columns - 1) // columns
    lowest = bottom - 2 * size - rows * 2 * size
    right = max(box.right, box.left + min(columns, len(entries)) * pitch)
    return db.DBox(box.left - size, lowest - size, right + size, max(top, box.top + 5 * size))


def render(gds, output, cell_name, title, layers=LAYERS):
    drawn = read_layout(gds, cell_name, layers)
    view = lay.LayoutView()
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    cell = layout.cell(cell_name)
    view.select_cell(cell.cell_index(), index)
    frame = add_annotations(layout, cell, title, drawn, layers)

    # LAYER COLOURS
    # KLayout draws the list in order, so the last entry lies on top.
    view.clear_layers()
    for name, layer, datatype, colour, pattern in layers + [(None, *TEXT_LAYER, TEXT_COLOUR, SOLID)]:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name or "annotation"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", TEXT_COLOUR)
    view.set_config("apply-text-trans", "true")
    view.set_config("default-font-size", "4")
    view.max_hier()
    view.zoom_box(frame)
    height = max(1, round(WIDTH_PIXELS * frame.height() / frame.width()))
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), WIDTH_PIXELS, height)
    if not output.is_file() or output.stat().st_size == 0:
        raise ValueError(f"{output}: KLayout wrote no image")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot of a drawn block's key layers")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--cell", default="tdc_interp")
    parser.add_argument("--commit", help="commit the layout was drawn from (default: the last of layout/CELL.py)")
    parser.add_argument("--title", help="title naming the run that drew the layout (default: the cell and its commit)")
    parser.add_argument("--layers", choices=sorted(LAYER_SETS), default="devices")
    arguments = parser.parse_args(argv)
    try:
        if arguments.title:
            title = arguments.title
        else:
            title = f"{arguments.cell}, drawn at {arguments.commit or drawn_from(Path('layout') / f'{arguments.cell}.py')}"
        render(arguments.gds, arguments.output, arguments.cell, title, LAYER_SETS[arguments.layers])
    except ValueError as failure:
        print(f"layout plot: {failure}", file=sys.stderr)
        return 1
    print(f"layout plot: {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
