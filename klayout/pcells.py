import json
import math
import os
import re
import sys

import pya

LIBRARY = "SG13_dev"
GRID = 0.005  # um, the kit's manufacturing grid
TOLERANCE = 1  # database units of 1 nm


def fail(message):
    print("pcells.py: " + message, file=sys.stderr)
    if output_path and os.path.exists(output_path):
        os.remove(output_path)
    sys.exit(1)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def cell_name(pcell, params):
    words = [pcell]
    for key in sorted(params):
        value = re.sub(r"[^A-Za-z0-9]", "_", str(params[key]).replace(".", "p").replace("-", "m"))
        words.append(key + value)
    return "_".join(words)


def box_text(box):
    return "(%.3f, %.3f; %.3f, %.3f)" % (box.left, box.bottom, box.right, box.top)


# INPUT

output_path = globals().get("out")
devices_path = globals().get("devices")
if not output_path or not devices_path:
    fail("usage: klayout -zz -r pcells.py -rd devices=LIST.json -rd out=CELLS.gds")
if not os.path.isfile(devices_path):
    fail("device list %s not found" % devices_path)
try:
    with open(devices_path) as file:
        data = json.load(file)
except (OSError, ValueError) as error:
    fail("cannot read %s: %s" % (devices_path, error))

if not isinstance(data, dict) or not isinstance(data.get("cell"), str) or not data["cell"]:
    fail("%s: no top cell name (\"cell\")" % devices_path)
devices = data.get("devices")
if not isinstance(devices, list) or not devices:
    fail("%s: the device list is empty" % devices_path)

# CHECK ENTRIES

library = pya.Library.library_by_name(LIBRARY)
if library is None:
    fail("library %s is not loaded; is KLAYOUT_PATH set to the kit's klayout folder?" % LIBRARY)
known = set(library.layout().pcell_names())

names = set()
for index, device in enumerate(devices):
    if not isinstance(device, dict) or not isinstance(device.get("name"), str) or not device["name"]:
        fail("device %d has no name" % index)
    name = device["name"]
    if name in names:
        fail("%s: name used twice" % name)
    names.add(name)
    if device.get("pcell") not in known:
        fail("%s: unknown pcell %r (not in %s)" % (name, device.get("pcell"), LIBRARY))
    params = device.get("params", {})
    if not isinstance(params, dict):
        fail("%s: params must be an object" % name)
    declared = {p.name for p in library.layout().pcell_declaration(device["pcell"]).get_parameters()}
    for key in sorted(set(params) - declared):
        fail("%s: %s has no parameter %r" % (name, device["pcell"], key))
    for key in ("x", "y"):
        if not is_number(device.get(key)):
            fail("%s: %s is not a number" % (name, key))
        if not on_grid(device[key]):
            fail("%s: %s = %r is off the %g um grid" % (name, key, device[key], GRID))
    if device.get("rotation") not in (0, 90, 180, 270):
        fail("%s: rotation must be 0, 90, 180 or 270" % name)
    if not isinstance(device.get("mirror"), bool):
        fail("%s: mirror must be true or false" % name)
    pins = device.get("pins")
    if not isinstance(pins, list):
        fail("%s: pins must be a list" % name)
    if not pins:
        fail("%s: no pins, so its placement cannot be checked" % name)
    for pin in pins:
        layer = pin.get("layer") if isinstance(pin, dict) else None
        box = pin.get("box") if isinstance(pin, dict) else None
        if not (isinstance(layer, list) and len(layer) == 2 and all(isinstance(v, int) for v in layer)
                and isinstance(box, list) and len(box) == 4 and all(is_number(v) for v in box)):
            fail("%s: pin %r needs layer [number, datatype] and box [x1, y1, x2, y2]" % (name, pin))

# PLACE DEVICES

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(data["cell"])
made = {}

for device in devices:
    name, params = device["name"], device.get("params", {})
    key = cell_name(device["pcell"], params)
    if key not in made:
        proxy = layout.create_cell(device["pcell"], LIBRARY, params)
        if proxy is None:
            fail("%s: KLayout could not make %s with %s" % (name, device["pcell"], json.dumps(params)))
        if proxy.bbox().empty():
            fail("%s: %s with %s came out empty (the PCell failed)" % (name, device["pcell"], json.dumps(params)))
        # Static copies keep the output free of library references, so readers need no kit Python.
        static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
        static.flatten(True)
        layout.delete_cell(proxy.cell_index())
        if any(c.name == key for c in layout.each_cell() if c.cell_index() != static.cell_index()):
            fail("%s: cell name %s is taken" % (name, key))
        layout.rename_cell(static.cell_index(), key)
        made[key] = (static, params)
    elif made[key][1] != params:
        fail("%s: parameters %s and %s give the same cell name %s" % (name, json.dumps(params), json.dumps(made[key][1]), key))

    cell = made[key][0]
    placement = pya.DTrans(device["rotation"] // 90, device["mirror"], device["x"], device["y"])
    top.insert(pya.DCellInstArray(cell.cell_index(), placement))

    # PIN CHECK
    transform = placement.to_itype(layout.dbu)
    for pin in device["pins"]:
        number, datatype = pin["layer"]
        wanted = pya.DBox(*pin["box"]).to_itype(layout.dbu)
        index = layout.find_layer(number, datatype)
        shapes = pya.Region(cell.begin_shapes_rec(index)) if index is not None else pya.Region()
        found = list(shapes.each()) + list(shapes.merged().each())
        boxes = [p.transformed(transform).bbox() for p in found if p.is_box()]
        match = [b for b in boxes if max(abs(b.left - wanted.left), abs(b.bottom - wanted.bottom),
                                         abs(b.right - wanted.right), abs(b.top - wanted.top)) <= TOLERANCE]
        if not match:
            seen = sorted({box_text(b.to_dtype(layout.dbu)) for b in boxes})
            fail("%s: no %s shape on %d/%d at %s um (the placed cell has %s)"
                 % (name, device["pcell"], number, datatype, box_text(wanted.to_dtype(layout.dbu)),
                    ", ".join(seen[:8]) if seen else "nothing on that layer"))

layout.cleanup()
for cell in layout.each_cell():
    if cell.is_proxy():
        fail("cell %s is still a library reference" % cell.name)

# WRITE

options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.write_context_info = False
options.gds2_write_timestamps = False
options.gds2_write_cell_properties = False
options.gds2_write_file_properties = False
folder = os.path.dirname(os.path.abspath(output_path))
os.makedirs(folder, exist_ok=True)
partial = output_path + ".partial"
layout.write(partial, options)
os.replace(partial, output_path)
print("pcells.py: %d devices in %d cells, written to %s" % (len(devices), len(made), output_path))
