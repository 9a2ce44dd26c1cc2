import math
import os
import sys
import traceback

import pya

# LAYERS, GDS number and datatype of the kit's layer map
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# LIMITS, in um
LU_B = 20.0
CIRCLE_POINTS = 360  # polygon for the Euclidean reach of a tie, within 1 nm of the circle at 20 um

# rule, layer, space, width above which a line is wide, parallel run above which the space applies
WIDE_SPACE = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]
SEARCH = 10.0  # spaces are measured out to this multiple of the limit


class Unreadable(Exception):
    pass


failures = 0


def report(cell, check, figure, passed):
    global failures
    if not passed:
        failures += 1
    print("%-9s %-11s %-72s %s" % (cell, check, figure, "pass" if passed else "FAIL"))


def um(value):
    return "%.3f um" % value


def at(box, dbu):
    return "(%.3f, %.3f)" % (box.center().x * dbu, box.center().y * dbu)


# INPUT

def load(path, name):
    if not path or not name:
        raise Unreadable("usage: klayout -zz -r rules.py -rd gds=CELL.gds -rd cell=NAME, or python3 rules.py CELL.gds NAME")
    if not os.path.isfile(path):
        raise Unreadable("%s not found" % path)
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable("cannot read %s: %s" % (path, error))
    cell = layout.cell(name)
    if cell is None:
        raise Unreadable("%s has no cell %s" % (path, name))
    return layout, cell


def region(layout, cell, layer, needed=None):
    index = layout.find_layer(layer[0], layer[1])
    shapes = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    if needed and shapes.is_empty():
        raise Unreadable("%s: no shapes on %s (%d/%d), which %s needs" % (cell.name, needed[0], layer[0], layer[1], needed[1]))
    return shapes


