import os

import pya

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
NWELL = (31, 0)
MIM = (36, 0)
TOPMETAL2 = (134, 0)

# RING, in um; each side holds a whole number of contacts, 0.18 um from either corner of the hole
CONT_SIZE = 0.16
CONT_SPACE = 0.18
PITCH = CONT_SIZE + CONT_SPACE
SMALL = (2.0, 2.0, 2.0 + 100 * PITCH + CONT_SPACE, 2.0 + 60 * PITCH + CONT_SPACE)
LARGE = (2.0, 2.0, 2.0 + 340 * PITCH + CONT_SPACE, 2.0 + 160 * PITCH + CONT_SPACE)  # room for 20 um either side of the tie
RING_WIDTH = 1.0
PSD_OVER_ACTIV = 0.03
DEVICE = (25.0, 12.0)  # lower left corner of the 5 um MIM plate of the device cell

# LATCH-UP: a contacted tie strip at x = 50 to 51 um, the N+ islands at either side
TIE = (50.0, 10.0, 51.0, 48.0)
ISLAND = (0.3, 2.0)  # width across the strip, length along it
ISLAND_Y = 28.0

folder = globals().get("out") or os.path.dirname(os.path.abspath(__file__))


class Case:
    def __init__(self, name):
        self.name = name
        self.layers = {}
        self.devices = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.layers.setdefault(layer, pya.Region()).insert(pya.DBox(x0, y0, x1, y1).to_itype(0.001))

    def cut(self, layer, x0, y0, x1, y1):
        self.layers[layer] = self.layers.get(layer, pya.Region()) - pya.Region(pya.DBox(x0, y0, x1, y1).to_itype(0.001))

    def write(self):
        layout = pya.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        device = None
        for layer, shapes in sorted(self.layers.items()):
            top.shapes(layout.layer(*layer)).insert(shapes)
        for x, y in self.devices:
            if device is None:
                device = layout.create_cell("cmim_test")
                device.shapes(layout.layer(*MIM)).insert(pya.DBox(0, 0, 5.0, 5.0))
            top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))
        for text, layer, x, y in self.labels:
            top.shapes(layout.layer(*layer)).insert(pya.DText(text, x, y))
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.gds2_write_timestamps = False
        layout.write(os.path.join(folder, self.name + ".gds"), options)


def contact_row(x0, y0, x1, y1, horizontal):
    """Centres of the contacts of one side, from one corner of the hole to the other."""
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int(round((length - CONT_SPACE) / PITCH))
    centres = []
    for index in range(count):
        along = CONT_SPACE + index * PITCH + CONT_SIZE / 2
        centres.append((x0 + along, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, y0 + along))
    return centres


def ring(case, hole, contacts):
    left, bottom, right, top = hole
    outer = (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], outer[1], left, outer[3]),
        (right, outer[1], outer[2], outer[3]),
    ]
    for x0, y0, x1, y1 in sides:
        case.box(ACTIV, x0, y0, x1, y1)
        case.box(PSD, x0 - PSD_OVER_ACTIV, y0 - PSD_OVER_ACTIV, x1 + PSD_OVER_ACTIV, y1 + PSD_OVER_ACTIV)
        case.box(METAL1, x0, y0, x1, y1)
    if contacts is None:
        contacts = ring_contacts(hole)
    for side in contacts.values():
        for x, y in side:
            case.box(CONT, x - CONT_SIZE / 2, y - CONT_SIZE / 2, x + CONT_SIZE / 2, y + CONT_SIZE / 2)
    case.box(METAL1_PIN, outer[0], 10.0, left, 12.0)
    case.labels.append(("VSS", METAL1_TEXT, outer[0] + RING_WIDTH / 2, 11.0))


def ring_contacts(hole=SMALL):
    left, bottom, right, top = hole
    return {
        "bottom": contact_row(left, bottom - RING_WIDTH, right, bottom, True),
        "top": contact_row(left, top, right, top + RING_WIDTH, True),
        "left": contact_row(left - RING_WIDTH, bottom, left, top, False),
        "right": contact_row(right, bottom, right + RING_WIDTH, top, False),
    }


