"""Draws doc/floorplan.png and doc/rf_core_layout.png from build/layout/rf_core.gds."""

import re
import sys

import klayout.db as db
import klayout.lay as lay

NAME = 61

# floor plan groups: pattern of the instance name, label, colour
GROUPS = [
    (r"^(lna_p|lna_n|fb_ip|fb_in|fb_qp|fb_qn)_([ab])_", None, None),
    (r"^dummy_(left|right)", "D", 0x808080),
    (r"^cc_(.*)$", "Cc", 0xd9c27a),
    (r"^output_([pn])$", "Co", 0xd9a05b),
    (r"^switch_(up|down)", "sw", 0x6fa8dc),
    (r"^coupling_", "LO C", 0xb4a7d6),
    (r"^driver_", "drv", 0x8e7cc3),
    (r"^(rbias|rbottom|rtop|bias)_", "R", 0x93c47d),
]
UNIT_COLOURS = {
    "lna_p": 0xe06666, "lna_n": 0xcc4125,
    "fb_ip": 0x3d85c6, "fb_in": 0x0b5394,
    "fb_qp": 0x6aa84f, "fb_qn": 0x38761d,
}
UNIT_LABELS = {
    "lna_p": "LNA+", "lna_n": "LNA-",
    "fb_ip": "FB I+", "fb_in": "FB I-",
    "fb_qp": "FB Q+", "fb_qn": "FB Q-",
}


def classify(name):
    for pattern, label, colour in GROUPS:
        match = re.match(pattern, name)
        if not match:
            continue
        if label is None:
            unit, half = match.groups()
            return f"{UNIT_LABELS[unit]} {half}", UNIT_COLOURS[unit], unit + half
        if label == "Cc":
            return f"Cc {UNIT_LABELS[match.group(1)]}", colour, name
        if label == "Co":
            return f"Co {match.group(1)}", colour, name
        if label == "D":
            return label, colour, "dummy_" + match.group(1)
        return label, colour, name
    return None


def floorplan(source, top, path):
    """One box for each device group, labelled, on a white page"""
    boxes = {}
    for instance in top.each_inst():
        name = instance.property(NAME)
        found = classify(name) if name else None
        if found is None:
            continue
        label, colour, key = found
        box = instance.dbbox()
        if key in boxes:
            boxes[key][2] += box
        else:
            boxes[key] = [label, colour, box]
    if not boxes:
        sys.exit("pictures: no named instance in the layout")

    sketch = db.Layout()
    sketch.dbu = source.dbu
    cell = sketch.create_cell("floorplan")
    layers = {}
    for label, colour, box in boxes.values():
        if colour not in layers:
            layers[colour] = sketch.layer(len(layers) + 1, 0)
        cell.shapes(layers[colour]).insert(box)
        text = db.DText(label, db.DTrans(box.center().x, box.center().y))
        text.halign = db.HAlign.HAlignCenter
        text.valign = db.VAlign.VAlignCenter
        cell.shapes(layers[colour]).insert(text)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-font", "0")
    view.set_config("grid-visible", "false")
    view.set_config("default-text-size", "2")
    index = view.show_layout(sketch, False)
    for colour, layer in layers.items():
        properties = lay.LayerPropertiesNode()
        properties.source_layer_index = layer
        properties.source_cellview = index
        properties.fill_color = colour
        properties.frame_color = 0x000000
        properties.text_color = 0x000000
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
    view.select_cell(cell.cell_index(), index)
    view.max_hier()
    view.zoom_box(cell.dbbox().enlarged(3, 3))
    view.save_image(path, 700, int(700 * cell.dbbox().height() / cell.dbbox().width()) + 20)


def drawing(gds, path, properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    view.save_image(path, 600, int(600 * box.height() / box.width()))


def main(gds, plan, picture, properties):
    source = db.Layout()
    source.read(gds)
    top = source.cell("rf_core")
    if top is None:
        sys.exit(f"pictures: {gds} has no cell rf_core")
    floorplan(source, top, plan)
    drawing(gds, picture, properties)


if __name__ == "__main__":
    main(*sys.argv[1:5])
