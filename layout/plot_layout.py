"""Generates doc/state_core_layout.png, the drawn state core with its devices coloured by block (make layout-png)."""

import argparse
import sys
from pathlib import Path

BLOCKS = [  # device name prefix, legend, colour
    ("xdivider_", "squarer/divider", 0xE8702A),
    ("xgain_", "square-root cells", 0x2A9DE8),
    ("xloss_", "square-root cells", 0x2A9DE8),
    ("xbias_", "bias and start-up", 0x3CB44B),
    ("xcap_", "MIM array and switches", 0xB04AD8),
    ("xlead", "lead resistor", 0xE8C12A),
    ("dummy_", "dummies", 0x9A9A9A),
]
SHOWN_LAYERS = [(64, 18), (64, 20), (65, 20), (66, 20), (68, 20), (70, 20), (71, 20), (89, 44)]  # dnwell nwell diff poly met1 met3 met4 capm
OVERLAY_DATATYPE = 1000
ROW_GAP_UM = 1.0
TEXT_SIZE_UM = 6.0


class PlotError(Exception):
    pass


# PLACEMENT READING
def tcl_list(text):
    """Nested lists of a Tcl list written with braces only, as layout/flatten.py writes it."""
    stack, word = [[]], ""
    for char in text:
        if char == "{":
            stack.append([])
        elif char == "}":
            if word:
                stack[-1].append(word)
                word = ""
            if len(stack) < 2:
                raise PlotError("unbalanced braces in the placement list")
            inner = stack.pop()
            stack[-1].append(inner)
        elif char.isspace():
            if word:
                stack[-1].append(word)
                word = ""
        else:
            word += char
    if word:
        stack[-1].append(word)
    if len(stack) != 1:
        raise PlotError("unbalanced braces in the placement list")
    return stack[0]


def placed_variable(text, name):
    marker = f"set {name} "
    start = text.find(marker)
    if start < 0:
        raise PlotError(f"the placement list has no {name}")
    body = tcl_list(text[start + len(marker):])
    if not body or not isinstance(body[0], list):
        raise PlotError(f"{name} in the placement list is not a braced list")
    return body[0]


def device_name(entry):
    if not isinstance(entry, list) or len(entry) < 6 or not all(isinstance(word, str) for word in entry):
        raise PlotError(f"garbled device entry in the placement list: {entry!r}")
    return entry[0]


def rows_bottom_up(text):
    """Device names of each drawn row from the bottom of the cell up, left to right."""
    rows = []
    for row in reversed(placed_variable(text, "core_rows")):
        names = []
        for group in row:
            if len(group) != 3 or not isinstance(group[2], list):
                raise PlotError(f"garbled group in the placement list: {group!r}")
            names += [device_name(entry) for entry in group[2]]
        rows.append(names)
    for row in placed_variable(text, "core_array"):
        rows.append([device_name(entry) for entry in row])
    return rows


def block_of(name):
    for prefix, legend, colour in BLOCKS:
        if name.startswith(prefix):
            return legend, colour
    raise PlotError(f"{name} belongs to no block of the legend")


# MATCHING
def cluster_rows(boxes):
    """Instance boxes (left, bottom, right, top) grouped by their top edge, bottom up, each left to right."""
    rows = []
    for box in sorted(boxes, key=lambda box: box[3]):
        if rows and box[3] - rows[-1][-1][3] < ROW_GAP_UM:
            rows[-1].append(box)
        else:
            rows.append([box])
    return [sorted(row) for row in rows]


def match(names_by_row, boxes):
    rows = cluster_rows(boxes)
    if len(rows) != len(names_by_row):
        raise PlotError(f"the GDS has {len(rows)} rows of devices, the placement list {len(names_by_row)}")
    placed = {}
    for index, (names, row) in enumerate(zip(names_by_row, rows)):
        if len(names) != len(row):
            raise PlotError(f"row {index} from the bottom holds {len(row)} devices in the GDS, {len(names)} in the placement list")
        placed.update(zip(names, row))
    return placed


# DRAWING
def text(db, string, x, y):
    label = db.DText(string, db.DTrans(x, y))
    label.size = TEXT_SIZE_UM
    label.halign = db.HAlign.HAlignLeft
    return label


def draw(gds, placement, png, width):
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    boxes = []
    for instance in top.each_inst():
        box = instance.dbbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    placed = match(rows_bottom_up(Path(placement).read_text()), boxes)

    # overlay layers, one per block, and the legend to the right of the cell
    legends = list(dict.fromkeys((legend, colour) for _, legend, colour in BLOCKS))
    layers = {legend: layout.layer(OVERLAY_DATATYPE, index) for index, (legend, _) in enumerate(legends)}
    text_layer = layout.layer(OVERLAY_DATATYPE + 1, 0)
    for name, (left, bottom, right, top_edge) in placed.items():
        top.shapes(layers[block_of(name)[0]]).insert(db.DBox(left, bottom, right, top_edge))
    cell_box = top.dbbox()
    key_x = cell_box.right + 8.0
    for index, (legend, _) in enumerate(legends):
        key_y = cell_box.top - 10.0 - 14.0 * index
        top.shapes(layers[legend]).insert(db.DBox(key_x, key_y, key_x + 8.0, key_y + 8.0))
        top.shapes(text_layer).insert(text(db, legend, key_x + 12.0, key_y + 1.0))
    top.shapes(text_layer).insert(text(db, f"state_core, {cell_box.width():.1f} x {cell_box.height():.1f} um", key_x, cell_box.bottom + 2.0))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-font", "0")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.max_hier()
    shown = {layout.layer(layer, datatype) for layer, datatype in SHOWN_LAYERS}
    colours = {layers[legend]: colour for legend, colour in legends}
    iterator = view.begin_layers()
    while not iterator.at_end():
        properties = iterator.current()
        index = properties.layer_index()
        if index in colours:
            properties.fill_color = properties.frame_color = colours[index]
            properties.dither_pattern = 2
            properties.width = 2
        elif index == text_layer:
            properties.visible = True
        elif index in shown:
            properties.fill_color = properties.frame_color = 0xB8B8B8 if index != layout.layer(89, 44) else 0x8C8C8C
            properties.dither_pattern = 1
        else:
            properties.visible = False
        view.set_layer_properties(iterator, properties)
        iterator.next()
    view.zoom_box(db.DBox(cell_box.left - 4.0, cell_box.bottom - 4.0, key_x + 165.0, cell_box.top + 4.0))
    height = round(width * (cell_box.height() + 8.0) / (key_x + 169.0 - cell_box.left))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/state_core.gds")
    parser.add_argument("--placement", default="build/layout/placement.tcl")
    parser.add_argument("--png", default="doc/state_core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    try:
        for path in (args.gds, args.placement):
            if not Path(path).is_file():
                raise PlotError(f"missing {path} (make layout)")
        draw(args.gds, args.placement, args.png, args.width)
    except PlotError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    print(f"plot_layout: wrote {args.png} ({Path(args.png).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
