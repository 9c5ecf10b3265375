# ------------------------------------------------------------------------
# rtwo_core.py    ring, gain cells, stubs and rails of the RTWO core
# ------------------------------------------------------------------------

import json
import math
import os
import sys

import pya

# Put this folder on the path for drawing.py and rtwo_cell.py, since
# klayout -r does not, and write no __pycache__ into the source tree.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True

from drawing import LAYERS, LIBRARY, DesignError, fail, key, microns, read_design  # noqa: E402
import rtwo_cell  # noqa: E402

DBU = 0.001

# ---------------------------------------------------------------- plan (um)

CELLS        = 4
CELL_GAP     = 75.0   # gain cell origin to the inner conductor's centre line
BAR_RISE     = 60.0   # cell origin to the feeder bars, clear of the cell's TopMetal1
BAR          = 6.0    # feeder bars
BALLAST_GAP  = 3.0    # cell's side to the a node's ballast plate
BALLAST_WIDTH = 24.0
BALLAST_BOTTOM = 17.5  # from the cell origin
NECK         = 10.0   # feeder necks, centred on the cell's axis
TAP_HALF     = 8.0    # half length of the ring section that holds a tap
LANDING_HALF = 4.0    # half length of the ring section that holds a landing
SECTION      = 50.0   # longest ring or stub section
CUT          = 2.0    # gap between pieces of the sectioned layout
BEND_CLEAR   = 7.0    # half length of the section that holds a bend
UNDER_GAP    = 8.0    # crossing point to the end of the under-pass's TopMetal2
VIA_ZONE     = 10.0   # TopMetal1 under TopMetal2 that holds the TopVia2 array
TV2          = 0.9
TV2_SPACE    = 1.06
TV2_ENCLOSE  = 0.55
LEAD         = 10.0   # straight lead of a cross-over structure on each side
CORNER_LEG   = 45.0   # corner structure's legs from the corner point

# stubs, shield and channel, from the cell origin
STUB_JOG     = 32.0   # depth of the jog from the base ports to the stub pitch
CHANNEL      = 40.0   # depth of the channel's centre line
STUB_PITCH   = 4.0    # stub centre to shield centre
SHIELD       = 2.0
LANDING_SHIFT = 48.0  # landing beside the upstream cell, downstream of its tap
BUMP_AT      = 70.0   # bump position along the channel, from the cell's axis
BUMP_WIDTH   = 10.0
SHIELD_TIES  = 100.0  # pitch of the shield's ties to the plane

# rails on TopMetal1 under each cell: name, depth of the centre line, column
# layer and column distance from the axis
RAIL         = 3.0
RAILS = [
    ("vcc",    7.5,  "Metal5", 26.0),
    ("vccbuf", 12.5, "Metal4", 12.0),
    ("vtune",  17.5, "Metal4", 22.5),
    ("vref",   22.5, "Metal3", 31.0),
    ("ibias",  27.5, "Metal4", 4.0),
]
SPOKE_DOWN   = 31.0   # spoke's step from Metal5 to Metal3, below the rails
SPOKE_END    = 62.0   # distance of every spoke's end from the centre line
CENTRE       = 60.0   # half side of the region left free for phase_select

# lines from the centre: three tracks per segment at the same place
TRACKS       = [64.0, 67.0, 70.0]
TRACK        = 1.0

# ground plane: square annuli, inner and outer half sides, bridged radially
PLANE_BANDS  = [(62, 82), (84, 104), (106, 126), (128, 148), (150, 170), (172, 192)]
PLANE_KEEP   = 1.5    # plane to the cells' sides and tops
PLANE_UNDER  = 0.7    # a band's end under a cell's lower edge, over M1.f's 0.6 um
BRIDGES      = [-200.0, -160.0, -100.0, -50.0, 50.0, 100.0, 160.0, 200.0]
BRIDGE       = 4.0

# bias mirror
MIRROR_X     = -38.0
MIRROR_Y     = 64.0

# gain cell ports that the core reads from the cell's labels
BASE_PORTS   = ("base_a", "base_b")
OUTPUTS      = ("ya", "yb")


# ---------------------------------------------------------------- numbers

def units(value):
    return int(round(value / DBU / 5.0)) * 5


def um(value):
    return value * DBU


def point(x, y):
    return pya.Point(units(x), units(y))


def turn(side):
    """Side k's frame to the core's: a quarter turn clockwise per side."""
    return pya.Trans([pya.Trans.R0, pya.Trans.R270, pya.Trans.R180, pya.Trans.R90][side % CELLS])


def turned(side, x, y):
    found = turn(side) * point(x, y)
    return um(found.x), um(found.y)


# ---------------------------------------------------------------- shapes

class Sheet:
    """Shapes of one drawing, per layer, in database units."""

    def __init__(self):
        self.regions = {}

    def region(self, layer):
        return self.regions.setdefault(layer, pya.Region())

    def box(self, layer, left, bottom, right, top, side=0):
        shape = pya.Polygon(pya.Box(units(min(left, right)), units(min(bottom, top)),
                                    units(max(left, right)), units(max(bottom, top))))
        self.region(layer).insert(shape.transformed(turn(side)))

    def polygon(self, layer, points, side=0):
        shape = pya.Polygon([point(x, y) for x, y in points])
        self.region(layer).insert(shape.transformed(turn(side)))

    def add(self, layer, region, side=0):
        self.region(layer).insert(region.transformed(turn(side)))

    def wire(self, layer, points, width, side=0):
        """A Manhattan wire along points, square ends."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            half = width / 2
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, side)


def vias(region, size, space, enclose):
    """Squares of one via layer that fit in region with the enclosure given."""
    found = pya.Region()
    inner = region.sized(-units(enclose))
    pitch = size + space
    box = inner.bbox()
    if box.empty():
        return found

    # a lattice centred on the region's box, so that the array sits centred
    columns = int((um(box.width()) - size) / pitch + 1e-9) + 1
    rows    = int((um(box.height()) - size) / pitch + 1e-9) + 1
    first_x = um(box.center().x) - (columns - 1) * pitch / 2
    first_y = um(box.center().y) - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            x, y = first_x + column * pitch, first_y + row * pitch
            square = pya.Region(pya.Box(units(x - size / 2), units(y - size / 2), units(x + size / 2), units(y + size / 2)))
            if (square - inner).is_empty():
                found += square
    return found


# ---------------------------------------------------------------- ring geometry

class Ring:
    """The conductor's shapes and centre line, segment by segment, in side frames.

    A strand is the conductor's pass through one segment; the ring passes each
    segment twice, once from each lane.
    """

    def __init__(self, design, path):
        geometry = key(design, "geometry", path, dict)
        self.width   = key(geometry, "width_m", path) * 1e6
        self.pitch   = self.width + key(geometry, "spacing_m", path) * 1e6
        self.segment = key(geometry, "segment_m", path) * 1e6
        self.lane    = self.pitch / 2
        self.c45     = round(self.width / math.sqrt(2) / 0.005) * 0.005
        self.extra   = (math.sqrt(2) - 1) * self.pitch
        self.half    = round((self.segment / 2 - self.extra) / 0.005) * 0.005
        self.quarter = round(self.quarter_x() / 0.005) * 0.005
        self.cell_y  = self.half - self.lane - CELL_GAP
        if self.cell_y - CHANNEL - STUB_PITCH - 10 < CENTRE:
            raise DesignError(f"{path}: a segment of {self.segment:.1f} um leaves no room for the rails and channel")
        # the b stub's detour must stay clear of the channel's corner
        if self.cell_y - CHANNEL - STUB_PITCH - 3.0 < BUMP_AT + BUMP_WIDTH / 2 + 1.0:
            raise DesignError(f"{path}: a segment of {self.segment:.1f} um brings the channel's corner onto the stubs' detour")

    def quarter_x(self):
        """Centre of the straight structure at a quarter of the segment's path."""
        return self.segment / 4 - self.pitch * math.sqrt(2) / 2 + self.pitch / 2

    def y_of(self, lane):
        return self.half + (self.lane if lane == "outer" else -self.lane)