def labels(layout, cell, text):
    points = pya.Region()
    for layer in (METAL1, METAL1_PIN, METAL1_TEXT):
        index = layout.find_layer(layer[0], layer[1])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string == text:
                point = shape.text_pos
                points.insert(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return points


def devices(layout, cell):
    """Boxes of the leaf cell instances under cell: the placed PCells of a merged layout."""
    found = []

    def walk(parent, trans):
        for instance in parent.each_inst():
            child = layout.cell(instance.cell_index)
            for each in instance.cell_inst.each_cplx_trans():
                placed = trans * each
                if child.child_instances() == 0:
                    if not child.bbox().empty():
                        found.append((child.name, child.bbox().transformed(placed)))
                else:
                    walk(child, placed)

    walk(cell, pya.ICplxTrans())
    return found


def filled(shapes):
    hulls = pya.Region()
    for polygon in shapes.each():
        hulls.insert(pya.Polygon(list(polygon.each_point_hull())))
    hulls.merge()
    return hulls


# GUARD RING

def contact_gaps(ring, contacts, dbu):
    """Largest gap along each side of a rectangular ring, and the gap that one more contact would fill."""
    outer = ring.bbox()
    if ring.holes() != 1:
        return None, "the ring has %d holes" % ring.holes()
    hole = pya.Polygon(list(ring.each_point_hole(0)))
    if not hole.is_box() or not pya.Polygon(list(ring.each_point_hull())).is_box():
        return None, "the ring at %s is not rectangular, so its sides are not defined" % at(outer, dbu)
    inner = hole.bbox()
    sides = [
        ("bottom", pya.Box(inner.left, outer.bottom, inner.right, inner.bottom), True),
        ("top", pya.Box(inner.left, inner.top, inner.right, outer.top), True),
        ("left", pya.Box(outer.left, inner.bottom, inner.left, inner.top), False),
        ("right", pya.Box(inner.right, inner.bottom, outer.right, inner.top), False),
    ]
    worst = None
    for name, strip, horizontal in sides:
        row = contacts & pya.Region(strip)
        spans = sorted((box.left, box.right) if horizontal else (box.bottom, box.top)
                       for box in (polygon.bbox() for polygon in row.each()))
        if len(spans) < 2:
            return None, "%s side of the ring at %s has %d contacts" % (name, at(outer, dbu), len(spans))
        start, end = (strip.left, strip.right) if horizontal else (strip.bottom, strip.top)
        size = min(b - a for a, b in spans)

        # contacts side by side across the ring count as one place along it
        merged = [spans[0]]
        for low, high in spans[1:]:
            if low <= merged[-1][1]:
                merged[-1] = (merged[-1][0], max(merged[-1][1], high))
            else:
                merged.append((low, high))
        spans = merged
        if len(spans) < 2:
            return None, "%s side of the ring at %s has its contacts in one place" % (name, at(outer, dbu))
        space = min(b[0] - a[1] for a, b in zip(spans, spans[1:]))
        # one more contact fits where a gap takes the contact and a space on either side
        allowed = 2 * space + size
        gaps = [(spans[0][0] - start, start)] + [(b[0] - a[1], a[1]) for a, b in zip(spans, spans[1:])] \
            + [(end - spans[-1][1], spans[-1][1])]
        gap, where = max(gaps)
        spot = pya.Point(where, strip.center().y) if horizontal else pya.Point(strip.center().x, where)
        if worst is None or gap - allowed > worst[0] - worst[1]:
            worst = (gap, allowed, name, spot)
    return worst, None


def guard_ring(name, layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV, ("Activ", "the guard ring"))
    psd = region(layout, cell, PSD, ("pSD", "the guard ring"))
    cont = region(layout, cell, CONT, ("Cont", "the guard ring"))
    metal1 = region(layout, cell, METAL1, ("Metal1", "the guard ring"))
    placed = devices(layout, cell)
    if not placed:
        raise Unreadable("%s: no device instances, so the guard ring has nothing to enclose" % name)

    # RINGS: Activ with a hole around at least one device
    rings = []
    for polygon in activ.each():
        for index in range(polygon.holes()):
            hole = pya.Region(pya.Polygon(list(polygon.each_point_hole(index))))
            inside = [device for device in placed if (pya.Region(device[1]) - hole).is_empty()]
            if inside:
                rings.append((polygon, hole, inside))
                break
    enclosed = {id(device) for ring in rings for device in ring[2]}
    outside = [device for device in placed if id(device) not in enclosed]
    if not rings:
        extent = pya.Box()
        for device in placed:
            extent += device[1]
        around = [polygon for polygon in (activ & psd).each() if extent.inside(polygon.bbox())]
        report(name, "ring.Activ", "no closed ring of p+ Activ around the devices (%d), the ring is %s"
               % (len(placed), "open" if around else "missing"), False)
        return
    if outside:
        report(name, "ring.Activ", "%d of %d devices outside every ring, first %s at %s"
               % (len(outside), len(placed), outside[0][0], at(outside[0][1], dbu)), False)
    else:
        holes = [ring[0].holes() for ring in rings]
        report(name, "ring.Activ", "%d ring(s), %s hole(s), %d devices inside"
               % (len(rings), "+".join(str(count) for count in holes), len(placed)), max(holes) == 1)

    # LAYERS OVER THE RING
    for check, layer in (("ring.pSD", psd), ("ring.Metal1", metal1)):
        open_rings = []
        for polygon, hole, inside in rings:
            cover = pya.Region(polygon) & layer
            if not (hole - filled(cover)).is_empty():
                bare = pya.Region(polygon) - layer
                open_rings.append(bare.bbox() if not bare.is_empty() else polygon.bbox())
        if open_rings:
            report(name, check, "ring is open or missing on %s, first at %s" % (check[5:], at(open_rings[0], dbu)), False)
        else:
            report(name, check, "%d ring(s) closed" % len(rings), True)

    # CONTACT ROW
    worst = None
    for polygon, hole, inside in rings:
        contacts = cont.inside(pya.Region(polygon))
        gap, problem = contact_gaps(polygon, contacts, dbu)
        if problem:
            report(name, "ring.Cont", problem, False)
            break
        if worst is None or gap[0] - gap[1] > worst[0] - worst[1]:
            worst = gap
    else:
        gap, allowed, side, spot = worst
        report(name, "ring.Cont", "largest gap %s on the %s side at (%.3f, %.3f), one more contact fits at %s"
               % (um(gap * dbu), side, spot.x * dbu, spot.y * dbu, um(allowed * dbu)), gap < allowed)

    # TIE TO VSS
    vss = labels(layout, cell, "VSS")
    if vss.is_empty():
        report(name, "ring.VSS", "no VSS label on Metal1 in %s" % name, False)
        return
    loose = []
    for polygon, hole, inside in rings:
        net = metal1.interacting(pya.Region(polygon) & metal1)
        if net.interacting(vss).is_empty():
            loose.append(polygon.bbox())
    if loose:
        report(name, "ring.VSS", "Metal1 of the ring at %s does not reach the VSS label" % at(loose[0], dbu), False)
    else:
        report(name, "ring.VSS", "Metal1 of %d ring(s) reaches the VSS label" % len(rings), True)


# LATCH-UP

def reach(ties, distance):
    """Every point within distance of ties: the ties, a circle at each corner and a band along each edge."""
    circle = [(distance * math.cos(2 * math.pi * k / CIRCLE_POINTS), distance * math.sin(2 * math.pi * k / CIRCLE_POINTS))
              for k in range(CIRCLE_POINTS)]
    covered = pya.Region()
    covered.insert(ties)
    for edge in ties.edges().each():
        start, end = edge.p1, edge.p2
        covered.insert(pya.Polygon([pya.Point(round(start.x + x), round(start.y + y)) for x, y in circle]))
        length = edge.length()
        if length == 0:
            continue
        nx = -(end.y - start.y) * distance / length
        ny = (end.x - start.x) * distance / length
        band = [(start.x + nx, start.y + ny), (end.x + nx, end.y + ny), (end.x - nx, end.y - ny), (start.x - nx, start.y - ny)]
        covered.insert(pya.Polygon([pya.Point(round(x), round(y)) for x, y in band]))
    covered.merge()
    return covered


def latchup(name, layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = pya.Region(cell.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ptap = (activ & psd) & pwell
    ties = ptap.interacting(region(layout, cell, CONT) & ptap)
    if nplus.is_empty():
        report(name, "LU.b", "no N+ Activ outside NWell, none found", True)
        return
    if ties.is_empty():
        report(name, "LU.b", "N+ Activ at %s and no substrate tie" % at(nplus.bbox(), dbu), False)
        return
    limit = int(round(LU_B / dbu))
    far = nplus - reach(ties, limit)

    # largest distance, by bisection on the reach
    low, high = 0, limit
    if not far.is_empty():
        high = 2 * limit
        while not (nplus - reach(ties, high)).is_empty():
            high *= 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    farthest = (nplus - reach(ties, low)).bbox()
    report(name, "LU.b", "largest distance from N+ Activ to a substrate tie %s at %s, limit %s"
           % (um(high * dbu), at(farthest, dbu), um(LU_B)), far.is_empty())


# SPACE BESIDE WIDE LINES

def wide_space(name, layout, cell):
    dbu = layout.dbu
    for rule, layer, space, width, run in WIDE_SPACE:
        metal = region(layout, cell, METALS[layer])
        half = int(round(width / dbu / 2))
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            report(name, rule, "no %s wider than %g um, none found" % (layer, width), True)
            continue
        search = int(round(SEARCH * space / dbu))
        pairs = metal.separation_check(wide, search, False, pya.Region.Euclidian, None,
                                       int(round(run / dbu)) + 1, None)
        if pairs.is_empty():
            report(name, rule, "no %s within %s of a line wider than %g um over a run above %g um, none found"
                   % (layer, um(SEARCH * space), width, run), True)
            continue
        nearest = min(pairs.each(), key=lambda pair: pair.distance())
        found = nearest.distance() * dbu
        report(name, rule, "smallest space %s at %s, limit %s" % (um(found), at(nearest.bbox(), dbu), um(space)),
               found >= space - dbu / 2)


# MAIN

def main():
    path = globals().get("gds")
    name = globals().get("cell")
    # the same script runs under a plain Python with the klayout module, which starts in a tenth of the time
    if path is None and name is None and len(sys.argv) == 3 and sys.argv[0].endswith("rules.py"):
        path, name = sys.argv[1], sys.argv[2]
    layout, cell = load(path, name)
    guard_ring(name, layout, cell)
    latchup(name, layout, cell)
    wide_space(name, layout, cell)
    if failures:
        print("rules.py: %s: %d check(s) failed" % (name, failures))
        sys.exit(1)


try:
    main()
except Unreadable as error:
    print("rules.py: cannot check: %s" % error)
    sys.exit(2)
except SystemExit:
    raise
except BaseException:
    traceback.print_exc(file=sys.stdout)
    print("rules.py: cannot check: the script stopped on an exception")
    sys.exit(2)
