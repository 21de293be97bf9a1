#!/usr/bin/env python3
# GDS reader of check-layout

import math
import sys

TAP = ("tap", 65, 44)
METALS = [("li1", 67, 20), ("met1", 68, 20), ("met2", 69, 20), ("met3", 70, 20),
          ("met4", 71, 20), ("met5", 72, 20)]
LOOP_LAYERS = [TAP] + METALS
KEEPOUT_LAYERS = [("diff", 65, 20), TAP, ("nwell", 64, 20), ("poly", 66, 20), ("capm", 89, 44)]
MET5 = (72, 20)
RESISTOR_MARKERS = [(72, 13), (72, 15)]
GDS_HEADER = b"\x00\x06\x00\x02"


def fail(message):
    print("error: " + message)
    sys.exit(1)


def usage():
    print("usage: layoutread.py GDS CELL", file=sys.stderr)
    sys.exit(2)


# Collect one layer of the cell and everything below it
def flat(db, layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def um(value, dbu):
    return "%.6f" % (value * dbu)


def box_text(box, dbu):
    return " ".join(um(v, dbu) for v in (box.left, box.bottom, box.right, box.top))


# Cut a Manhattan region into rectangles
def rectangles(db, region, what):
    boxes = []
    for polygon in region.each_merged():
        if not polygon.is_rectilinear():
            fail("%s has an edge that is not horizontal or vertical" % what)
        for piece in polygon.decompose_trapezoids():
            boxes.append(piece.bbox())
    return boxes


def point_to_box(x, y, box):
    dx = max(box.left - x, 0, x - box.right)
    dy = max(box.bottom - y, 0, y - box.top)
    return math.hypot(dx, dy)


def box_to_box(one, other):
    dx = max(other.left - one.right, 0, one.left - other.right)
    dy = max(other.bottom - one.top, 0, one.bottom - other.top)
    return math.hypot(dx, dy)


def point_to_segment(x, y, x1, y1, x2, y2):
    dx = x2 - x1
    dy = y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length))
    return math.hypot(x - (x1 + t * dx), y - (y1 + t * dy))


# Measure the least distance from a polygon that does not touch the box
#
# Outside a convex box the closest pair of points has an end of an edge
# or a corner of the box in it, so both are tried.
def polygon_to_box(polygon, box):
    corners = [(box.left, box.bottom), (box.right, box.bottom), (box.left, box.top), (box.right, box.top)]
    least = math.inf
    for edge in polygon.each_edge():
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        least = min(least, point_to_box(x1, y1, box), point_to_box(x2, y2, box))
        for cx, cy in corners:
            least = min(least, point_to_segment(cx, cy, x1, y1, x2, y2))
    return least


def main():
    if len(sys.argv) != 3:
        usage()
    path, name = sys.argv[1], sys.argv[2]

    # Load the klayout module of this Python
    try:
        import klayout.db as db
    except ImportError:
        fail("%s has no klayout module, so the GDS can't be read" % sys.executable)

    # Check the file before KLayout guesses its format
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        fail("cannot read %s: %s" % (path, error.strerror))
    if len(head) == 0:
        fail("%s is empty" % path)
    if head != GDS_HEADER:
        fail("%s is not a GDS stream file" % path)

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail("KLayout cannot read %s: %s" % (path, str(error).splitlines()[0]))
    if layout.cells() == 0:
        fail("%s holds no cell" % path)
    cell = layout.cell(name)
    if cell is None:
        tops = sorted(top.name for top in layout.top_cells())
        below = sorted(each.name for each in layout.each_cell() if each.name not in tops)
        held = "%d %s, %s at the top" % (layout.cells(), "cell" if layout.cells() == 1 else "cells", ", ".join(tops))
        if below:
            held += " and %s below" % ", ".join(below)
        fail("%s has no cell %s (it holds %s)" % (path, name, held))
    dbu = layout.dbu
    print("dbu %.9g" % dbu)
    print("cell %s" % name)

    # Find the spirals as the connected pieces of rm5
    met5 = flat(db, layout, cell, *MET5)
    markers = db.Region()
    for layer, datatype in RESISTOR_MARKERS:
        markers += flat(db, layout, cell, layer, datatype)
    rm5 = (met5 & markers).merged()
    plain = met5 - rm5
    pieces = sorted(rm5.each_merged(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    boxes = []
    for number, polygon in enumerate(pieces, 1):
        box = polygon.bbox()
        boxes.append(box)
        print("spiral %d %s" % (number, box_text(box, dbu)))
        for piece in rectangles(db, db.Region(polygon), "the rm5 of spiral %d" % number):
            print("rm5 %d %s" % (number, box_text(piece, dbu)))

        # Keep the plain met5 inside the box, which holds both end squares
        inside = plain & db.Region(box)
        for piece in rectangles(db, inside, "the met5 inside spiral %d" % number):
            print("m5 %d %s" % (number, box_text(piece, dbu)))
        points = " ".join("%s %s" % (um(p.x, dbu), um(p.y, dbu)) for p in polygon.each_point_hull())
        print("outline %d %d %s" % (number, polygon.holes(), points))

    # Report every hole in the tap and in the metals
    for layer, number, datatype in LOOP_LAYERS:
        for polygon in flat(db, layout, cell, number, datatype).each_merged():
            for hole in range(polygon.holes()):
                inner = db.Polygon(list(polygon.each_point_hole(hole))).bbox()
                print("loop %s %s %s" % (layer, box_text(inner, dbu), box_text(polygon.bbox(), dbu)))

    # Find the nearest shape of each keep-out layer to each spiral
    for layer, number, datatype in KEEPOUT_LAYERS:
        shapes = list(flat(db, layout, cell, number, datatype).each_merged())
        for index, box in enumerate(boxes, 1):
            if not shapes:
                print("clear %s %d" % (layer, index))
                continue
            touching = db.Region(box)
            best = None
            for polygon in shapes:
                if best is not None and box_to_box(polygon.bbox(), box) >= best[0]:
                    continue
                if not db.Region(polygon).interacting(touching).is_empty():
                    distance = 0.0
                else:
                    distance = polygon_to_box(polygon, box)
                if best is None or distance < best[0]:
                    best = (distance, polygon.bbox())
            print("near %s %d %.6f %s" % (layer, index, best[0] * dbu, box_text(best[1], dbu)))
    print("end")


if __name__ == "__main__":
    main()
