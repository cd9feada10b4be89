import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core_sizes import FIXED_MIM_UM  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build" / "layout" / "pcells.gds"
OUT = ROOT / "build" / "layout" / "pulser_core.gds"


# LAYERS
POLY = (5, 0)
CONT = (6, 0)
M1 = (8, 0)
VIA1 = (19, 0)
M2 = (10, 0)
VIA2 = (29, 0)
M3 = (30, 0)
VIA3 = (49, 0)
M4 = (50, 0)
VIA4 = (66, 0)
M5 = (67, 0)
TOPVIA1 = (125, 0)
TM1 = (126, 0)
TOPVIA2 = (133, 0)
TM2 = (134, 0)

METALS = [M1, M2, M3, M4, M5, TM1, TM2]
CUTS = {  # cut between METALS[i] and METALS[i + 1]: size, space, enclosure below, enclosure above
    0: (VIA1, 0.19, 0.29, 0.05, 0.05),
    1: (VIA2, 0.19, 0.29, 0.05, 0.05),
    2: (VIA3, 0.19, 0.29, 0.05, 0.05),
    3: (VIA4, 0.19, 0.29, 0.05, 0.05),
    4: (TOPVIA1, 0.42, 0.42, 0.10, 0.42),
    5: (TOPVIA2, 0.90, 1.06, 0.50, 0.50),
}

# GEOMETRY
FINGER_PITCH = 0.51  # strip pitch of the kit's nmos PCell at l = 0.13u
ACTIVE_H = 2.0  # finger width of every device
COLUMN = 0.375  # gate via column centre, from the device edge
UNIT_W = 2.85
UNIT_PITCH = 3.6
ROW_Y = 0.6  # bottom of the upper pair row
LINE_NEAR = (3.4, 3.8)  # M3 tank lines above the upper row
LINE_FAR = (4.6, 5.0)
BUS_X = 10.0  # M4 tank bus centres at -BUS_X (tp) and +BUS_X (tn)
TAP_X = (-10.0, -9.22)
MIM_Y = 9.5
TM2_STRIP = (10.0, 14.0)
SWITCH_Y = 4.6
KICK_ORIGIN = (-12.495, -2.6)
KICK_COLUMN = KICK_ORIGIN[0] + 1.32 + COLUMN
TRIM_LINES = [(-6.9, -6.5), (-7.9, -7.5), (-8.9, -8.5)]
BOTTOM = -10.0
SWITCH_TAP_W = 27.0


def snap(value):
    return round(value * 200) / 200


class Canvas:
    """Draws in a local frame that is the identity, a mirror about x = 0 or a half turn."""

    def __init__(self, cell, library, mode="identity"):
        self.cell = cell
        self.library = library
        self.mode = mode

    def point(self, x, y):
        if self.mode == "mirror":
            return -x, y
        if self.mode == "turn":
            return -x, -y
        return x, y

    def box(self, layer, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.point(x0, y0), self.point(x1, y1)
        self.cell.add(gdstk.rectangle((snap(min(ax, bx)), snap(min(ay, by))),
                                      (snap(max(ax, bx)), snap(max(ay, by))),
                                      layer=layer[0], datatype=layer[1]))

    def place(self, name, x, y):
        x, y = self.point(x, y)
        cell = self.library[name]
        if self.mode == "mirror":
            self.cell.add(gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True))
        elif self.mode == "turn":
            self.cell.add(gdstk.Reference(cell, (x, y), rotation=math.pi))
        else:
            self.cell.add(gdstk.Reference(cell, (x, y)))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Centred array of square cuts that fits in the box."""
        columns = max(1, int((x1 - x0 + space) // (size + space)))
        rows = max(1, int((y1 - y0 + space) // (size + space)))
        left = (x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2
        low = (y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = low + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, bottom, top, x0, y0, x1, y1):
        """Metal pads from bottom to top over the box, with the cuts between them."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            self.box(METALS[level], x0, y0, x1, y1)
        for level in range(low, high):
            layer, size, space, below, above = CUTS[level]
            inset = max(below, above)
            self.cuts(layer, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)


def plate_inset(mim):
    """Distance from the MIM edge to the TopMetal1 top plate that the PCell drew."""
    return min(polygon.bounding_box()[0][0] for polygon in mim.polygons if (polygon.layer, polygon.datatype) == TM1)