def other(lane):
    return "inner" if lane == "outer" else "outer"


def band(x_left, y_left, x_right, y_right, c45):
    """A 45-degree band between two centre-line points, vertical half height c45."""
    return [(x_left, y_left - c45), (x_right, y_right - c45), (x_right, y_right + c45), (x_left, y_left + c45)]


def strand_straight(ring, x_centre, lane, real):
    """Outline and centre line of one strand through a straight structure."""
    w, c = ring.width / 2, ring.c45
    half = ring.pitch / 2
    a, e = x_centre - half, x_centre + half
    y0 = ring.y_of(lane)
    rise = 1 if lane == "inner" else -1
    start, finish = a - LEAD, e + LEAD
    if real:
        y1 = ring.y_of(other(lane))
        # lower and upper edges of a band rising (or falling) from y0 to y1
        if rise > 0:
            outline = [(start, y0 - w), (a + c - w, y0 - w), (e + c - w, y1 - w), (finish, y1 - w),
                       (finish, y1 + w), (e + w - c, y1 + w), (a + w - c, y0 + w), (start, y0 + w)]
        else:
            outline = [(start, y0 - w), (a + w - c, y0 - w), (e + w - c, y1 - w), (finish, y1 - w),
                       (finish, y1 + w), (e + c - w, y1 + w), (a + c - w, y0 + w), (start, y0 + w)]
        centre = [(start, y0), (a, y0), (e, y1), (finish, y1)]
        return outline, centre, other(lane)
    apex = ring.half
    if rise > 0:
        outline = [(start, y0 - w), (a + c - w, y0 - w), (x_centre, apex - c), (e + w - c, y0 - w), (finish, y0 - w),
                   (finish, y0 + w), (e + c - w, y0 + w), (x_centre, apex + c), (a + w - c, y0 + w), (start, y0 + w)]
    else:
        outline = [(start, y0 + w), (a + c - w, y0 + w), (x_centre, apex + c), (e + w - c, y0 + w), (finish, y0 + w),
                   (finish, y0 - w), (e + c - w, y0 - w), (x_centre, apex - c), (a + w - c, y0 - w), (start, y0 - w)]
    centre = [(start, y0), (a, y0), (x_centre, apex), (e, y0), (finish, y0)]
    return outline, centre, lane


def strand_corner(ring, lane):
    """Outline and centre line of one strand through the corner cross-over.

    The strand on the inner lane turns on the next side's outer lane and the
    other the reverse; the two L shapes are mirror images about the diagonal,
    so both paths have the length of the centre line.
    """
    h, w, l = ring.half, ring.width / 2, ring.lane
    start = h - CORNER_LEG
    if lane == "inner":
        y0, x1 = h - l, h + l
    else:
        y0, x1 = h + l, h - l
    outline = [(start, y0 - w), (x1 - w, y0 - w), (x1 - w, start), (x1 + w, start), (x1 + w, y0 + w), (start, y0 + w)]
    centre = [(start, y0), (x1, y0), (x1, start)]
    return outline, centre, other(lane)


def length(points):
    return sum(math.hypot(x2 - x1, y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))


