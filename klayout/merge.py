import os
import sys

import pya


def fail(message):
    print("merge.py: " + message, file=sys.stderr)
    if output_path and os.path.exists(output_path):
        os.remove(output_path)
    sys.exit(1)


def read(path, what):
    if not os.path.isfile(path):
        fail("%s layout %s not found" % (what, path))
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail("cannot read %s layout %s: %s" % (what, path, error))
    return layout


# INPUT

output_path = globals().get("out")
route_path = globals().get("route")
devices_path = globals().get("devices")
if not output_path or not route_path or not devices_path:
    fail("usage: klayout -zz -r merge.py -rd route=ROUTE.gds -rd devices=CELLS.gds -rd out=MERGED.gds [-rd top=NAME]")

route_layout = read(route_path, "route")
device_layout = read(devices_path, "device")

top_name = globals().get("top")
if not top_name:
    tops = route_layout.top_cells()
    if len(tops) != 1:
        fail("%s has %d top cells (%s); name one with -rd top=NAME"
             % (route_path, len(tops), ", ".join(c.name for c in tops) or "none"))
    top_name = tops[0].name

# TOP CELLS

top_cell = route_layout.cell(top_name)
if top_cell is None or not top_cell.is_top():
    fail("%s has no top cell %s" % (route_path, top_name))
source = device_layout.cell(top_name)
if source is None or not source.is_top():
    fail("%s has no top cell %s" % (devices_path, top_name))
if abs(route_layout.dbu - device_layout.dbu) > 1e-12:
    fail("database units differ: %g um in %s, %g um in %s" % (route_layout.dbu, route_path, device_layout.dbu, devices_path))
for cell in device_layout.each_cell():
    if cell.is_proxy():
        fail("%s: cell %s is a library reference" % (devices_path, cell.name))

taken = {cell.name for cell in route_layout.each_cell()}
wanted = {device_layout.cell(index).name for index in source.called_cells()}
clash = sorted(taken & wanted)
if clash:
    fail("cells %s are in both %s and %s" % (", ".join(clash), route_path, devices_path))

# MERGE

count = source.child_instances()
top_cell.copy_tree(source)
merged = {route_layout.cell(index).name for index in top_cell.called_cells()}
if not wanted <= merged:
    fail("device cells %s were renamed in the merge" % ", ".join(sorted(wanted - merged)))
if len(route_layout.top_cells()) != 1:
    fail("the merged layout has %d top cells" % len(route_layout.top_cells()))
for cell in route_layout.each_cell():
    if cell.is_proxy():
        fail("cell %s is still a library reference" % cell.name)

# WRITE

options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.write_context_info = False
options.gds2_write_timestamps = False
options.gds2_write_cell_properties = False
options.gds2_write_file_properties = False
os.makedirs(os.path.dirname(os.path.abspath(output_path)), exist_ok=True)
partial = output_path + ".partial"
route_layout.write(partial, options)
os.replace(partial, output_path)
print("merge.py: %s with %d device instances, written to %s" % (top_name, count, output_path))