# DEVICE WIRING
def strip_x(k):
    return 0.045 + FINGER_PITCH * k, 0.255 + FINGER_PITCH * k


def drain_strips(canvas, ox, oy, fingers, top):
    """Widened drain strips with Via1, and M2 straps from them up to y = top."""
    for k in range(1, fingers + 1, 2):
        left, right = strip_x(k)
        canvas.box(M1, ox + left, oy, ox + right, oy + ACTIVE_H)
        for step in range(4):
            y = oy + 0.1 + 0.48 * step
            canvas.box(VIA1, ox + left + 0.01, y, ox + left + 0.2, y + 0.19)
        canvas.box(M2, ox + left, oy + 0.05, ox + right, top)


def source_strips(canvas, ox, oy, fingers, bottom):
    for k in range(0, fingers + 1, 2):
        left = 0.07 + FINGER_PITCH * k
        canvas.box(M1, ox + left, bottom, ox + left + 0.16, oy)


def gate_bar(canvas, ox, oy, fingers, side):
    """Poly bar over the finger ends with contacts, and an M1 bar out to a via column."""
    width = FINGER_PITCH * fingers + 0.3
    canvas.box(POLY, ox + 0.25, oy + 2.18, ox + width - 0.25, oy + 2.56)
    for j in range(fingers):
        x = ox + 0.325 + FINGER_PITCH * j
        canvas.box(CONT, x, oy + 2.29, x + 0.16, oy + 2.45)
    column = ox - COLUMN if side == "left" else ox + width + COLUMN
    if side == "left":
        canvas.box(M1, column - 0.145, oy + 2.24, ox + width - 0.315, oy + 2.50)
    else:
        canvas.box(M1, ox + 0.275, oy + 2.24, column + 0.145, oy + 2.50)
    canvas.box(VIA1, column - 0.095, oy + 2.275, column + 0.095, oy + 2.465)
    return column


def column_to_m3(canvas, column, y, m3_from, m3_to):
    """M2 pad and Via2 on a gate column, then an M3 wire from m3_from to m3_to."""
    canvas.box(M2, column - 0.2, y - 0.2, column + 0.2, y + 0.2)
    canvas.box(VIA2, column - 0.095, y - 0.095, column + 0.095, y + 0.095)
    canvas.box(M3, column - 0.105, min(m3_from, m3_to) - 0.145, column + 0.105, max(m3_from, m3_to) + 0.145)


# CROSS PAIR
def pair_row(canvas):
    """Upper row A B B A with its dummies and tank lines. A drains tp and is gated by tn."""
    units = [(-2 * UNIT_PITCH + (UNIT_PITCH - UNIT_W) / 2 + i * UNIT_PITCH, kind, side)
             for i, (kind, side) in enumerate([("A", "left"), ("B", "left"), ("B", "right"), ("A", "right")])]
    near, far = LINE_NEAR, LINE_FAR
    for ox, kind, side in units:
        canvas.place("pair_unit", ox, ROW_Y)
        drain_line, gate_line = (near, far) if kind == "A" else (far, near)
        drain_strips(canvas, ox, ROW_Y, 5, drain_line[1] - 0.055)
        for k in range(1, 6, 2):
            left, _ = strip_x(k)
            y = (drain_line[0] + drain_line[1]) / 2
            canvas.box(VIA2, ox + left + 0.01, y - 0.095, ox + left + 0.2, y + 0.095)
        source_strips(canvas, ox, ROW_Y, 5, -0.35)
        column = gate_bar(canvas, ox, ROW_Y, 5, side)
        y = (gate_line[0] + gate_line[1]) / 2
        canvas.box(M2, column - 0.105, ROW_Y + 2.225, column + 0.105, y + 0.145)
        canvas.box(VIA2, column - 0.095, y - 0.095, column + 0.095, y + 0.095)
    for line in (near, far):
        canvas.box(M3, -BUS_X - 0.35, line[0], BUS_X + 0.35, line[1])

    # DUMMIES
    # Gate, source and drain go to vss. The poly and M1 reach y = 0, where the
    # dummies of the lower row meet them.
    for ox in (units[0][0] - 0.75 - 1.32, units[-1][0] + UNIT_W + 0.75):
        canvas.place("dummy", ox, ROW_Y)
        canvas.box(POLY, ox + 0.25, -0.02, ox + 1.07, ROW_Y - 0.18)
        for x in (0.325, 0.835):
            canvas.box(CONT, ox + x, ROW_Y - 0.45, ox + x + 0.16, ROW_Y - 0.29)
        canvas.box(M1, ox + 0.02, -0.02, ox + 1.30, ROW_Y + ACTIVE_H)
        if ox < 0:
            canvas.box(M1, TAP_X[1] - 0.3, 0.3, ox + 0.1, ROW_Y + ACTIVE_H - 0.2)
        else:
            canvas.box(M1, ox + 1.2, 0.3, -TAP_X[1] + 0.3, ROW_Y + ACTIVE_H - 0.2)