def along(points, distance):
    """The point at a distance along a polyline, with the direction there."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        step = math.hypot(x2 - x1, y2 - y1)
        if distance <= step + 1e-9 or (x2, y2) == points[-1]:
            t = min(max(distance / step, 0.0), 1.0) if step > 0 else 0.0
            return (x1 + t * (x2 - x1), y1 + t * (y2 - y1)), ((x2 - x1) / step, (y2 - y1) / step)
        distance -= step
    raise DesignError("a point beyond the end of a path")


def crossing_distance(centre, x_point, y_point):
    """Distance along a centre line to its point nearest (x_point, y_point)."""
    best, best_distance, walked = None, None, 0.0
    for (x1, y1), (x2, y2) in zip(centre, centre[1:]):
        step = math.hypot(x2 - x1, y2 - y1)
        if step == 0:
            continue
        t = ((x_point - x1) * (x2 - x1) + (y_point - y1) * (y2 - y1)) / step ** 2
        t = min(max(t, 0.0), 1.0)
        gap = math.hypot(x1 + t * (x2 - x1) - x_point, y1 + t * (y2 - y1) - y_point)
        if best is None or gap < best:
            best, best_distance = gap, walked + t * step
        walked += step
    return best_distance


def slab(points, distance, before, after, across):
    """A rectangle across a centre line, from before to after along it."""
    (x, y), (dx, dy) = along(points, distance)
    nx, ny = -dy, dx
    corners = [(x - dx * before - nx * across, y - dy * before - ny * across),
               (x + dx * after - nx * across, y + dy * after - ny * across),
               (x + dx * after + nx * across, y + dy * after + ny * across),
               (x - dx * before + nx * across, y - dy * before + ny * across)]
    return pya.Region(pya.Polygon([point(px, py) for px, py in corners]))


def half_plane(points, distance, forward, reach=400.0):
    """Everything on one side of a cut across a centre line, on the grid.

    The centre line runs at 0, 45 or 90 degrees, so the cut is taken through
    a grid point of the line and drawn at right angles with whole grid steps;
    its corners with the strand's 45-degree edges then fall on the grid too.
    """
    walked = 0.0
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        step = math.hypot(x2 - x1, y2 - y1)
        if distance <= walked + step + 1e-9 or (x2, y2) == points[-1]:
            break
        walked += step
    ux = (x2 > x1) - (x2 < x1)
    uy = (y2 > y1) - (y2 < y1)
    sx, sy = units(x1), units(y1)
    t = (distance - walked) / math.hypot(ux, uy)
    steps = int(round(t / DBU / 5.0)) * 5
    px, py = sx + steps * ux, sy + steps * uy
    r = units(reach)
    nx, ny = -uy, ux
    if not forward:
        ux, uy = -ux, -uy
    corners = [(px + r * nx, py + r * ny), (px - r * nx, py - r * ny),
               (px - r * nx + r * ux, py - r * ny + r * uy), (px + r * nx + r * ux, py + r * ny + r * uy)]
    return pya.Region(pya.Polygon([pya.Point(x, y) for x, y in corners]))


class Strand:
    """One pass of the conductor through part of a segment, in its side's frame."""

    def __init__(self, side, outline, centre):
        self.side    = side
        self.outline = pya.Region(pya.Polygon([point(x, y) for x, y in outline]))
        self.centre  = centre
        self.length  = length(centre)
        self.under   = None   # (distance of the crossing along the centre line)

    def layers(self):
        """(layer, start, end) along the centre line."""
        if self.under is None:
            return [("TopMetal2", 0.0, self.length)]
        t = self.under
        zones = [("TopMetal2", 0.0, t - UNDER_GAP - VIA_ZONE), ("TopVia2", t - UNDER_GAP - VIA_ZONE, t - UNDER_GAP),
                 ("TopMetal1", t - UNDER_GAP, t + UNDER_GAP), ("TopVia2", t + UNDER_GAP, t + UNDER_GAP + VIA_ZONE),
                 ("TopMetal2", t + UNDER_GAP + VIA_ZONE, self.length)]
        return [zone for zone in zones if zone[2] - zone[1] > 1e-6]

    def shapes(self):
        """{layer: Region} of this strand in its side's frame."""
        if self.under is None:
            return {"TopMetal2": self.outline.dup()}
        t = self.under
        lower_cut, upper_cut = t - UNDER_GAP, t + UNDER_GAP
        low_zone, high_zone = t - UNDER_GAP - VIA_ZONE, t + UNDER_GAP + VIA_ZONE
        top = (self.outline & half_plane(self.centre, lower_cut, False)) + \
              (self.outline & half_plane(self.centre, upper_cut, True))
        under = self.outline & half_plane(self.centre, low_zone, True) & half_plane(self.centre, high_zone, False)
        zones = (under & half_plane(self.centre, lower_cut, False)) + (under & half_plane(self.centre, upper_cut, True))
        return {"TopMetal2": top.merged(), "TopMetal1": under.merged(),
                "TopVia2": vias(zones.merged(), TV2, TV2_SPACE, TV2_ENCLOSE)}


def segment_strands(ring, segment, lane, structures):
    """The strands of one segment that start on lane at its cell, in order.

    structures: for each of the three structures, (real, lane that passes under).
    """
    side, next_side = segment, (segment + 1) % CELLS
    x4 = ring.quarter
    strands = []
    current = lane
    mine = 0 if lane == "inner" else 1

    # cell to the quarter structure, through it, to the corner
    strands.append(Strand(side, *straight(ring, 0.0, x4 - ring.pitch / 2 - LEAD, current)))
    real, under = structures[0]
    outline, centre, after = strand_straight(ring, x4, current, real)
    strand = Strand(side, outline, centre)
    if under == mine:
        strand.under = crossing_distance(centre, x4, ring.half)
    strands.append(strand)
    current = after
    strands.append(Strand(side, *straight(ring, x4 + ring.pitch / 2 + LEAD, ring.half - CORNER_LEG, current)))

    # corner
    real, under = structures[1]
    outline, centre, after = strand_corner(ring, current)
    strand = Strand(side, outline, centre)
    if under == mine:
        crossing = ring.half - ring.lane
        strand.under = crossing_distance(centre, crossing, crossing)
    strands.append(strand)
    current = after

    # next side: from the corner's leg to the three-quarter structure and the cell
    strands.append(Strand(next_side, *straight(ring, -ring.half + CORNER_LEG, -x4 - ring.pitch / 2 - LEAD, current)))
    real, under = structures[2]
    outline, centre, after = strand_straight(ring, -x4, current, real)
    strand = Strand(next_side, outline, centre)
    if under == mine:
        strand.under = crossing_distance(centre, -x4, ring.half)
    strands.append(strand)
    current = after
    strands.append(Strand(next_side, *straight(ring, -x4 + ring.pitch / 2 + LEAD, 0.0, current)))
    return strands, current


def straight(ring, x_start, x_end, lane):
    y, w = ring.y_of(lane), ring.width / 2
    return [(x_start, y - w), (x_end, y - w), (x_end, y + w), (x_start, y + w)], [(x_start, y), (x_end, y)]


def structures_of(segment, count):
    """(real, run that passes under) for the structures of one segment.

    Every corner is a real cross-over and the last segment adds one at its
    quarter point, so the count is five. Run 0 starts on the inner lane at
    the segment's cell, run 1 on the outer; the under-pass alternates between
    them, 0 1 0 in one segment and 1 0 1 in the next, so that no run carries
    more than two of its segment's three under-passes.
    """
    found = []
    for position in range(3):
        real = position == 1 or (segment == CELLS - 1 and position == 0)
        found.append((real, (position + segment) % 2))
    return found


# ---------------------------------------------------------------- cell and feeders