def gaps(row, widths, horizontal, starts):
    """Widens the space after contact starts[k] to widths[k] um by dropping one contact and closing up the rest."""
    row = list(row)
    for start, width in sorted(zip(starts, widths), reverse=True):
        shift = 2 * CONT_SPACE + CONT_SIZE - width
        kept = row[:start + 1]
        for x, y in row[start + 2:]:
            kept.append((x - shift, y) if horizontal else (x, y - shift))
        row = kept
    return row


def base(name, contacts=None, devices=(DEVICE,), hole=SMALL):
    case = Case(name)
    ring(case, hole, contacts)
    case.devices.extend(devices)
    return case


# GUARD RING

base("ring_closed").write()

case = base("ring_missing")
case.layers = {}
case.labels = []
case.box(ACTIV, *TIE)
case.box(PSD, TIE[0] - 0.03, TIE[1] - 0.03, TIE[2] + 0.03, TIE[3] + 0.03)
case.box(CONT, 50.42, 20.0, 50.58, 20.16)
case.box(METAL1, *TIE)
case.labels.append(("VSS", METAL1_TEXT, 50.5, 20.0))
case.write()

GAP = (10.0, 0.0, 11.0, 2.5)  # 1 um window across the bottom side
for layer, name in ((ACTIV, "activ"), (PSD, "psd"), (METAL1, "metal1")):
    case = base("ring_cut_" + name)
    case.cut(layer, *GAP)
    case.write()

contacts = ring_contacts()
contacts["bottom"] = [(x, y) for x, y in contacts["bottom"] if not GAP[0] - CONT_SIZE / 2 < x < GAP[2] + CONT_SIZE / 2]
base("ring_cut_cont", contacts).write()

for width, name in ((0.515, "ring_cont_gap_0p515"), (0.52, "ring_cont_gap_0p520")):
    contacts = ring_contacts()
    contacts["bottom"] = gaps(contacts["bottom"], [width], True, [50])
    base(name, contacts).write()

# the same two gaps, the larger first on the bottom side and then on the left side
contacts = ring_contacts()
contacts["bottom"] = gaps(contacts["bottom"], [0.45, 0.5], True, [20, 70])
contacts["left"] = gaps(contacts["left"], [0.47], False, [30])
base("ring_gaps_bottom", contacts).write()
contacts = ring_contacts()
contacts["bottom"] = gaps(contacts["bottom"], [0.47], True, [20])
contacts["left"] = gaps(contacts["left"], [0.5, 0.45], False, [15, 40])
base("ring_gaps_left", contacts).write()

contacts = ring_contacts()
contacts["bottom"] = [(x, y + offset) for x, y in contacts["bottom"] for offset in (-0.25, 0.25)]
base("ring_two_rows", contacts).write()

case = base("ring_no_vss")
case.labels = []
case.write()

case = base("ring_vss_apart")
case.labels = [("VSS", METAL1_TEXT, 10.5, 10.5)]
case.box(METAL1, 10.0, 10.0, 11.0, 11.0)
case.write()

base("ring_no_device", devices=()).write()
base("device_outside", devices=(DEVICE, (SMALL[2] + RING_WIDTH + 0.1, 5.0))).write()
base("device_at_hole_edge", devices=(DEVICE, (SMALL[2] - 5.0, 5.0))).write()
base("device_over_hole_edge", devices=(DEVICE, (SMALL[2] - 4.995, 5.0))).write()


# LATCH-UP

def tie(case, contacted=True):
    case.box(ACTIV, *TIE)
    case.box(PSD, TIE[0] - 0.03, TIE[1] - 0.03, TIE[2] + 0.03, TIE[3] + 0.03)
    if contacted:
        y = TIE[1] + 0.2
        while y + CONT_SIZE < TIE[3] - 0.2:
            case.box(CONT, 50.42, y, 50.58, y + CONT_SIZE)
            y += PITCH


