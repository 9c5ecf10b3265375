# ------------------------------------------------------------------------
# check_ring.py   ring, cross-overs and stub landings read back
# ------------------------------------------------------------------------

import json
import math
import os
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"cannot run: klayout.db is not importable in {sys.executable}: {error}")
    sys.exit(2)

TOP = "rtwo_core"

# ---------------------------------------------------------------- layers

LAYERS = {
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}

# ---------------------------------------------------------------- tolerances (um)

LENGTH_TOLERANCE   = 1.0
POSITION_TOLERANCE = 0.5
LANDING_TOLERANCE  = 1.0
DRAWN_TOLERANCE    = 0.01   # lane width and pitch against the design

# ---------------------------------------------------------------- reading (um)

LONG_EDGE     = 20.0   # shortest lane edge taken when the lanes are found
LANE_EDGES    = 100.0  # least edge length of one lane edge on a side
CLUSTER_GAP   = 0.6    # vias closer than twice this belong to one array
SIDES         = 4

# side frame to the core's, a quarter turn clockwise per side
FRAMES = [db.Trans.R0, db.Trans.R270, db.Trans.R180, db.Trans.R90]


class CannotRun(Exception):
    pass


# ---------------------------------------------------------------- inputs

def read_json(path, what):
    if not os.path.isfile(path):
        raise CannotRun(f"{what} {path} is missing")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, UnicodeDecodeError) as error:
        raise CannotRun(f"{what} {path} cannot be read: {error}")
    except json.JSONDecodeError as error:
        raise CannotRun(f"{what} {path} is not JSON: {error}")
    if not isinstance(data, dict):
        raise CannotRun(f"{what} {path} holds no JSON object")
    return data