def cell_ports(cell):
    """{label: (layer, x, y)} of a cell's port labels."""
    layout = cell.layout()
    found = {}
    names = {number: name for name, (number, _) in LAYERS.items()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25 or info.layer not in names:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (names[info.layer], um(shape.text.x), um(shape.text.y))
    return found


def merged_box(cell, layer, x, y):
    """The bounding box of the merged shape of a layer under (x, y)."""
    layout = cell.layout()
    number, datatype = LAYERS[layer]
    region = pya.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
    probe = pya.Region(pya.Box(units(x) - 5, units(y) - 5, units(x) + 5, units(y) + 5))
    hit = region.interacting(probe)
    if hit.is_empty():
        raise DesignError(f"rtwo_cell has no {layer} under ({x}, {y})")
    box = hit.bbox()
    return um(box.left), um(box.bottom), um(box.right), um(box.top)


def feeders(sheet, ring, side, cell_top_tm1, landing_a, landing_b, cell_half, a_plate_left):
    """The a landing to the inner conductor on TopMetal2 and the b landing to
    the outer one on TopMetal1, both joined at the cell's axis."""
    y0 = ring.cell_y
    cell_top_plate = cell_top_tm1 - y0
    bar_bottom, bar_top = y0 + BAR_RISE, y0 + BAR_RISE + BAR
    inner_edge = ring.y_of("inner") - ring.width / 2
    if bar_bottom - cell_top_tm1 < 1.64 or inner_edge - bar_top < 2.0:
        raise DesignError("the feeder bars do not fit between the cell and the inner conductor")
    n = NECK / 2

    # a: TopMetal2 column, bar to the axis, neck into the inner conductor
    left, _, right, top = landing_a
    sheet.box("TopMetal2", left, y0 + top - 1.0, right, bar_top, side)
    sheet.box("TopMetal2", left, bar_bottom, n, bar_top, side)
    sheet.box("TopMetal2", -n, bar_top - 1.0, n, inner_edge + 1.0, side)

    # a: a TopMetal1 plate beside the cell on the a plate's level, which
    # gives the a node the ground capacitance that the b feeder's TopMetal1
    # neck gives the b node, so that the two taps are alike
    plate_left = -cell_half - BALLAST_GAP - BALLAST_WIDTH
    sheet.box("TopMetal1", plate_left, y0 + cell_top_plate - BAR, a_plate_left + 1.0, y0 + cell_top_plate, side)
    sheet.box("TopMetal1", plate_left, y0 + BALLAST_BOTTOM, plate_left + BALLAST_WIDTH, y0 + cell_top_plate, side)

    # b: TopMetal1 column from the cell's plate, bar, neck under the inner
    # conductor to a TopVia2 array in the outer one
    left, _, right, _ = landing_b
    outer = ring.y_of("outer")
    sheet.box("TopMetal1", left, cell_top_tm1 - 1.0, right, bar_top, side)
    sheet.box("TopMetal1", -n, bar_bottom, right, bar_top, side)
    sheet.box("TopMetal1", -n, bar_top - 1.0, n, outer + ring.width / 2, side)
    zone = pya.Region(pya.Box(units(-n), units(outer - ring.width / 2), units(n), units(outer + ring.width / 2)))
    sheet.add("TopVia2", vias(zone, TV2, TV2_SPACE, TV2_ENCLOSE), side)


# ---------------------------------------------------------------- stubs

def global_path(side, points):
    return [turned(side, x, y) for x, y in points]


def stub_paths(ring, cell, base, landing_lanes, bumps):
    """The shield's and both stubs' centre lines of one cell, in the core's frame.

    The stubs leave the base ports, drop below the rails, run round the inside
    of the ring in the channel with the shield between them, and rise beside
    the upstream cell to their conductors. landing_lanes gives each stub's
    conductor and bumps the depth of the detour that brings every stub to one
    length (a on the outer lane of the channel bumps outward, b inward).
    """
    y0, ch = ring.cell_y, ring.cell_y - CHANNEL
    drop, up, p = y0 - STUB_JOG, (cell - 1) % CELLS, STUB_PITCH
    top = ring.y_of("inner") - ring.width / 2 - 4.0
    shield = global_path(cell, [(0.0, y0 + 3.0), (0.0, ch), (-ch, ch)]) + \
        global_path(up, [(LANDING_SHIFT, ch), (LANDING_SHIFT, top)])
    paths = {}
    for port, sign in (("base_a", -1), ("base_b", 1)):
        lane = -sign * p
        depth = bumps.get(port, 0.0) * (1 if port == "base_a" else -1)
        near = [(sign * base, y0), (sign * base, drop), (sign * p, drop), (sign * p, ch + lane)]
        if depth:
            left, right = -BUMP_AT - BUMP_WIDTH / 2, -BUMP_AT + BUMP_WIDTH / 2
            near += [(right, ch + lane), (right, ch + lane + depth), (left, ch + lane + depth), (left, ch + lane)]
        near.append((-ch - lane, ch + lane))
        far = [(LANDING_SHIFT + lane, ch + lane), (LANDING_SHIFT + lane, ring.y_of(landing_lanes[port]))]
        paths[port] = global_path(cell, near) + global_path(up, far)
    return shield, paths


# ---------------------------------------------------------------- loop and sections

class Loop:
    """The conductor's centre line once round both turns, with its layers."""

    def __init__(self, ring):
        self.pieces = []     # (layer, global polyline, start, end)
        self.taps   = []     # (sequence, cell, lane, s)
        self.strands = []    # (segment, Strand)
        lane, s = "inner", 0.0
        for sequence in range(2 * CELLS):
            segment = sequence % CELLS
            self.taps.append((sequence, segment, lane, s))
            strands, lane = segment_strands(ring, segment, lane, structures_of(segment, CELLS))
            for strand in strands:
                self.strands.append((segment, strand))
                polyline = global_path(strand.side, strand.centre)
                for layer, start, end in strand.layers():
                    self.pieces.append((layer, polyline, s + start, s + end, s))
                s += strand.length
        if lane != "inner":
            raise DesignError("the cross-overs leave the two conductors apart: their count is even")
        self.length = s

    def tap(self, cell, lane):
        for sequence, segment, found, s in self.taps:
            if segment == cell and found == lane:
                return sequence, s
        raise DesignError(f"no tap of cell {cell} on the {lane} lane")

    def layer_at(self, s):
        s %= self.length
        for layer, _, start, end, _ in self.pieces:
            if start - 1e-9 <= s <= end + 1e-9:
                return layer
        raise DesignError(f"no layer at {s:.3f} um along the ring")

    def point_at(self, s):
        """Global point and direction at s along the loop."""
        s %= self.length
        for _, polyline, start, end, origin in self.pieces:
            if start - 1e-9 <= s <= end + 1e-9:
                return along(polyline, s - origin)
        raise DesignError(f"no point at {s:.3f} um along the ring")


def section_bounds(loop, forced):
    """Section boundaries along the loop, from the first forced one.

    forced: (start, end) pairs that must each be one section (tap and landing
    sections); every layer change is a boundary, and no section is longer
    than SECTION.
    """
    origin = forced[0][0]
    shift = lambda s: (s - origin) % loop.length
    marks = {0.0}
    for start, end in forced:
        marks.add(round(shift(start), 6))
        marks.add(round(shift(end), 6))
    pieces = loop.pieces
    for index, (layer, _, start, _, _) in enumerate(pieces):
        if layer != pieces[index - 1][0]:
            marks.add(round(shift(start), 6))
    inside = [(shift(start), shift(end)) for start, end in forced]
    marks = sorted(mark for mark in marks if mark < loop.length - 1e-6 and
                   not any(low + 1e-6 < mark < high - 1e-6 for low, high in inside if low < high))
    bounds = []
    for index, mark in enumerate(marks):
        following = marks[index + 1] if index + 1 < len(marks) else loop.length
        span = following - mark
        if span < 1e-6:
            continue
        count = max(1, math.ceil(span / SECTION - 1e-9))
        bounds += [mark + span * n / count for n in range(count)]
    return origin, bounds


# ---------------------------------------------------------------- supplies, spokes, tracks

def columns_and_rails(sheet, ring, canvas_stack):
    """Rails on TopMetal1 as square loops under the cells, each cell's access
    columns down to its rail, and the stacks onto the rails."""
    y0 = ring.cell_y
    for name, depth, layer, x in RAILS:
        r = y0 - depth
        for side in range(CELLS):
            sheet.box("TopMetal1", -r - RAIL / 2, r - RAIL / 2, r + RAIL / 2, r + RAIL / 2, side)
            for sign in (-1, 1):
                sheet.box(layer, sign * x - 0.5, r, sign * x + 0.5, y0 + 0.5, side)
                canvas_stack(layer, "TopMetal1", side, sign * x, r, 2, 2)


def spokes(sheet, ring, canvas_stack, follower_x, names):
    """Each follower output down to the centre on Metal5, then Metal3, ending
    at the same distance from the centre; returns the label places."""
    y0 = ring.cell_y
    step = y0 - SPOKE_DOWN
    end = SPOKE_END
    places = []
    for side in range(CELLS):
        for port, x in (("ya", -follower_x), ("yb", follower_x)):
            sheet.box("Metal5", x - 0.5, step, x + 0.5, y0 + 0.5, side)
            canvas_stack("Metal3", "Metal5", side, x, step, 2, 2)
            sheet.box("Metal3", x - 0.5, end, x + 0.5, step, side)
            places.append((names[(side, port)], "Metal3", turned(side, x, end + 0.5)))
    return places


def crossing_copies(sheet, ring, canvas_stack, follower_x):
    """Vss pieces across each cell's right spoke where its stubs and shield
    cross the left one, so that both spokes carry the same crossings."""
    ch = ring.cell_y - CHANNEL
    for side in range(CELLS):
        for lane in (-STUB_PITCH, 0.0, STUB_PITCH):
            width = SHIELD if lane == 0.0 else 2.0
            sheet.box("Metal5", follower_x - 3.0, ch + lane - width / 2, follower_x + 4.0, ch + lane + width / 2, side)
        sheet.box("Metal5", follower_x + 3.0, ch - STUB_PITCH - 1.0, follower_x + 5.0, ch + STUB_PITCH + 1.0, side)
        canvas_stack("Metal1", "Metal5", side, follower_x + 4.0, ch, 2, 2)


def tracks(sheet, ring, canvas_stack):
    """Three Metal3 tracks per segment from the centre out across the channel,
    the rails and the ring, at the same place in every segment, tied to vss."""
    outer = ring.y_of("outer") + ring.width / 2 + 15.0
    for side in range(CELLS):
        for x in TRACKS:
            sheet.box("Metal3", x - TRACK / 2, SPOKE_END, x + TRACK / 2, outer, side)
        sheet.box("Metal3", TRACKS[0] - TRACK / 2, SPOKE_END, TRACKS[-1] + TRACK / 2, SPOKE_END + 2.0, side)
        canvas_stack("Metal1", "Metal3", side, (TRACKS[0] + TRACKS[-1]) / 2, SPOKE_END + 1.0, 2, 2)


def shield_ties(points):
    """Places along the shield for its stacks onto the plane."""
    places = []
    total = length(points)
    distance = 30.0
    while distance < total - 10.0:
        (x, y), _ = along(points, distance)
        places.append((x, y))
        distance += SHIELD_TIES
    return places


def plane(ring, keepouts):
    """The Metal1 ground plane: square annuli under the channel, the rails and
    the ring, bridged radially, less the keep-outs."""
    bands = list(PLANE_BANDS)
    edge = ring.y_of("outer") + ring.width / 2 + 20.0
    inner_conductor = ring.y_of("inner")
    # annuli from the last listed one to past the outer conductor, with the gaps
    # between conductors so that each conductor sits over solid metal
    gaps = [inner_conductor - ring.width / 2 - 8.0, inner_conductor + ring.width / 2 + 12.0,
            ring.y_of("outer") - ring.width / 2 - 8.0, ring.y_of("outer") + ring.width / 2 + 8.0]
    start = bands[-1][1] + 2.0
    for gap in gaps:
        while gap - start > 26.0:
            bands.append((start, start + 22.0))
            start += 24.0
        # a gap that the listed bands pass already leaves no band, so that
        # no two bands overlap into a plate wider than the slit rule allows
        if gap - start >= 2.0:
            bands.append((start, gap))
        start = max(start, gap + 2.0)
    if edge > start:
        bands.append((start, edge))
    # a band that ends just under the cells' lower edge would face their vss
    # bus closer than Metal1's space to wide metal; it ends further down
    floor = ring.cell_y
    for index, (low, high) in enumerate(bands):
        if floor - PLANE_UNDER < high < floor:
            if floor - PLANE_UNDER - low < 2.0:
                raise DesignError(f"the plane's band from {low} um ends {floor - high:.3f} um under the cells' lower edge, "
                                  "and cut back it would be under 2 um wide")
            bands[index] = (low, floor - PLANE_UNDER)
    region = pya.Region()
    for low, high in bands:
        region += pya.Region(pya.Box(units(-high), units(-high), units(high), units(high))) - \
            pya.Region(pya.Box(units(-low), units(-low), units(low), units(low)))
    for side in range(CELLS):
        for x in BRIDGES:
            bridge = pya.Region(pya.Box(units(x - BRIDGE / 2), units(bands[0][0]), units(x + BRIDGE / 2), units(edge)))
            region += bridge.transformed(turn(side))
    # drop slivers that the keep-outs leave
    kept = (region.merged() - keepouts).merged()
    return kept.sized(-units(0.5)).sized(units(0.5)).merged() & kept, bands


# ---------------------------------------------------------------- bias mirror

def mirror_cell(layout, canvas_class, params):
    """The diode-connected tail reference on its own vss bus and tie; returns
    the cell and the ibias pad's centre."""
    canvas = canvas_class(layout, layout.create_cell("rtwo_core_bias"))
    device = canvas.pcell("nmos", {"w": microns(params["w"]), "l": microns(params["l"]), "ng": int(params["ng"])})
    stripes = len(rtwo_cell.stripes_of(device))
    found = rtwo_cell.transistor(canvas, device, 2.0, rtwo_cell.MOS_Y, rtwo_cell.odd(stripes), rtwo_cell.even(stripes))
    active, strap, plate = found["active"], found["strap"], found["plate"]
    right = active.right + 2.0

    # gate to drain, and the ibias pad above the strap
    pad = canvas.stack("Metal1", "Metal2", active.center().x, strap.center().y, 2, 1)
    canvas.box("Metal2", pad.left, plate.top - 0.1, pad.right, pad.top)
    riser = canvas.stack("Metal2", "Metal4", active.center().x, strap.top + 1.5)
    canvas.box("Metal2", pad.left, pad.bottom, pad.right, riser.top)

    # vss bus with a tie strip under it, and a tie column beside the device
    canvas.box("Metal1", 0.0, 0.0, right + 2.0, rtwo_cell.BUS_TOP)
    strip = canvas.pcell("ptap1", {"w": microns((right + 1.0) * 1e-6), "l": "1u"})
    canvas.place(strip, (right + 2.0) / 2 - strip.dbbox().center().x, rtwo_cell.BUS_TOP / 2 - strip.dbbox().center().y)
    column = rtwo_cell.tie(canvas, right + 0.5, rtwo_cell.MOS_Y + 0.5, active.top - 0.5)
    canvas.box("Metal1", column.left, rtwo_cell.BUS_TOP - 0.1, column.right, column.bottom + 0.1)
    return canvas.cell, (riser.center().x, riser.center().y)


# ---------------------------------------------------------------- build

class Core:
    """Everything that the two layouts share, and what tells them apart."""

    def __init__(self, design_path, cell_gds):
        from drawing import Canvas
        self.design = read_design(design_path)
        self.ring = ring = Ring(self.design, design_path)
        if key(self.design, "inputs", design_path, dict).get("cells") != CELLS:
            raise DesignError(f"{design_path}: this layout draws {CELLS} cells")
        stub = key(self.design, "stub", design_path, dict)
        if key(stub, "layer", design_path) != "Metal5" or abs(key(stub, "width_m", design_path) - 2e-6) > 1e-12:
            raise DesignError(f"{design_path}: this layout draws 2 um Metal5 stubs")

        layout = self.layout = pya.Layout()
        layout.dbu = DBU
        layout.read(cell_gds)
        self.cell = layout.cell("rtwo_cell")
        if self.cell is None:
            raise DesignError(f"{cell_gds} holds no cell rtwo_cell")
        layout.technology_name = "sg13g2"
        self.canvas = Canvas(layout, layout.create_cell("rtwo_core_parts"))
        self.stacks = {}
        self.placed = []      # (pcell, Trans) in the top cell
        self.sheet = Sheet()  # shapes common to both layouts
        ports = cell_ports(self.cell)
        for name in ("a", "b", "base_a", "base_b", "ya", "yb"):
            if name not in ports:
                raise DesignError(f"{cell_gds}: rtwo_cell has no label {name}")

        # the cell's landings, base ports and outputs
        _, ax, ay = ports["a"]
        _, bx, by = ports["b"]
        self.landing_a = merged_box(self.cell, "TopMetal2", ax, ay)
        self.landing_b = merged_box(self.cell, "TopMetal2", bx, by)
        self.base_x = abs(ports["base_a"][1])
        self.follower_x = abs(ports["ya"][1])
        top_tm1 = pya.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["TopMetal1"]))).bbox()
        self.cell_box = self.cell.dbbox()

        # ring
        self.loop = loop = Loop(ring)
        self.names = {(cell, "ya" if lane == "inner" else "yb"): f"y{sequence}"
                      for sequence, cell, lane, _ in loop.taps}
        self.ring_sheet = Sheet()
        for segment, strand in loop.strands:
            for layer, region in strand.shapes().items():
                self.ring_sheet.add(layer, region, strand.side)

        # cells and feeders
        for side in range(CELLS):
            x, y = turned(side, 0.0, ring.cell_y)
            self.layout_cell_at(side, x, y)
            feeders(self.sheet, ring, side, ring.cell_y + um(top_tm1.top), self.landing_a, self.landing_b,
                    self.cell.dbbox().right, um(top_tm1.left))

        # stubs: each pair lands on the taps of the upstream cell, on the lanes of
        # sequence + N - 1, equal in length
        self.stub_lanes = {}
        for cell in range(CELLS):
            lanes = {}
            for port, lane in (("base_a", "inner"), ("base_b", "outer")):
                sequence, _ = loop.tap(cell, lane)
                _, landing_cell, landing_lane, _ = loop.taps[(sequence + CELLS - 1) % (2 * CELLS)]
                if landing_cell != (cell - 1) % CELLS:
                    raise DesignError("a stub's landing is not at the upstream cell")
                lanes[port] = landing_lane
            self.stub_lanes[cell] = lanes
        plain = {cell: stub_paths(ring, cell, self.base_x, self.stub_lanes[cell], {})[1] for cell in range(CELLS)}
        target = max(length(path) for paths in plain.values() for path in paths.values())
        self.shields, self.stubs = {}, {}
        for cell in range(CELLS):
            bumps = {port: (target - length(path)) / 2 for port, path in plain[cell].items() if target - length(path) > 0.01}
            shield, paths = stub_paths(ring, cell, self.base_x, self.stub_lanes[cell], bumps)
            self.shields[cell] = shield
            self.stubs[cell] = paths
            self.sheet.wire("Metal5", shield, SHIELD)
            for x, y in shield_ties(shield[1:]):
                self.stack_at("Metal1", "Metal5", 0, x, y, 2, 2)
            for port, path in paths.items():
                x, y = path[-1]
                self.stack_at("Metal5", "TopMetal2", 0, x, y, 1, 1)
        self.stub_length = target

        # supplies, spokes, tracks
        columns_and_rails(self.sheet, ring, self.stack_at)
        self.spoke_labels = spokes(self.sheet, ring, self.stack_at, self.follower_x, self.names)
        crossing_copies(self.sheet, ring, self.stack_at, self.follower_x)
        tracks(self.sheet, ring, self.stack_at)

        # bias mirror, its column to the ibias rail
        params = {"w": 20e-6, "l": 0.3e-6, "ng": 2}
        self.mirror, (px, py) = mirror_cell(layout, Canvas, params)
        box = self.mirror.dbbox()
        mx, my = MIRROR_X - box.center().x, MIRROR_Y
        self.placed_cells = [(self.mirror, pya.DTrans(mx, my))]
        rail = ring.cell_y - dict((name, depth) for name, depth, _, _ in RAILS)["ibias"]
        self.sheet.box("Metal4", mx + px - 0.5, my + py, mx + px + 0.5, rail)
        self.stack_at("Metal4", "TopMetal1", 0, mx + px, rail, 2, 2)
        mirror_box = box.moved(mx, my)

        # plane
        keep = pya.Region()
        for side in range(CELLS):
            c = self.cell_box
            keep += pya.Region(pya.Box(units(c.left - PLANE_KEEP), units(ring.cell_y + 0.5),
                                       units(c.right + PLANE_KEEP), units(ring.cell_y + c.top + PLANE_KEEP))).transformed(turn(side))
        keep += pya.Region(pya.Box(units(mirror_box.left - PLANE_KEEP), units(mirror_box.bottom + 0.5),
                                   units(mirror_box.right + PLANE_KEEP), units(mirror_box.top + PLANE_KEEP)))
        self.plane, self.bands = plane(ring, keep)
        self.sheet.add("Metal1", self.plane)

        # sections
        forced = []
        for sequence, cell, lane, s in loop.taps:
            forced.append((s - TAP_HALF, s + TAP_HALF + 1.0))
        self.landings = {}
        for cell in range(CELLS):
            up = (cell - 1) % CELLS
            for port, path in self.stubs[cell].items():
                lane = self.stub_lanes[cell][port]
                _, s_tap = loop.tap(up, lane)
                lane_shift = STUB_PITCH if port == "base_a" else -STUB_PITCH
                s = s_tap + LANDING_SHIFT + lane_shift
                self.landings[(cell, port)] = s
                forced.append((s - LANDING_HALF, s + LANDING_HALF + 1.0))
        # A cut must cross the whole band, so no boundary lies within 7 um of a
        # bend on TopMetal2; bends on TopMetal1 sit 8 um inside their zones
        s = 0.0
        for segment, strand in loop.strands:
            walked = 0.0
            for (x1, y1), (x2, y2) in zip(strand.centre, strand.centre[1:-1]):
                walked += math.hypot(x2 - x1, y2 - y1)
                if loop.layer_at(s + walked) == "TopMetal2":
                    forced.append((s + walked - BEND_CLEAR, s + walked + BEND_CLEAR))
            s += strand.length
        self.origin, self.bounds = section_bounds(loop, forced)

    def layout_cell_at(self, side, x, y):
        rotation = [pya.DTrans.R0, pya.DTrans.R270, pya.DTrans.R180, pya.DTrans.R90][side]
        self.placed.append((self.cell, pya.DTrans(rotation, x, y)))

    def stack_at(self, bottom, top, side, x, y, columns, rows):
        params = (bottom, top, columns, rows)
        if params not in self.stacks:
            self.stacks[params] = self.canvas.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                                                  "vn_columns": columns, "vn_rows": rows})
        gx, gy = turned(side, x, y)
        rotation = [pya.DTrans.R0, pya.DTrans.R270, pya.DTrans.R180, pya.DTrans.R90][side]
        self.placed.append((self.stacks[params], pya.DTrans(rotation, gx, gy)))