def pair(cell, library):
    upper = Canvas(cell, library)
    pair_row(upper)
    pair_row(Canvas(cell, library, "turn"))

    # COMMON SOURCE
    upper.box(M1, -2 * UNIT_PITCH + (UNIT_PITCH - UNIT_W) / 2, -0.35, 2 * UNIT_PITCH - (UNIT_PITCH - UNIT_W) / 2, 0.35)
    upper.stack(M1, M4, -0.335, -0.3, 0.335, 0.3)
    upper.box(M4, -0.4, -6.0, 0.4, 0.3)
    upper.stack(M4, M5, -0.4, -6.0, 0.4, -5.2)
    upper.box(M5, -0.4, BOTTOM, 0.4, -5.2)


# ONE SIDE
def side(canvas, lines):
    """tp side, drawn at x < 0; the tn side is its mirror image. lines: the pair's M3 lines of this node."""

    # TANK BUS
    canvas.box(M4, -BUS_X - 0.5, -LINE_FAR[1], -BUS_X + 0.5, 7.4)
    for line in lines:
        canvas.cuts(VIA3, -BUS_X - 0.45, line[0] + 0.1, -BUS_X + 0.45, line[1] - 0.1, 0.19, 0.29)
    canvas.stack(M4, TM2, -BUS_X - 1.1, 5.2, -BUS_X + 1.1, 7.4)
    canvas.box(TM2, -BUS_X - 1.1, 5.2, -BUS_X + 1.1, TM2_STRIP[1])

    # SUBSTRATE TIES
    canvas.place("tap_pair", TAP_X[0], BOTTOM - 0.5)
    canvas.box(M1, -13.4, SWITCH_Y - 1.1, TAP_X[1] - 0.3, SWITCH_Y - 0.5)

    # KICK
    kx, ky = KICK_ORIGIN
    canvas.place("kick", kx, ky)
    drain_strips(canvas, kx, ky, 2, ky + 3.25)
    canvas.stack(M2, M4, kx + 0.36, ky + 2.7, kx + 0.96, ky + 3.4)
    canvas.box(M4, kx + 0.36, ky + 2.7, -BUS_X, ky + 3.4)
    source_strips(canvas, kx, ky, 2, ky - 0.75)
    canvas.box(M1, kx, ky - 0.75, TAP_X[1] - 0.3, ky - 0.35)
    column = gate_bar(canvas, kx, ky, 2, "right")
    column_to_m3(canvas, column, ky + 2.37, ky + 2.37, BOTTOM)

    # TRIM BITS
    # Each switch sits under its own MIM, whose bottom plate reaches down to the
    # switch drains; the gate goes down on M3 to its trim line on M4.
    right = -12.9
    for bit, (switch, mim, fingers, size) in enumerate([("switch0", "mim_trim0", 6, 3.5),
                                                        ("switch1", "mim_trim1", 12, 4.9),
                                                        ("switch2", "mim_trim2", 24, 6.9)]):
        width = FINGER_PITCH * fingers + 0.3
        ox = right - 0.75 - width
        canvas.place(switch, ox, SWITCH_Y)
        drain_strips(canvas, ox, SWITCH_Y, fingers, SWITCH_Y + 3.2)
        first, last = strip_x(1)[0], strip_x(fingers - 1)[1]
        canvas.box(M2, ox + first, SWITCH_Y + 2.8, ox + last, SWITCH_Y + 3.2)
        centre = ox + (first + last) / 2
        canvas.stack(M2, M5, centre - 0.4, SWITCH_Y + 2.8, centre + 0.4, SWITCH_Y + 3.2)
        canvas.box(M5, centre - 0.4, SWITCH_Y + 2.8, centre + 0.4, MIM_Y)
        source_strips(canvas, ox, SWITCH_Y, fingers, SWITCH_Y - 1.1)
        column = gate_bar(canvas, ox, SWITCH_Y, fingers, "right")
        line = TRIM_LINES[bit]
        column_to_m3(canvas, column, SWITCH_Y + 2.37, SWITCH_Y + 2.37, line[0])
        canvas.cuts(VIA3, column - 0.095, line[0] + 0.1, column + 0.095, line[1] - 0.1, 0.19, 0.29)
        canvas.place(mim, centre - size / 2, MIM_Y)
        inset = plate_inset(canvas.library[mim])
        plate = (centre - size / 2 + inset, MIM_Y + inset, centre + size / 2 - inset, MIM_Y + size - inset)
        canvas.cuts(TOPVIA2, plate[0] + 0.5, max(plate[1], TM2_STRIP[0]) + 0.5,
                    plate[2] - 0.5, min(plate[3], TM2_STRIP[1]) - 0.5, 0.9, 1.06)
        right = ox - 0.6
        leftmost = plate[0]
    canvas.place("tap_switch", -12.9 - SWITCH_TAP_W, SWITCH_Y - 1.16)

    # FIXED MIM
    canvas.place("mim_fixed", -1.6 - FIXED_MIM_UM, MIM_Y)
    inset = plate_inset(canvas.library["mim_fixed"]) + 0.5
    canvas.cuts(TOPVIA2, -1.6 - FIXED_MIM_UM + inset, TM2_STRIP[0] + 0.5, -1.6 - inset, TM2_STRIP[1] - 0.5, 0.9, 1.06)
    canvas.box(TM2, leftmost, TM2_STRIP[0], -1.6, TM2_STRIP[1])
    return right


