#!/usr/bin/env python3
# Test top cells for check-layout

import os
import sys

import klayout.db as db

SPIRAL = "hopcoil_spiral"
TOP = "hopcoil_vco"
MET1 = (68, 20)
MET4 = (71, 20)
MET5 = (72, 20)
MET5_RESISTOR = (72, 13)
VIA4 = (71, 44)
LI1 = (67, 20)
TAP = (65, 44)
LAYERS = {"diff": (65, 20), "tap": TAP, "nwell": (64, 20), "poly": (66, 20), "capm": (89, 44)}

# Place the pair away from the origin, so no reader can rely on it.
# Lengths are in database units of 1 nm.
ORIGIN_X = -311115
ORIGIN_Y = 87230


class Case:
    def __init__(self, spiral_gds, gap):
        self.layout = db.Layout()
        self.layout.read(spiral_gds)
        self.spiral = self.layout.cell(SPIRAL)
        box = self.spiral.bbox()
        if box.left != 0 or box.bottom != 0:
            raise SystemExit("vco_layouts.py: %s does not start at the origin" % SPIRAL)
        self.width = box.width()
        self.height = box.height()

        # Measure the outer end square and the underpass from the drawing
        met5 = db.Region(self.spiral.begin_shapes_rec(self.layout.layer(*MET5)))
        marked = db.Region(self.spiral.begin_shapes_rec(self.layout.layer(*MET5_RESISTOR)))
        ends = [polygon.bbox() for polygon in (met5 - marked).each_merged()]
        self.w = max(end.width() for end in ends if end.right == box.right and end.top == box.top)
        self.underpass = db.Region(self.spiral.begin_shapes_rec(self.layout.layer(*MET4))).bbox()
        self.gap = gap
        self.top = self.layout.create_cell(TOP)

    def shape(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.Box(left, bottom, right, top))

    def place(self, transform):
        self.top.insert(db.CellInstArray(self.spiral.cell_index(), transform))

    # Place the left spiral as drawn, moved by (dx, dy)
    def left(self, dx=0, dy=0, rotated=False):
        if rotated:
            self.place(db.Trans(db.Trans.R180, ORIGIN_X + self.width + dx, ORIGIN_Y + self.height + dy))
        else:
            self.place(db.Trans(db.Trans.R0, ORIGIN_X + dx, ORIGIN_Y + dy))

    # Place the right spiral as the mirror image of the left, moved by (dx, dy)
    def right(self, dx=0, dy=0, how="mirrored"):
        x = ORIGIN_X + 2 * self.width + self.gap + dx
        y = ORIGIN_Y + dy
        if how == "mirrored":
            self.place(db.Trans(db.Trans.M90, x, y))
        elif how == "translated":
            self.place(db.Trans(db.Trans.R0, x - self.width, y))
        elif how == "rotated":
            self.place(db.Trans(db.Trans.R180, x, y + self.height))

    # Give the left edge of the right spiral
    def right_edge(self):
        return ORIGIN_X + self.width + self.gap

    # Draw a ring of one layer, with a gap in its bottom side when asked
    def ring(self, layer, left, bottom, right, top, width, gap):
        self.shape(layer, left, top - width, right, top)
        self.shape(layer, left, bottom, left + width, top)
        self.shape(layer, right - width, bottom, right, top)
        middle = (left + right) // 2
        self.shape(layer, left, bottom, middle - gap // 2, bottom + width)
        self.shape(layer, middle + gap - gap // 2, bottom, right, bottom + width)

    # Draw the wiring and the devices of the core around a correct pair
    def core(self, tap_gap=1000, metal_gap=1000):
        w = self.w
        x1 = ORIGIN_X + self.width
        x2 = self.right_edge()
        y2 = ORIGIN_Y + self.height

        # Strap the outer ends on met5 over both end squares
        self.shape(MET5, x1 - w, y2 - w, x2 + w, y2 + 10000)

        # Touch the left spiral's outer edge with met5 at its centre height
        middle = ORIGIN_Y + self.height // 2
        self.shape(MET5, x1, middle - 2000, x1 + 4000, middle + 2000)

        # Lead the underpass ends into the core on met4, up to met5
        for x, step in ((x1, 1), (x2, -1)):
            far = x + step * 15000
            low = ORIGIN_Y + self.underpass.bottom
            high = ORIGIN_Y + self.underpass.top
            self.shape(MET4, min(x, far), low, max(x, far), high)
            self.shape(VIA4, min(far, far - step * 4000) + 600, low + 600, max(far, far - step * 4000) - 600, high - 600)
            self.shape(MET5, min(far, far - step * 5000), low, max(far, far - step * 5000), high)

        # Draw devices and an n-well with its own tap ring in the middle of the gap
        centre = (x1 + x2) // 2
        self.shape(LAYERS["diff"], centre - 13000, ORIGIN_Y + 100000, centre - 5000, ORIGIN_Y + 110000)
        self.shape(LAYERS["poly"], centre - 10000, ORIGIN_Y + 99000, centre - 9500, ORIGIN_Y + 111000)
        self.shape(LAYERS["capm"], centre, ORIGIN_Y + 100000, centre + 10000, ORIGIN_Y + 110000)
        self.shape(LAYERS["nwell"], centre - 11000, ORIGIN_Y + 120000, centre + 11000, ORIGIN_Y + 150000)
        self.ring(TAP, centre - 10000, ORIGIN_Y + 121000, centre + 10000, ORIGIN_Y + 149000, 500, 1000)
        self.ring(LI1, centre - 10000, ORIGIN_Y + 121000, centre + 10000, ORIGIN_Y + 149000, 500, 1000)

        # Run the p-tap ring around the core and below the spirals
        ring = (x1 + 9000, ORIGIN_Y - 60000, x2 - 9000, ORIGIN_Y + 160000, 500)
        self.ring(TAP, *ring, tap_gap)
        self.ring(LI1, *ring, tap_gap)
        self.ring(MET1, *ring, metal_gap)

    # Add an rm5 sliver of 5 nm to the inner edge of the outer left side
    def sliver(self, side):
        w = self.w
        if side == "left":
            x = ORIGIN_X + w
        else:
            x = self.right_edge() + self.width - w - 5
        for layer in (MET5, MET5_RESISTOR):
            self.shape(layer, x, ORIGIN_Y + 20000, x + 5, ORIGIN_Y + 30000)

    def write(self, folder, name):
        path = os.path.join(folder, name + ".gds")
        self.layout.write(path)
        print("wrote " + path, flush=True)


def pair(case, **moves):
    case.left(moves.get("left_dx", 0), moves.get("left_dy", 0))
    case.right(moves.get("right_dx", 0), moves.get("right_dy", 0))
    case.core()
    return case


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: vco_layouts.py SPIRAL_GDS GAP_UM FOLDER (writes one hopcoil_vco GDS a case)")
    spiral_gds, gap_um, folder = sys.argv[1], float(sys.argv[2]), sys.argv[3]
    gap = int(round(gap_um * 1000))
    os.makedirs(folder, exist_ok=True)

    def new():
        return Case(spiral_gds, gap)

    # Move one spiral of a correct pair
    pair(new()).write(folder, "pair")
    moves = {
        "gap_wide": {"right_dx": 5}, "gap_narrow": {"right_dx": -5},
        "gap_inside": {"right_dx": 2}, "gap_past": {"right_dx": 3},
        "right_up": {"right_dy": 5}, "right_down": {"right_dy": -5},
        "right_up_inside": {"right_dy": 2}, "right_up_past": {"right_dy": 3},
        "left_up": {"left_dy": 5}, "left_up_inside": {"left_dy": 2}, "left_out": {"left_dx": -5},
    }
    for name, move in moves.items():
        pair(new(), **move).write(folder, name)

    # Turn one spiral the wrong way
    case = new()
    case.left()
    case.right(how="translated")
    case.core()
    case.write(folder, "translated")
    case = new()
    case.left()
    case.right(how="rotated")
    case.core()
    case.write(folder, "right_rotated")
    case = new()
    case.left(rotated=True)
    case.right()
    case.core()
    case.write(folder, "left_rotated")

    # Change the outline of one spiral by 5 nm
    for side in ("left", "right"):
        case = pair(new())
        case.sliver(side)
        case.write(folder, "sliver_" + side)

    # Drop a spiral and add a third
    case = new()
    case.left()
    case.core()
    case.write(folder, "missing")
    case = pair(new())
    case.place(db.Trans(db.Trans.R0, ORIGIN_X, ORIGIN_Y + case.height + 100000))
    case.write(folder, "third")

    # Close the p-tap ring, and then only its met1
    case = new()
    case.left()
    case.right()
    case.core(tap_gap=0, metal_gap=0)
    case.write(folder, "tap_closed")
    case = new()
    case.left()
    case.right()
    case.core(metal_gap=0)
    case.write(folder, "met1_closed")

    # Put a shape of each keep-out layer just inside and just past 8 um,
    # and diffusion 7.99 um away above the core's diffusion
    for layer, numbers in LAYERS.items():
        for label, distance in (("near", 7990), ("clear", 8010)):
            case = pair(new())
            case.shape(numbers, ORIGIN_X - distance - 2000, ORIGIN_Y + 50000, ORIGIN_X - distance, ORIGIN_Y + 52000)
            case.write(folder, "%s_%s_left" % (layer, label))
    case = pair(new())
    case.shape(LAYERS["diff"], ORIGIN_X - 9990, ORIGIN_Y + 150000, ORIGIN_X - 7990, ORIGIN_Y + 152000)
    case.write(folder, "diff_near_left_high")
    for label, distance in (("near", 7990), ("clear", 8010)):
        case = pair(new())
        x = case.right_edge() + case.width + distance
        case.shape(TAP, x, ORIGIN_Y + 50000, x + 2000, ORIGIN_Y + 52000)
        case.write(folder, "tap_%s_right" % label)

    # Put diffusion off a corner, 7.990 um and 8.019 um away
    for label, offset in (("near", 5650), ("clear", 5670)):
        case = pair(new())
        x = ORIGIN_X - offset
        y = ORIGIN_Y - offset
        case.shape(LAYERS["diff"], x - 2000, y - 2000, x, y)
        case.write(folder, "diff_corner_%s" % label)

    # Put poly under the left spiral
    case = pair(new())
    case.shape(LAYERS["poly"], ORIGIN_X + 80000, ORIGIN_Y + 90000, ORIGIN_X + 82000, ORIGIN_Y + 92000)
    case.write(folder, "poly_under")

    # Add a slanted rm5 piece
    case = pair(new())
    for layer in (MET5, MET5_RESISTOR):
        case.top.shapes(case.layout.layer(*layer)).insert(
            db.Polygon([db.Point(ORIGIN_X, ORIGIN_Y - 30000), db.Point(ORIGIN_X + 5000, ORIGIN_Y - 30000),
                        db.Point(ORIGIN_X, ORIGIN_Y - 25000)]))
    case.write(folder, "slanted")

    # Write a cell without rm5 and a file without cells
    layout = db.Layout()
    cell = layout.create_cell(TOP)
    cell.shapes(layout.layer(*LAYERS["diff"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(os.path.join(folder, "no_rm5.gds"))
    print("wrote " + os.path.join(folder, "no_rm5.gds"), flush=True)
    layout = db.Layout()
    layout.write(os.path.join(folder, "no_cell.gds"))
    print("wrote " + os.path.join(folder, "no_cell.gds"), flush=True)


if __name__ == "__main__":
    main()