# ---------------------------------------------------------------- writing

def write_top(core, name, sections):
    """The top cell: shared shapes, the ring and stubs whole or cut into
    labelled sections, and the port labels."""
    layout = core.layout
    top = layout.create_cell(name)
    for child, trans in core.placed:
        top.insert(pya.DCellInstArray(child.cell_index(), trans))
    for child, trans in core.placed_cells:
        top.insert(pya.DCellInstArray(child.cell_index(), trans))

    def put(layer, region, datatype=None):
        number, drawing = LAYERS[layer]
        top.shapes(layout.layer(number, drawing if datatype is None else datatype)).insert(region)

    def text(layer, label, x, y):
        number, _ = LAYERS[layer]
        top.shapes(layout.layer(number, 25)).insert(pya.Text(label, units(x), units(y)))

    def pin(layer, label, x, y, size=0.6):
        put(layer, pya.Region(pya.Box(units(x - size / 2), units(y - size / 2), units(x + size / 2), units(y + size / 2))), 2)
        text(layer, label, x, y)

    for layer, region in core.sheet.regions.items():
        put(layer, region.merged() if layer != "TopVia2" else region)
    if not sections:
        for layer, region in core.ring_sheet.regions.items():
            put(layer, region.merged() if layer != "TopVia2" else region)

    records = {"sections": [], "stubs": []}
    stub_regions = {}
    for cell, paths in core.stubs.items():
        for port, path in paths.items():
            stub_regions[(cell, port)] = wire_region(path, 2.0)

    if not sections:
        for region in stub_regions.values():
            put("Metal5", region)
    else:
        records = cut_ring(core, put, text)
        records["stubs"] = cut_stubs(core, stub_regions, put, text)

    # port labels
    ring = core.ring
    for rail_name, depth, _, _ in RAILS:
        r = ring.cell_y - depth
        pin("TopMetal1", rail_name, -r + 20.0, r)
    pin("Metal1", "vss", *turned(0, 40.0, PLANE_BANDS[0][0] + 10.0))
    for label, layer, (x, y) in core.spoke_labels:
        pin(layer, label, x, y)
    if not sections:
        pin("TopMetal2", "ring", *turned(2, 0.0, ring.y_of("outer")))
    return top, records