def number(data, keys, path, whole=False):
    value = data
    for name in keys:
        if not isinstance(value, dict) or name not in value:
            raise CannotRun(f"{path} has no {'.'.join(keys)}")
        value = value[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CannotRun(f"{path}: {'.'.join(keys)} = {value!r} is not a positive number")
    if whole and value != int(value):
        raise CannotRun(f"{path}: {'.'.join(keys)} = {value!r} is not a whole number")
    return int(value) if whole else float(value)


def read_design(path):
    design = read_json(path, "design point")
    return {
        "segment":    number(design, ("geometry", "segment_m"), path) * 1e6,
        "width":      number(design, ("geometry", "width_m"), path) * 1e6,
        "spacing":    number(design, ("geometry", "spacing_m"), path) * 1e6,
        "structures": number(design, ("geometry", "crossover_structures_per_segment"), path, True),
        "offset":     number(design, ("stub", "landing_offset_segments"), path, True),
    }


def read_record(path):
    record = read_json(path, "ring record")
    return {
        "shift": number(record, ("landing_shift_um",), path),
        "pitch": number(record, ("stub_pitch_um",), path),
    }


class Drawing:
    """The core's shapes, flattened and merged per layer, and its labels."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise CannotRun(f"GDS {path} is missing")
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise CannotRun(f"GDS {path} cannot be read: {error}")
        top = layout.cell(TOP)
        if top is None:
            raise CannotRun(f"GDS {path} has no cell {TOP}")
        # Keep the layout, because a region on a shape iterator reads it lazily
        self.layout = layout
        self.dbu = layout.dbu
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.regions[name] = region if name in ("TopVia1", "TopVia2") else region.merged()
        self.labels = []
        for index in layout.layer_indexes():
            shapes = top.begin_shapes_rec(index)
            shapes.shape_flags = db.Shapes.STexts
            while not shapes.at_end():
                text = shapes.shape().text.transformed(shapes.trans())
                self.labels.append((text.string, text.x, text.y))
                shapes.next()

    def units(self, value):
        return int(round(value / self.dbu))

    def um(self, value):
        return value * self.dbu


# ---------------------------------------------------------------- plane geometry

def side_of(x, y):
    if y >= abs(x):
        return 0
    if x >= abs(y):
        return 1
    if -y >= abs(x):
        return 2
    return 3


def travel(side):
    """Unit vector of clockwise travel along a side."""
    vector = FRAMES[side] * db.Vector(1, 0)
    return (vector.x, vector.y)


def to_side(side, x, y):
    point = FRAMES[side].inverted() * db.Point(x, y)
    return point.x, point.y


def from_side(side, x, y):
    point = FRAMES[side] * db.Point(int(round(x)), int(round(y)))
    return point.x, point.y


def box(x, y, half):
    return db.Region(db.Box(int(x - half), int(y - half), int(x + half), int(y + half)))


def centre(region):
    found = region.bbox().center()
    return found.x, found.y


def clusters(vias, gap):
    """Via arrays: groups of vias closer than twice gap."""
    groups = []
    for hull in vias.sized(gap).merged().each():
        groups.append(vias.interacting(db.Region(hull)))
    return groups


def wrapped(value, period):
    value %= period
    return value - period if value > period / 2 else value


# ---------------------------------------------------------------- lanes

class Lanes:
    """Inner and outer lane of the ring, from the conductor's long edges."""

    def __init__(self, drawing):
        self.drawing = drawing
        long_edge = drawing.units(LONG_EDGE)
        levels_per_side = []
        for side in range(SIDES):
            local = drawing.regions["TopMetal2"].transformed(FRAMES[side].inverted())
            totals = {}
            for edge in local.edges().each():
                if edge.dy() != 0 or abs(edge.dx()) < long_edge:
                    continue
                y = edge.p1.y
                if y <= 0 or abs((edge.p1.x + edge.p2.x) / 2) >= y:
                    continue
                totals[y] = totals.get(y, 0) + abs(edge.dx())
            levels = sorted(totals, reverse=True)[:4]
            if len(levels) < 4 or min(totals[y] for y in levels) < drawing.units(LANE_EDGES):
                raise CannotRun(f"no two TopMetal2 conductors found on side {side} of the ring")
            levels_per_side.append(sorted(levels))
        first = levels_per_side[0]
        for side, levels in enumerate(levels_per_side):
            if any(abs(a - b) > 2 for a, b in zip(levels, first)):
                raise CannotRun(f"the conductors on side {side} lie at {[drawing.um(y) for y in levels]} um, "
                                f"side 0 at {[drawing.um(y) for y in first]} um")
        y1, y2, y3, y4 = first
        if abs((y2 - y1) - (y4 - y3)) > 2:
            raise CannotRun(f"inner and outer conductor differ in width ({drawing.um(y2 - y1)} and {drawing.um(y4 - y3)} um)")
        self.width_units = y2 - y1
        self.inner = (y1 + y2) / 2
        self.outer = (y3 + y4) / 2
        self.band = db.Region(db.Box(-y4, -y4, y4, y4)) - db.Region(db.Box(-y1, -y1, y1, y1))

    @property
    def width(self):
        return self.drawing.um(self.width_units)

    @property
    def pitch(self):
        return self.drawing.um(self.outer - self.inner)

    @property
    def half(self):
        return self.drawing.um((self.inner + self.outer) / 2)

    def nearest(self, x, y):
        radius = max(abs(x), abs(y))
        return "inner" if abs(radius - self.inner) <= abs(radius - self.outer) else "outer"

    def level(self, lane):
        return self.inner if lane == "inner" else self.outer

    def on_lane(self, x, y, lane):
        """The point moved across its side onto the centre line of lane."""
        side = side_of(x, y)
        along, _ = to_side(side, x, y)
        return from_side(side, along, self.level(lane))

    def strip(self, x, y, lane, half_length):
        """A piece of straight lane of the conductor's width around a point."""
        side = side_of(x, y)
        along, _ = to_side(side, x, y)
        level, half = self.level(lane), self.width_units / 2
        local = db.Box(int(along - half_length), int(level - half), int(along + half_length), int(level + half))
        return db.Region(local).transformed(FRAMES[side])


# ---------------------------------------------------------------- ring pieces

class Piece:
    def __init__(self, layer, polygon):
        self.layer      = layer
        self.region     = db.Region(polygon)
        self.arrays     = []    # TopMetal1: (via array index, TopMetal2 pieces on it)
        self.structures = []    # TopMetal2: the structures it ends in

    def holds(self, x, y):
        return not self.region.interacting(box(x, y, 1)).is_empty()


class Structure:
    def __init__(self, piece):
        self.piece    = piece
        self.ends     = []      # the two conductor pieces it joins
        self.over     = None    # the conductor piece that passes over it
        self.crossing = None
        self.kind     = None    # real, dummy or undecided
        self.reason   = ""
        self.passes   = {}      # under or over: loop position


class Ring:
    """The conductor's pieces in the ring band and the cross-over structures."""

    def __init__(self, drawing, lanes):
        self.drawing, self.lanes = drawing, lanes
        band = lanes.band
        self.top_metal2 = [Piece("TopMetal2", p) for p in (drawing.regions["TopMetal2"] & band).each()]
        self.top_metal1 = [Piece("TopMetal1", p) for p in (drawing.regions["TopMetal1"] & band).each()]
        self.vias = drawing.regions["TopVia2"] & band
        self.arrays = clusters(self.vias, drawing.units(CLUSTER_GAP))
        for index, array in enumerate(self.arrays):
            upper = [piece for piece in self.top_metal2 if not piece.region.overlapping(array).is_empty()]
            lower = [piece for piece in self.top_metal1 if not piece.region.overlapping(array).is_empty()]
            for piece in lower:
                piece.arrays.append((index, upper))

        # a structure joins two conductor pieces through its TopMetal1
        self.structures = []
        for piece in self.top_metal1:
            reaching = [upper for _, upper in piece.arrays]
            if len(reaching) < 2:
                continue
            structure = Structure(piece)
            self.structures.append(structure)
            if len(reaching) > 2:
                structure.reason = f"{len(reaching)} via arrays on its TopMetal1"
            elif any(len(upper) != 1 for upper in reaching):
                structure.reason = f"via arrays under {[len(upper) for upper in reaching]} conductor pieces"
            elif reaching[0][0] is reaching[1][0]:
                structure.reason = "both via arrays on one conductor piece"
            if structure.reason:
                structure.kind = "undecided"
                continue
            structure.ends = [upper[0] for upper in reaching]
            for end in structure.ends:
                end.structures.append(structure)
            self.crossing(structure)
            if structure.kind is None:
                self.decide(structure)

    def crossing(self, structure):
        """The place where the structure's TopMetal1 passes under a conductor,
        away from its own via arrays."""
        under = structure.piece.region
        arrays = db.Region()
        for index, _ in structure.piece.arrays:
            arrays += self.arrays[index]
        overlap = (under & self.drawing.regions["TopMetal2"]).merged()
        places = overlap.not_interacting(arrays)
        if places.count() != 1:
            structure.kind = "undecided"
            structure.reason = f"its TopMetal1 passes under a conductor at {places.count()} places"
            return
        x, y = centre(places)
        over = [piece for piece in self.top_metal2 if piece.holds(x, y)]
        if len(over) != 1:
            structure.kind = "undecided"
            structure.reason = "no conductor piece at the centre of its crossing"
            return
        structure.over = over[0]
        structure.crossing = (x, y)

    def decide(self, structure):
        """Real or dummy from the connectivity inside a box round the crossing."""
        drawing, lanes = self.drawing, self.lanes
        x, y = structure.crossing
        reach = lanes.outer - lanes.inner + lanes.width_units
        window = db.Box(int(x - reach), int(y - reach), int(x + reach), int(y + reach))
        inside = db.Region(window)
        nodes = [db.Region(p) for p in (drawing.regions["TopMetal2"] & lanes.band & inside).each()]
        nodes += [db.Region(p) for p in (drawing.regions["TopMetal1"] & lanes.band & inside).each()]
        parent = list(range(len(nodes)))

        def root(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        for array in clusters(self.vias & inside, drawing.units(CLUSTER_GAP)):
            joined = [i for i, node in enumerate(nodes) if not node.overlapping(array).is_empty()]
            for i in joined[1:]:
                parent[root(i)] = root(joined[0])

        # each net's crossings of the window's edges, with the lane there
        ends = {}
        for i, node in enumerate(nodes):
            for polygon in node.each():
                for edge in polygon.each_edge():
                    for name, fixed, moving in (("left", window.left, "x"), ("right", window.right, "x"),
                                                ("bottom", window.bottom, "y"), ("top", window.top, "y")):
                        if getattr(edge.p1, moving) == fixed and getattr(edge.p2, moving) == fixed:
                            mx, my = (edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2
                            ends.setdefault(root(i), []).append((name, lanes.nearest(mx, my)))
        nets = list(ends.values())
        if len(nets) != 2 or any(len(net) != 2 or net[0][0] == net[1][0] for net in nets):
            structure.kind = "undecided"
            ends_text = " and ".join(str(len(net)) for net in nets) or "no"
            structure.reason = f"its box holds {len(nets)} nets with {ends_text} ends, not 2 nets of 2 ends"
            return
        swaps = [net[0][1] != net[1][1] for net in nets]
        if all(swaps):
            structure.kind = "real"
        elif not any(swaps):
            structure.kind = "dummy"
        else:
            structure.kind = "undecided"
            structure.reason = "one net swaps lanes and the other does not"

    def segment_of(self, structure, axes):
        """The segment that holds a structure: downstream of the cell on its side."""
        x, y = structure.crossing
        side = side_of(x, y)
        along, _ = to_side(side, x, y)
        return side if along >= axes[side] else (side - 1) % SIDES


# ---------------------------------------------------------------- loop

class Loop:
    """The conductor's pieces in the order of travel, with the length along it."""

    def __init__(self, ring, order):
        self.ring = ring
        self.width = ring.lanes.width
        self.order = order
        count = len(order)
        self.overlaps = [order[k].region & order[(k + 1) % count].region for k in range(count)]
        self.starts, s = [], 0.0
        for k, piece in enumerate(order):
            self.starts.append(s)
            s += self.length_of(piece.region) - self.length_of(self.overlaps[k])
        self.length = s
        self.index = {id(piece): k for k, piece in enumerate(order)}

    def length_of(self, region):
        return region.area() * self.ring.drawing.dbu ** 2 / self.width

    def piece_at(self, x, y, layer="TopMetal2"):
        for piece in self.order:
            if piece.layer == layer and piece.holds(x, y):
                return piece
        return None

    def position(self, piece, x, y, direction):
        """Length along the loop from its first piece's start to a point."""
        k = self.index[id(piece)]
        dx, dy = direction
        nx, ny = -dy, dx
        reach = self.ring.lanes.width_units
        thickness = 2
        corners = [(x + nx * reach - dx * thickness, y + ny * reach - dy * thickness),
                   (x + nx * reach + dx * thickness, y + ny * reach + dy * thickness),
                   (x - nx * reach + dx * thickness, y - ny * reach + dy * thickness),
                   (x - nx * reach - dx * thickness, y - ny * reach - dy * thickness)]
        cut = db.Region(db.Polygon([db.Point(int(round(px)), int(round(py))) for px, py in corners]))
        parts = [db.Region(p) for p in (piece.region - cut).each()]
        if len(parts) != 2:
            raise CannotRun(f"a cut across the conductor at {self.place(x, y)} leaves {len(parts)} parts")
        before, after = self.overlaps[k - 1], self.overlaps[k]
        upstream = [part for part in parts if part.interacting(after).is_empty()]
        if len(upstream) != 1:
            upstream = [part for part in parts if not part.interacting(before).is_empty()]
        if len(upstream) != 1:
            raise CannotRun(f"the point {self.place(x, y)} cannot be placed along the conductor")
        return self.starts[k] + self.length_of(upstream[0]) + self.length_of(piece.region & cut) / 2

    def place(self, x, y):
        return f"({self.ring.drawing.um(x):.3f}, {self.ring.drawing.um(y):.3f})"

    def direction_at(self, piece, x, y):
        """The conductor's direction at a point, from its edges nearby; at the
        tip of a chevron the two arms give the direction of the side."""
        side = side_of(x, y)
        reference = travel(side)
        alternative = (-reference[1], reference[0])
        window = box(x, y, 0.75 * self.ring.lanes.width_units)
        sx = sy = 0.0
        for edge in (piece.region.edges() & window).each():
            ex, ey = edge.dx(), edge.dy()
            dot = ex * reference[0] + ey * reference[1]
            if abs(dot) < 1e-6 * math.hypot(ex, ey):
                dot = ex * alternative[0] + ey * alternative[1]
            if dot < 0:
                ex, ey = -ex, -ey
            sx, sy = sx + ex, sy + ey
        norm = math.hypot(sx, sy)
        if norm < 1.0:
            raise CannotRun(f"no direction of the conductor at {self.place(x, y)}")
        return sx / norm, sy / norm


def loops_of(ring):
    """The cycles of conductor pieces and structures; each one a list of pieces."""
    members = [s for s in ring.structures if s.kind in ("real", "dummy")]
    if not members:
        raise CannotRun("the ring has no cross-over structure to follow")
    conductors = {id(end): end for s in members for end in s.ends}
    for piece in conductors.values():
        count = sum(1 for s in piece.structures if s in members)
        if count != 2:
            x, y = centre(piece.region)
            raise CannotRun(f"the conductor piece at ({ring.drawing.um(x):.3f}, {ring.drawing.um(y):.3f}) "
                            f"ends in {count} cross-over structures")
    seen, cycles = set(), []
    for start in conductors.values():
        if id(start) in seen:
            continue
        cycle, piece, came = [], start, None
        while True:
            seen.add(id(piece))
            cycle.append(piece)
            structure = next(s for s in piece.structures if s in members and s is not came)
            cycle.append(structure.piece)
            piece = structure.ends[1] if structure.ends[0] is piece else structure.ends[0]
            came = structure
            if piece is start:
                break
        cycles.append(cycle)
    return cycles


# ---------------------------------------------------------------- cells and taps

class Cells:
    """Gain cells from their base port labels, and the taps of their a and b."""

    def __init__(self, drawing, lanes, ring):
        self.drawing, self.lanes, self.ring = drawing, lanes, ring
        bases = {name: [(x, y) for text, x, y in drawing.labels if text == name] for name in ("base_a", "base_b")}
        if len(bases["base_a"]) != SIDES or len(bases["base_b"]) != SIDES:
            raise CannotRun(f"found {len(bases['base_a'])} base_a and {len(bases['base_b'])} base_b labels, "
                            f"not one of each per cell of {SIDES}")
        self.cells = {}
        for ax, ay in bases["base_a"]:
            bx, by = min(bases["base_b"], key=lambda p: math.hypot(p[0] - ax, p[1] - ay))
            mx, my = (ax + bx) / 2, (ay + by) / 2
            side = side_of(mx, my)
            if side in self.cells:
                raise CannotRun(f"two gain cells on side {side} of the ring")
            along, _ = to_side(side, mx, my)
            self.cells[side] = {"axis": along, "base_a": (ax, ay), "base_b": (bx, by)}
        self.axes = {cell: entry["axis"] for cell, entry in self.cells.items()}
        for port in ("a", "b"):
            found = [(x, y) for text, x, y in drawing.labels if text == port]
            for x, y in found:
                cell = side_of(x, y)
                if port in self.cells[cell]:
                    raise CannotRun(f"two labels {port} in gain cell {cell}")
                self.cells[cell][port] = (x, y)
        for cell, entry in self.cells.items():
            for port in ("a", "b"):
                if port not in entry:
                    raise CannotRun(f"gain cell {cell} has no label {port}")

    def taps(self):
        """{(cell, port): (lane, x, y, conductor piece)} from each port's feeder."""
        drawing, lanes, ring = self.drawing, self.lanes, self.ring
        outside = {name: drawing.regions[name] - lanes.band for name in ("TopMetal2", "TopMetal1")}
        vias = drawing.regions["TopVia2"] - lanes.band
        found = {}
        for cell, entry in sorted(self.cells.items()):
            for port in ("a", "b"):
                x, y = entry[port]
                upper = outside["TopMetal2"].interacting(box(x, y, 1))
                if upper.is_empty():
                    raise CannotRun(f"label {port} of gain cell {cell} is not on TopMetal2")
                lower = db.Region()
                while True:
                    joined = vias.interacting(upper) + vias.interacting(lower)
                    grown_upper = outside["TopMetal2"].interacting(joined) + upper
                    grown_lower = outside["TopMetal1"].interacting(joined) + lower
                    grown_upper.merge()
                    grown_lower.merge()
                    if grown_upper.count() == upper.count() and grown_lower.count() == lower.count():
                        break
                    upper, lower = grown_upper, grown_lower
                contacts = []
                touch_upper, touch_lower = upper.sized(1), lower.sized(1)
                for piece in ring.top_metal2:
                    overlap = piece.region & touch_upper
                    if not overlap.is_empty():
                        cx, cy = centre(overlap)
                        contacts.append((lanes.nearest(cx, cy), cx, cy, piece))
                for piece in ring.top_metal1:
                    if piece.region.interacting(touch_lower).is_empty():
                        continue
                    for index, upper_pieces in piece.arrays:
                        cx, cy = centre(ring.arrays[index])
                        for conductor in upper_pieces:
                            contacts.append((lanes.nearest(cx, cy), cx, cy, conductor))
                if len(contacts) != 1:
                    raise CannotRun(f"port {port} of gain cell {cell} reaches the ring at {len(contacts)} places")
                lane, cx, cy, piece = contacts[0]
                px, py = lanes.on_lane(cx, cy, lane)
                found[(cell, port)] = (lane, px, py, piece)
        return found


# ---------------------------------------------------------------- report

class Report:
    def __init__(self):
        self.rows = []

    def row(self, check, item, value, target="", verdict=""):
        self.rows.append((check, item, value, target, verdict))

    def failed(self):
        return [row for row in self.rows if row[4] == "fail"]

    def write(self):
        for row in self.rows:
            print("row\t" + "\t".join(str(field) for field in row))
        failed = self.failed()
        checked = [row for row in self.rows if row[4] in ("pass", "fail")]
        verdict = "fail" if failed else "pass"
        print(f"result\t{verdict}\t{len(checked) - len(failed)} of {len(checked)} checks pass")
        return 1 if failed else 0


def signed(value):
    return f"{value:+.3f}"


# ---------------------------------------------------------------- checks

def check(gds, design_path, record_path):
    design = read_design(design_path)
    record = read_record(record_path)
    drawing = Drawing(gds)
    report = Report()
    um = drawing.um

    # lanes
    lanes = Lanes(drawing)
    pitch_wanted = design["width"] + design["spacing"]
    report.row("lanes", "conductor width", f"{lanes.width:.3f} um", f"{design['width']:.3f} +- {DRAWN_TOLERANCE} um",
               "pass" if abs(lanes.width - design["width"]) <= DRAWN_TOLERANCE else "fail")
    report.row("lanes", "lane pitch", f"{lanes.pitch:.3f} um", f"{pitch_wanted:.3f} +- {DRAWN_TOLERANCE} um",
               "pass" if abs(lanes.pitch - pitch_wanted) <= DRAWN_TOLERANCE else "fail")
    report.row("lanes", "half side H", f"{lanes.half:.3f} um")

    # structures and their kinds
    ring = Ring(drawing, lanes)
    cells = Cells(drawing, lanes, ring)
    structures = ring.structures
    per_segment = {segment: [] for segment in range(SIDES)}
    for structure in structures:
        if structure.crossing is None:
            x, y = centre(structure.piece.region)
            report.row("crossover", f"TopMetal1 at ({um(x):.3f}, {um(y):.3f})", "undecided", structure.reason, "fail")
            continue
        per_segment[ring.segment_of(structure, cells.axes)].append(structure)
    for segment in range(SIDES):
        per_segment[segment].sort(key=lambda s: (side_of(*s.crossing) != segment,
                                                 to_side(side_of(*s.crossing), *s.crossing)[0]))
        for number_in_segment, structure in enumerate(per_segment[segment], 1):
            x, y = structure.crossing
            report.row("crossover", f"segment {segment} #{number_in_segment} at ({um(x):.2f}, {um(y):.2f})", structure.kind,
                       structure.reason, "fail" if structure.kind == "undecided" else "")
    undecided = sum(1 for s in structures if s.kind == "undecided")
    real = sum(1 for s in structures if s.kind == "real")
    report.row("crossover", "real cross-overs", f"{real}" + (f" ({undecided} undecided)" if undecided else ""),
               "odd", "pass" if real % 2 == 1 and not undecided else "fail")
    counts = [len(per_segment[segment]) for segment in range(SIDES)]
    report.row("crossover", "structures per segment", " ".join(str(c) for c in counts), f"{design['structures']}",
               "pass" if all(c == design["structures"] for c in counts) else "fail")

    # the loop, its taps and its length
    wanted_length = 2 * SIDES * design["segment"]
    try:
        cycles = loops_of(ring)
        if len(cycles) != 1:
            raise CannotRun(f"the conductor closes in {len(cycles)} loops, not one")
        taps = cells.taps()
        loop, sequence, places = follow(ring, cycles[0], taps)
        tap_lanes = {key: entry[0] for key, entry in taps.items()}
    except CannotRun as error:
        for check_name, item in (("length", "ring"), ("positions", "structures"), ("landings", "stubs")):
            report.row(check_name, item, f"cannot run: {error}", "", "fail")
        return report
    report.row("length", "ring", f"{loop.length:.3f} um", f"{wanted_length:.3f} +- {LENGTH_TOLERANCE} um",
               "pass" if abs(loop.length - wanted_length) <= LENGTH_TOLERANCE else "fail")
    runs = [(places[(k + 1) % (2 * SIDES)] - places[k]) % loop.length for k in range(2 * SIDES)]
    report.row("length", "tap to tap y0..y7", " ".join(f"{run:.3f}" for run in runs) + " um")

    try:
        place_structures(ring, loop)
    except CannotRun as error:
        for check_name, item in (("positions", "structures"), ("landings", "stubs")):
            report.row(check_name, item, f"cannot run: {error}", "", "fail")
        return report
    try:
        positions(report, ring, loop, places, design)
    except CannotRun as error:
        report.row("positions", "structures", f"cannot run: {error}", "", "fail")
    try:
        landings(report, drawing, lanes, ring, cells, loop, sequence, places, tap_lanes, design, record)
    except CannotRun as error:
        report.row("landings", "stubs", f"cannot run: {error}", "", "fail")
    return report


def follow(ring, cycle, taps):
    """The loop in the order of travel from y0, with the tap sequence."""
    cells = SIDES
    first = taps[(0, "a")][3]
    if not any(piece is first for piece in cycle):
        raise CannotRun("tap a of gain cell 0 is not on the loop")
    k = next(i for i, piece in enumerate(cycle) if piece is first)
    order = cycle[k:] + cycle[:k]
    for attempt in range(2):
        loop = Loop(ring, order)
        found = {}
        for key, (lane, x, y, piece) in taps.items():
            found[key] = loop.position(piece, x, y, travel(side_of(x, y)))
        origin = found[(0, "a")]
        offsets = {key: (value - origin) % loop.length for key, value in found.items()}
        sequence = sorted(offsets, key=lambda key: offsets[key])
        if sequence[1][0] == 1 or attempt == 1:
            break
        order = [order[0]] + order[1:][::-1]
    expected = [k % cells for k in range(2 * cells)]
    if [cell for cell, _ in sequence] != expected:
        raise CannotRun("the taps do not follow the cells clockwise: " +
                        ", ".join(f"xcell{cell} {port}" for cell, port in sequence))
    places = [found[key] for key in sequence]
    return loop, sequence, places


def pass_of(loop, places, s):
    """The run (from tap k) that holds loop position s, and the distance from its tap."""
    best = None
    for k, start in enumerate(places):
        distance = (s - start) % loop.length
        if best is None or distance < best[1]:
            best = (k, distance)
    return best


def place_structures(ring, loop):
    """Each structure's crossing as a loop position on both of its passes."""
    for structure in ring.structures:
        if structure.kind not in ("real", "dummy"):
            raise CannotRun("an undecided structure has no place")
        x, y = structure.crossing
        for name, piece in (("under", structure.piece), ("over", structure.over)):
            structure.passes[name] = loop.position(piece, x, y, loop.direction_at(piece, x, y))


def positions(report, ring, loop, places, design):
    """Places of the structures along the two runs of each segment.

    At a corner the run on the inner lane meets the crossing one pitch
    earlier than the run on the outer lane, and which run is inner there
    depends on the cross-overs before it, so the two places of a structure
    are compared as the nearer and the farther one.
    """
    table = {}
    under = [0] * len(places)
    for structure in ring.structures:
        under[pass_of(loop, places, structure.passes["under"])[0]] += 1
        runs = [pass_of(loop, places, s) for s in structure.passes.values()]
        segments = {k % SIDES for k, _ in runs}
        if len(segments) != 1 or runs[0][0] == runs[1][0]:
            raise CannotRun(f"the structure at {loop.place(*structure.crossing)} lies on runs "
                            f"from y{runs[0][0]} and y{runs[1][0]}")
        table.setdefault(segments.pop(), []).append(sorted(distance for _, distance in runs))

    report.row("positions", f"under-passes on runs y0..y{len(places) - 1}", " ".join(str(count) for count in under))

    wanted = design["structures"]
    for segment in range(SIDES):
        found = len(table.get(segment, []))
        if found != wanted:
            raise CannotRun(f"segment {segment} holds {found} structures, not {wanted}")
        table[segment].sort()

    worst = None
    for index in range(wanted):
        for order, name in enumerate(("nearer", "farther")):
            values = [table[segment][index][order] for segment in range(SIDES)]
            middle = sorted(values)[SIDES // 2 - 1: SIDES // 2 + 1]
            median = sum(middle) / len(middle)
            far = max(range(SIDES), key=lambda segment: abs(values[segment] - median))
            spread = max(values) - min(values)
            value = " ".join(f"{value:.3f}" for value in values) + f" um, spread {spread:.3f}"
            if spread >= 0.001:
                value += f", segment {far} farthest"
            report.row("positions", f"structure {index + 1}, {name} run", value,
                       f"spread <= {POSITION_TOLERANCE} um", "pass" if spread <= POSITION_TOLERANCE else "fail")
            if worst is None or spread > worst[0] + 1e-6:
                worst = (spread, index, name, far, values[far] - median)
    spread, index, name, far, deviation = worst
    report.row("positions", "largest spread",
               f"{spread:.3f} um, structure {index + 1} {name} run, segment {far} at {signed(deviation)} um from the median",
               f"<= {POSITION_TOLERANCE} um", "pass" if spread <= POSITION_TOLERANCE else "fail")


def landings(report, drawing, lanes, ring, cells, loop, sequence, places, tap_lanes, design, record):
    """Each stub's landing, from its TopVia1 back to its base port."""
    um = drawing.um
    count = 2 * SIDES
    offset = design["offset"]
    if offset >= SIDES:
        raise CannotRun(f"a landing offset of {offset} segments is past the ring's {SIDES} segments")
    metal5 = drawing.regions["Metal5"]
    found = {}
    strays = []
    for array in clusters(drawing.regions["TopVia1"] & lanes.band, drawing.units(CLUSTER_GAP)):
        x, y = centre(array)
        stub = metal5.interacting(array)
        where = f"({um(x):.3f}, {um(y):.3f})"
        if stub.count() != 1:
            strays.append(f"landing at {where} sits on {stub.count()} Metal5 shapes")
            continue
        ports = []
        for cell, entry in cells.cells.items():
            for port in ("base_a", "base_b"):
                px, py = entry[port]
                if not stub.interacting(box(px, py, 1)).is_empty():
                    ports.append((cell, port))
        if len(ports) != 1:
            strays.append(f"landing at {where} reaches {len(ports)} base ports on its Metal5")
            continue
        found.setdefault(ports[0], []).append((x, y))
    for text in strays:
        report.row("landings", "stray", text, "", "fail")

    worst = None
    for cell in range(SIDES):
        for port in ("base_a", "base_b"):
            name = f"xcell{cell} {port}"
            places_found = found.get((cell, port), [])
            if len(places_found) != 1:
                report.row("landings", name, f"{len(places_found)} landings", "one", "fail")
                continue
            x, y = places_found[0]
            collector = (cell, port[-1])
            own = sequence.index(collector)
            target = (own + SIDES - offset) % count
            target_cell, target_port = sequence[target]
            if target_cell != (cell - offset) % SIDES:
                raise CannotRun(f"tap y{target} is not on the upstream cell of xcell{cell}")
            target_lane = tap_lanes[sequence[target]]
            lane = lanes.nearest(x, y)
            sign = 1 if port == "base_a" else -1
            wanted = record["shift"] + sign * record["pitch"]
            target_text = f"y{target} {target_lane} {wanted:+.3f} +- {LANDING_TOLERANCE} um"
            piece = loop.piece_at(x, y)
            if piece is None:
                report.row("landings", name, f"{lane} lane at ({um(x):.3f}, {um(y):.3f}), off the conductor",
                           target_text, "fail")
                continue
            try:
                s = loop.position(piece, x, y, travel(side_of(x, y)))
            except CannotRun as error:
                report.row("landings", name, f"{lane} lane at ({um(x):.3f}, {um(y):.3f}): {error}", target_text, "fail")
                continue
            measured = wrapped(s - places[target], loop.length)
            deviation = measured - wanted
            problems = []
            if abs(deviation) > LANDING_TOLERANCE:
                problems.append(f"{signed(deviation)} um off")
            if lane != target_lane:
                problems.append(f"on the {lane} conductor")
            straight = lanes.strip(x, y, lane, lanes.width_units)
            if not (straight - piece.region).is_empty():
                problems.append("not on a straight lane")
            for structure in ring.structures:
                half = structure.piece.region.area() * drawing.dbu ** 2 / lanes.width / 2 + lanes.width
                for at in structure.passes.values():
                    if abs(wrapped(s - at, loop.length)) < half:
                        sx, sy = structure.crossing
                        problems.append(f"on the structure at ({um(sx):.2f}, {um(sy):.2f})")
            value = f"y{target} {lane} {measured:+.3f} um, deviation {signed(deviation)}"
            if problems:
                value += ": " + ", ".join(dict.fromkeys(problems))
            report.row("landings", name, value, target_text, "fail" if problems else "pass")
            if worst is None or abs(deviation) > abs(worst[1]) + 1e-6:
                worst = (name, deviation)
    if worst is not None:
        name, deviation = worst
        report.row("landings", "largest deviation", f"{signed(deviation)} um at {name}",
                   f"+- {LANDING_TOLERANCE} um", "pass" if abs(deviation) <= LANDING_TOLERANCE else "fail")


# ---------------------------------------------------------------- main

def main(arguments):
    if len(arguments) != 3:
        print("cannot run: usage: check_ring.py GDS DESIGN RING_RECORD")
        return 2
    try:
        report = check(*arguments)
    except CannotRun as error:
        print(f"cannot run: {error}")
        return 2
    return report.write()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