def core(library):
    cell = gdstk.Cell("pulser_core")
    pair(cell, library)
    # The pair is drawn with a half turn, so each node meets its bus on a
    # different pair of lines; the rest of each side is an exact mirror image.
    left = side(Canvas(cell, library), [LINE_NEAR, (-LINE_FAR[1], -LINE_FAR[0])])
    side(Canvas(cell, library, "mirror"), [LINE_FAR, (-LINE_NEAR[1], -LINE_NEAR[0])])
    middle = Canvas(cell, library)

    # FIXED MIM BOTTOM PLATES TO VSS
    middle.box(M5, -1.1, MIM_Y - 0.6, 1.1, MIM_Y + FIXED_MIM_UM + 0.6)
    middle.stack(M1, M5, -0.5, 7.7, 0.5, 8.5)
    middle.box(M5, -0.5, 7.7, 0.5, MIM_Y)
    middle.box(M1, TAP_X[0] + 0.1, 7.7, -TAP_X[0] - 0.1, 8.3)

    # TRIM LINES
    for line in TRIM_LINES:
        middle.box(M4, left + 0.6, line[0], -left - 0.6, line[1])

    # PORTS
    labels = [("tp", TM2, -6.0, 12.0), ("tn", TM2, 6.0, 12.0), ("cs", M5, 0.0, BOTTOM + 0.4),
              ("kp", M3, KICK_COLUMN, BOTTOM + 0.4), ("kn", M3, -KICK_COLUMN, BOTTOM + 0.4),
              ("vss", M1, (TAP_X[0] + TAP_X[1]) / 2, BOTTOM)]
    labels += [(f"trim{bit}", M4, left + 1.0, sum(line) / 2) for bit, line in enumerate(TRIM_LINES)]
    for text, layer, x, y in labels:
        cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=2))
        cell.add(gdstk.rectangle((snap(x) - 0.1, snap(y) - 0.1), (snap(x) + 0.1, snap(y) + 0.1),
                                 layer=layer[0], datatype=2))
    return cell


def main():
    if not PCELLS.exists():
        sys.exit(f"pulser_core: {PCELLS} is missing; run layout/pcells.py in KLayout first")
    kit = gdstk.read_gds(str(PCELLS))
    library = {cell.name: cell for cell in kit.cells}
    top = core(library)
    out = gdstk.Library("pulser_core", unit=1e-6, precision=1e-9)
    out.add(top, *top.dependencies(True))
    out.write_gds(str(OUT))


if __name__ == "__main__":
    main()