def wire_region(points, width):
    region = pya.Region()
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        region.insert(pya.Box(units(min(x1, x2) - half), units(min(y1, y2) - half),
                              units(max(x1, x2) + half), units(max(y1, y2) + half)))
    return region.merged()


def cut_ring(core, put, text):
    """The ring's strands cut at every section boundary, each piece labelled."""
    loop, bounds, origin = core.loop, core.bounds, core.origin
    absolute = [(origin + b) % loop.length for b in bounds]
    sections = []
    for index, start in enumerate(bounds):
        end = bounds[index + 1] if index + 1 < len(bounds) else loop.length
        middle = (origin + (start + end) / 2) % loop.length
        layer = loop.layer_at(middle)
        sections.append({"name": f"ring_s{index:03d}", "layer": layer, "start_um": round(start, 4),
                         "end_um": round(end, 4), "length_um": round(round(end, 4) - round(start, 4), 4),
                         "width_um": core.ring.width, "middle": middle})
    s = 0.0
    via_total = pya.Region()
    kept_all = {}
    for segment, strand in loop.strands:
        shapes = {layer: region.transformed(turn(strand.side)) for layer, region in strand.shapes().items()}
        polyline = global_path(strand.side, strand.centre)
        cuts = pya.Region()
        for b in absolute:
            local = (b - s) % loop.length
            if local < strand.length - 1e-6 and local > 1e-6:
                cuts += slab(polyline, local, CUT / 2, CUT / 2, core.ring.width)
        for b in absolute:
            if abs((b - s) % loop.length) < 1e-6:
                cuts += slab(polyline, 0.0, 0.0, CUT / 2, core.ring.width)
            if abs((b - s - strand.length) % loop.length) < 1e-6:
                cuts += slab(polyline, strand.length, CUT / 2, 0.0, core.ring.width)
        for layer, region in shapes.items():
            kept = region - cuts
            put(layer, kept)
            kept_all.setdefault(layer, pya.Region()).insert(kept)
            if layer == "TopVia2":
                via_total += kept
        s += strand.length
    merged = {layer: region.merged() for layer, region in kept_all.items()}

    # labels, and the via count of each via piece
    for section in sections:
        (x, y), (dx, dy) = loop.point_at(section["middle"])
        layer = "TopMetal2" if section["layer"] == "TopVia2" else section["layer"]
        if abs(dx) > 0.1 and abs(dy) > 0.1:
            x, y = label_tab(merged[layer], x, y, dx, dy, core.ring.width, put, layer)
        text(layer, section["name"], x, y)
        if section["layer"] == "TopVia2":
            middle = section["middle"]
            half = section["length_um"] / 2
            box = pya.Region()
            (px, py), (dx, dy) = loop.point_at(middle)
            for _, polyline, start, end, piece_origin in loop.pieces:
                if start - 1e-6 <= middle <= end + 1e-6:
                    box = slab(polyline, middle - piece_origin, half, half, core.ring.width)
            section["vias"] = (via_total & box).count()
        del section["middle"]
    return {"sections": sections}