def island(case, far):
    """N+ island whose farthest point lies far um from the tie strip, to its right (far > 0) or left."""
    if far > 0:
        case.box(ACTIV, TIE[2] + far - ISLAND[0], ISLAND_Y, TIE[2] + far, ISLAND_Y + ISLAND[1])
    else:
        case.box(ACTIV, TIE[0] + far, ISLAND_Y, TIE[0] + far + ISLAND[0], ISLAND_Y + ISLAND[1])


for far, name in ((19.9, "lu_19p9"), (20.1, "lu_20p1"), (20.4, "lu_whole_20p1")):
    case = base(name, hole=LARGE)
    tie(case)
    island(case, far)
    case.write()

for first, second, name in ((-15.0, 19.9, "lu_far_right"), (-19.9, 15.0, "lu_far_left")):
    case = base(name, hole=LARGE)
    tie(case)
    island(case, first)
    island(case, second)
    case.write()

case = base("lu_tie_without_cont", hole=LARGE)
tie(case, contacted=False)
island(case, 10.0)
case.write()

case = base("lu_in_nwell", hole=LARGE)
tie(case)
island(case, 30.0)
case.box(NWELL, TIE[2] + 28.0, ISLAND_Y - 2.0, TIE[2] + 32.0, ISLAND_Y + ISLAND[1] + 2.0)
case.write()


# SPACE BESIDE WIDE LINES
# The pairs stand right of the ring, more than the widest search of rules.py away from its Metal1.

def pair(case, layer, x, width, space, run, neighbour, y=5.0):
    """Wide line of width um at x, and a neighbour of width neighbour um to its right at space um."""
    case.box(layer, x, y, x + width, y + run)
    case.box(layer, x + width + space, y, x + width + space + neighbour, y + run)


SPACES = [
    ("m1e", METAL1, 0.5, 2.0, 0.2, 0.22),
    ("m2e", METAL2, 0.5, 2.0, 0.2, 0.24),
    ("m1f", METAL1, 10.5, 11.0, 0.5, 0.6),
    ("m3f", (30, 0), 10.5, 11.0, 0.5, 0.6),
    ("tm2", TOPMETAL2, 5.5, 51.0, 2.0, 5.0),
]
for prefix, layer, width, run, neighbour, limit in SPACES:
    step = 0.001
    for space in (limit - step, limit + step):
        case = base("%s_%s" % (prefix, ("%.3f" % space).replace(".", "p")))
        pair(case, layer, 45.0, width, space, run, neighbour)
        case.write()

# two wide lines and their neighbours, the nearer pair first and then second
for first, second, name in ((0.23, 0.26, "m1e_near_first"), (0.26, 0.23, "m1e_near_second")):
    case = base(name)
    pair(case, METAL1, 45.0, 0.5, first, 2.0, 0.2)
    pair(case, METAL1, 55.0, 0.5, second, 2.0, 0.2)
    case.write()

# the parallel run and the width at their limits
for run, name in ((1.0, "m1e_run_1p000"), (1.005, "m1e_run_1p005")):
    case = base(name)
    pair(case, METAL1, 45.0, 0.5, 0.2, run, 0.2)
    case.write()
for width, name in ((0.3, "m1e_width_0p300"), (0.305, "m1e_width_0p305")):
    case = base(name)
    pair(case, METAL1, 45.0, width, 0.2, 2.0, 0.2)
    case.write()


# UNREADABLE INPUT

Case("empty_cell").write()
with open(os.path.join(folder, "garbled.gds"), "wb") as garbled:
    garbled.write(b"this is no GDS stream\n" * 8)
with open(os.path.join(folder, "ring_closed.gds"), "rb") as whole:
    stream = whole.read()
with open(os.path.join(folder, "truncated.gds"), "wb") as truncated:
    truncated.write(stream[:len(stream) // 2])