def label_tab(region, x, y, dx, dy, width, put, layer):
    """A small square on the edge of a 45-degree piece, where its label goes.

    Magic can attach a label inside a 45-degree band to the empty half of a
    split tile and lose it, so the label sits on a square that stands out of
    the band's edge, on a side where it touches no other piece.
    """
    own = region.interacting(pya.Region(pya.Box(units(x) - 5, units(y) - 5, units(x) + 5, units(y) + 5)))
    others = region - own
    for sign in (1, -1):
        nx, ny = -dy * sign, dx * sign
        ex, ey = x + nx * width / 2, y + ny * width / 2
        tab = pya.Region(pya.Box(units(ex + nx * 0.5 - 1.0), units(ey + ny * 0.5 - 1.0),
                                 units(ex + nx * 0.5 + 1.0), units(ey + ny * 0.5 + 1.0)))
        if (tab & others.sized(units(1.0))).is_empty():
            put(layer, tab)
            return ex + nx * 1.2, ey + ny * 1.2
    return x, y


def cut_stubs(core, stub_regions, put, text):
    """Each stub cut into sections from its cell end, its last few um and the
    landing stack left on the ring's landing piece."""
    records = []
    for cell, paths in sorted(core.stubs.items()):
        for port, path in sorted(paths.items()):
            total = length(path)
            usable = total - 4.0
            count = max(1, math.ceil(usable / SECTION - 1e-9))
            bounds = [usable * n / count for n in range(count + 1)]
            cuts = pya.Region()
            for b in bounds[1:]:
                cuts += slab(path, b, CUT / 2, CUT / 2, 2.0)
            put("Metal5", stub_regions[(cell, port)] - cuts)
            name = f"stub_cell{cell}_{port[-1]}"
            pieces = []
            for index in range(count):
                start, end = bounds[index], bounds[index + 1]
                (x, y), _ = along(path, (start + end) / 2)
                piece = f"{name}_s{index:02d}"
                text("Metal5", piece, x, y)
                pieces.append({"name": piece, "layer": "Metal5", "start_um": round(start, 4), "end_um": round(end, 4),
                               "length_um": round(round(end, 4) - round(start, 4), 4), "width_um": 2.0})
            records.append({"name": name, "cell": cell, "port": port, "length_um": round(total, 4), "sections": pieces})
    return records


def ring_record(core, records):
    """build/layout/rtwo_core.ring.json"""
    loop, ring = core.loop, core.ring
    sections = records["sections"]

    def section_at(s):
        local = (s - core.origin) % loop.length
        for section in sections:
            if section["start_um"] - 1e-6 <= local <= section["end_um"] + 1e-6:
                return section["name"], round(local, 4)
        raise DesignError(f"no section at {s:.3f} um")

    terminals, taps = [], []
    for sequence, cell, lane, s in loop.taps:
        port = "a" if lane == "inner" else "b"
        name, local = section_at(s)
        terminals.append({"instance": f"xcell{cell}", "port": port, "node": "tap", "section": name, "s_um": local})
        taps.append({"tap": f"y{sequence}", "instance": f"xcell{cell}", "port": port, "lane": lane, "s_um": local})
    stubs = []
    for stub in records["stubs"]:
        cell, port = stub["cell"], stub["port"]
        name, local = section_at(core.landings[(cell, port)])
        x, y = core.stubs[cell][port][-1]
        stubs.append({"name": stub["name"], "instance": f"xcell{cell}", "port": port,
                      "lane": core.stub_lanes[cell][port], "length_um": stub["length_um"],
                      "landing": {"section": name, "s_um": local, "x_um": round(x, 4), "y_um": round(y, 4)},
                      "sections": stub["sections"]})
        terminals.append({"instance": f"xcell{cell}", "port": port, "node": "stub",
                          "section": stub["sections"][0]["name"], "s_um": 0.0})
    structures = []
    for segment in range(CELLS):
        for position, (real, under) in zip(("quarter", "corner", "three_quarter"), structures_of(segment, CELLS)):
            structures.append({"segment": segment, "position": position, "real": real,
                               "under": "run from the inner lane" if under == 0 else "run from the outer lane"})
    return {
        "generator": "written by pemring layout rtwo from designs/rtwo.json; rebuild it, do not edit",
        "cell": "rtwo_core", "net": "ring", "units": "um",
        "instances": [f"xcell{cell}" for cell in range(CELLS)],
        "segment_um": round(ring.segment, 4), "half_side_um": ring.half, "pitch_um": ring.pitch,
        "width_um": ring.width, "cell_y_um": ring.cell_y, "length_um": round(loop.length, 4),
        "landing_shift_um": LANDING_SHIFT, "stub_pitch_um": STUB_PITCH, "stub_length_um": round(core.stub_length, 4),
        "cells": [{"instance": f"xcell{cell}", "origin_um": list(turned(cell, 0.0, ring.cell_y)), "turns": cell,
                   "box_um": [round(core.cell_box.left, 4), round(core.cell_box.bottom, 4),
                              round(core.cell_box.right, 4), round(core.cell_box.top, 4)]} for cell in range(CELLS)],
        "taps": taps, "structures": structures,
        "sections": sections, "stubs": stubs, "terminals": terminals,
    }


def save(layout, cell, path):
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    layout.write(path, options)


# ---------------------------------------------------------------- main

def main():
    try:
        outputs = {name: globals().get(name) for name in ("out", "sections", "ring", "cell")}
        for name, value in outputs.items():
            if not value:
                raise DesignError(f"no {name} given: pass -rd {name}=PATH")
        for name in ("out", "sections", "ring"):
            if os.path.exists(outputs[name]):
                os.remove(outputs[name])
        core = Core(globals().get("design"), outputs["cell"])
        top, _ = write_top(core, "rtwo_core", False)
        cut, records = write_top(core, "rtwo_core_sections", True)
        for name in ("out", "sections", "ring"):
            folder = os.path.dirname(outputs[name])
            if folder:
                os.makedirs(folder, exist_ok=True)
        save(core.layout, top, outputs["out"])
        save(core.layout, cut, outputs["sections"])
        with open(outputs["ring"], "w") as handle:
            json.dump(ring_record(core, records), handle, indent=1)
            handle.write("\n")
        print(f"rtwo_core: ring {core.loop.length:.1f} um in {len(records['sections'])} sections, "
              f"stubs {core.stub_length:.1f} um")
    except DesignError as error:
        fail("rtwo_core.py", error)


if __name__ == "__main__":
    main()
