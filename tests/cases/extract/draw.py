# ------------------------------------------------------------------------
# draw.py         small rings, whole and cut, for the extraction tests
# ------------------------------------------------------------------------

import json
import sys

import klayout.db as db

LAYERS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "pSD":       (14, 0),
    "SalBlock":  (28, 0),
    "EXTBlock":  (111, 0),
    "PolyRes":   (128, 0),
    "MIM":       (36, 0),
    "Vmim":      (129, 0),
}
VIAS = {
    ("Metal1", "Metal2"):       ("Via1", (19, 0), 0.19),
    ("Metal2", "Metal3"):       ("Via2", (29, 0), 0.19),
    ("Metal3", "Metal4"):       ("Via3", (49, 0), 0.19),
    ("Metal4", "Metal5"):       ("Via4", (66, 0), 0.19),
    ("Metal5", "TopMetal1"):    ("TopVia1", (125, 0), 0.42),
    ("TopMetal1", "TopMetal2"): ("TopVia2", (133, 0), 0.9),
}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LABEL = 25
WIDTH = 10.0
GAP   = 2.0
PLANE = 20.0


# ---------------------------------------------------------------- loop

class Loop:
    """Rectangular centre line, s = 0 at the middle of the bottom side, counter-clockwise."""

    def __init__(self, length_x, length_y):
        half = length_x / 2
        self.corners = [(half, 0), (length_x, 0), (length_x, length_y), (0, length_y), (0, 0), (half, 0)]
        self.marks = [0.0]
        for (x0, y0), (x1, y1) in zip(self.corners, self.corners[1:]):
            self.marks.append(self.marks[-1] + abs(x1 - x0) + abs(y1 - y0))
        self.total = self.marks[-1]

    def point(self, s):
        s = s % self.total
        for i in range(len(self.corners) - 1):
            if s <= self.marks[i + 1]:
                (x0, y0), (x1, y1) = self.corners[i], self.corners[i + 1]
                part = (s - self.marks[i]) / (self.marks[i + 1] - self.marks[i])
                return (x0 + (x1 - x0) * part, y0 + (y1 - y0) * part)
        return self.corners[-1]

    def points(self, start, end):
        found = [self.point(start)]
        for turn in range(2):
            for mark, corner in zip(self.marks[1:-1], self.corners[1:-1]):
                shifted = mark + turn * self.total
                if start < shifted < end:
                    found.append(corner)
        found.append(self.point(end))
        return found


def polyline_points(polyline, start, end):
    """Points of an open polyline between two lengths along it."""
    found = []
    walked = 0.0
    for (x0, y0), (x1, y1) in zip(polyline, polyline[1:]):
        step = abs(x1 - x0) + abs(y1 - y0)

        def at(s):
            part = (s - walked) / step
            return (x0 + (x1 - x0) * part, y0 + (y1 - y0) * part)

        if not found and walked <= start <= walked + step:
            found.append(at(start))
        if found:
            if end <= walked + step:
                found.append(at(end))
                return found
            found.append((x1, y1))
        walked += step
    raise ValueError(f"lengths {start} to {end} run past the polyline")


def strip(points, width):
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, 0, 0)
    return db.Region(path.polygon().to_itype(0.001))


# ---------------------------------------------------------------- drawing

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def box(self, layer, left, bottom, right, top):
        number = VIAS[layer][1] if isinstance(layer, tuple) else LAYERS[layer]
        self.cell.shapes(self.layout.layer(*number)).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(db.DText(text, x, y))

    def stack(self, bottom, top, x, y, pad=3.0):
        """Square pads on every metal from bottom to top, one via between each pair."""
        levels = ORDER[ORDER.index(bottom):ORDER.index(top) + 1]
        for layer in levels:
            self.box(layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        for lower, upper in zip(levels, levels[1:]):
            size = VIAS[(lower, upper)][2]
            self.box((lower, upper), x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via_array(self, lower, upper, left, bottom, right, top):
        """As many vias as fit at twice their size in pitch; returns the count."""
        size = VIAS[(lower, upper)][2]
        pitch = 2 * size + 0.16
        columns = int((right - left - size) // pitch) + 1
        rows = int((top - bottom - size) // pitch) + 1
        x0 = (left + right - (columns - 1) * pitch - size) / 2
        y0 = (bottom + top - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box((lower, upper), x, y, x + size, y + size)
        return columns * rows

    def capacitor(self, x, y, side):
        """cap_cmim with its bottom plate's lower left corner at (x, y); returns the top plate box."""
        self.box("Metal5", x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)
        self.box("MIM", x, y, x + side, y + side)
        self.box("TopMetal1", x + 0.53, y + 0.53, x + side - 0.53, y + side - 0.53)
        pitch = 1.26
        count = int((side - 1.9) // pitch) + 1
        for i in range(count):
            for j in range(count):
                left, bottom = x + 0.95 + i * pitch, y + 0.95 + j * pitch
                self.box("Vmim", left, bottom, left + 0.42, bottom + 0.42)
        return (x + 0.53, y + 0.53, x + side - 0.53, y + side - 0.53)

    def resistor(self, x, y):
        """rppd of w 1 um and l 1.3 um, body from (x, y); returns the centres of its two Metal1 ends."""
        self.box("GatPoly", x, y - 0.43, x + 1.0, y + 1.73)
        self.box("PolyRes", x, y, x + 1.0, y + 1.3)
        self.box("SalBlock", x - 0.2, y, x + 1.2, y + 1.3)
        self.box("pSD", x - 0.18, y - 0.61, x + 1.18, y + 1.91)
        self.box("EXTBlock", x - 0.2, y - 0.61, x + 1.2, y + 1.91)
        for bottom in (y - 0.43, y + 1.43):
            self.box("Cont", x + 0.07, bottom + 0.07, x + 0.93, bottom + 0.23)
            self.box("Metal1", x + 0.02, bottom, x + 0.98, bottom + 0.3)
        return (x + 0.5, y - 0.28), (x + 0.5, y + 1.58)

    def write(self, path):
        self.layout.write(path)


# ---------------------------------------------------------------- cases

# Section bounds keep clear of the loop's corners, because a cut across a
# corner leaves the two pieces touching. A via piece gets its count when its
# array is drawn.
def ring_section(name, layer, start, end):
    return {"name": name, "layer": layer, "start_um": start, "end_um": end,
            "length_um": round(end - start, 6), "width_um": WIDTH}


def line_case():
    """TopMetal2 only, with a Metal5 plate under ring_s002."""
    loop = Loop(300.0, 80.0)
    bounds = [0, 40, 95, 140, 200, 300, 380, 470, 560, 640, loop.total]
    sections = [ring_section(f"ring_s{i:03d}", "TopMetal2", bounds[i], bounds[i + 1]) for i in range(len(bounds) - 1)]
    return {"cell": "line", "loop": loop, "sections": sections, "plate": (100.0, 135.0),
            "instances": [], "stubs": [], "terminals": [], "devices": []}


def underpass_case():
    """A TopMetal1 under-pass between two TopVia2 stacks on the bottom side."""
    loop = Loop(300.0, 80.0)
    sections = [
        ring_section("ring_s000", "TopMetal2", 0, 40),
        ring_section("ring_s001", "TopVia2", 40, 44.2),
        ring_section("ring_s002", "TopMetal1", 44.2, 65.2),
        ring_section("ring_s003", "TopVia2", 65.2, 69.4),
        ring_section("ring_s004", "TopMetal2", 69.4, 140),
        ring_section("ring_s005", "TopMetal2", 140, 300),
        ring_section("ring_s006", "TopMetal2", 300, 460),
        ring_section("ring_s007", "TopMetal2", 460, loop.total),
    ]
    return {"cell": "underpass", "loop": loop, "sections": sections, "plate": None,
            "instances": [], "stubs": [], "terminals": [], "devices": []}


def cell_case():
    """One cell's tap capacitor, two feeds and a base resistor whose stub lands on the top side."""
    loop = Loop(300.0, 120.0)
    bounds = [0, 20, 45, 90, 130, 220, 300, 360, 400, 480, 600, loop.total]
    sections = [ring_section(f"ring_s{i:03d}", "TopMetal2", bounds[i], bounds[i + 1]) for i in range(len(bounds) - 1)]

    # stub from the resistor's upper end straight up to the top conductor
    stub_x = 189.5
    stub_start = 40.0
    landing = loop.marks[2] + (300.0 - stub_x)
    stub = {
        "name": "stub_cell0_a", "instance": "xcell0", "port": "base_a",
        "landing": {"section": "ring_s007", "s_um": landing},
        "polyline": [(stub_x, stub_start), (stub_x, 120.0)],
        "sections": [
            {"name": "stub_cell0_a_s00", "layer": "Metal5", "start_um": 0.0, "end_um": 30.0, "length_um": 30.0, "width_um": 2.0},
            {"name": "stub_cell0_a_s01", "layer": "Metal5", "start_um": 30.0, "end_um": 80.0, "length_um": 50.0, "width_um": 2.0},
        ],
    }
    terminals = [
        {"instance": "xcell0", "port": "a", "node": "tap", "section": "ring_s001", "s_um": 30.0},
        {"instance": "xcell0", "port": "b", "node": "tap", "section": "ring_s006", "s_um": 305.0},
        {"instance": "xcell0", "port": "base_a", "node": "stub", "section": "stub_cell0_a_s00", "s_um": 0.0},
    ]
    devices = [
        {"kind": "capacitor", "x": 175.0, "y": 32.0, "tap_x": 180.0, "net": "xcell0_gate_a"},
        {"kind": "base", "x": 189.0, "y": 34.0, "net": "xcell0_pair_base_a"},
        {"kind": "feed", "x": 210.0, "y": 34.0},
        {"kind": "feed", "x": 225.0, "y": 34.0},
    ]
    return {"cell": "cell", "loop": loop, "sections": sections, "plate": None,
            "instances": ["xcell0"], "stubs": [stub], "terminals": terminals, "devices": devices}


# ---------------------------------------------------------------- one case

def draw(case, cut, folder):
    loop = case["loop"]
    name = case["cell"] + ("_sections" if cut else "")
    drawing = Drawing(name)
    half = GAP / 2 if cut else 0.0

    # ground plane under the conductor, labelled vss
    band = strip(loop.points(0, loop.total), WIDTH + 2 * PLANE)
    drawing.region("Metal1", band.merged())
    drawing.label("Metal1", "vss", *loop.point(loop.total / 2 + 3))

    # ring pieces
    for section in case["sections"]:
        start, end = section["start_um"] + half, section["end_um"] - half
        piece = strip(loop.points(start, end), WIDTH)
        layer = section["layer"]
        if layer in ("TopMetal2", "TopVia2"):
            drawing.region("TopMetal2", piece)
        if layer in ("TopMetal1", "TopVia2"):
            drawing.region("TopMetal1", piece)
        if layer == "TopVia2":
            (x0, y0), (x1, y1) = loop.point(section["start_um"] + 1.0), loop.point(section["end_um"] - 1.0)
            section["vias"] = drawing.via_array("TopMetal1", "TopMetal2", min(x0, x1), -WIDTH / 2 + 1,
                                                max(x0, x1), WIDTH / 2 - 1)
        if cut:
            text_layer = "TopMetal1" if layer == "TopMetal1" else "TopMetal2"
            drawing.label(text_layer, section["name"], *loop.point((section["start_um"] + section["end_um"]) / 2))
    if not cut:
        drawing.label("TopMetal2", "ring", *loop.point(case["sections"][0]["end_um"] / 2))

    # plate on its own net under one section
    if case["plate"]:
        start, end = case["plate"]
        (x0, _), (x1, _) = loop.point(start), loop.point(end)
        drawing.box("Metal5", x0, -WIDTH / 2, x1, WIDTH / 2)
        drawing.label("Metal5", "plate", (x0 + x1) / 2, 0)

    # stubs, cut short of the landing in the sectioned variant
    for stub in case["stubs"]:
        polyline = stub["polyline"]
        last = stub["sections"][-1]["end_um"]
        for section in stub["sections"]:
            start, end = section["start_um"], section["end_um"]
            if cut and start > 0:
                start += half
            if cut:
                # the last piece stops a whole gap short of the landing stack's 2 um pad
                end -= half if end < last else GAP + 1.0
            drawing.region("Metal5", strip(polyline_points(polyline, start, end), section["width_um"]))
            if cut:
                middle = (section["start_um"] + section["end_um"]) / 2
                drawing.label("Metal5", section["name"], *polyline_points(polyline, middle, middle)[0])
        x, y = polyline[-1]
        drawing.stack("Metal5", "TopMetal1", x, y, pad=2.0 if cut else 3.0)
        drawing.via_array("TopMetal1", "TopMetal2", x - 1.5, y - 1.5, x + 1.5, y + 1.5)

    # devices of the cell, with their inner nets labelled in the whole layout only
    for device in case["devices"]:
        x, y = device["x"], device["y"]
        if device["kind"] == "capacitor":
            drawing.capacitor(x, y, 10.0)
            tap = device["tap_x"]
            drawing.box("TopMetal1", tap - 3, -3.5, tap + 3, y + 1)
            drawing.via_array("TopMetal1", "TopMetal2", tap - 3, -3.5, tap + 3, 3.5)
            if not cut:
                drawing.label("Metal5", device["net"], x + 5, y + 5)
        elif device["kind"] == "base":
            lower, upper = drawing.resistor(x, y)
            drawing.box("Metal1", lower[0] - 0.48, lower[1] - 3, lower[0] + 0.48, lower[1] + 0.15)
            if not cut:
                drawing.label("Metal1", device["net"], lower[0], lower[1] - 2)
            drawing.box("Metal1", upper[0] - 0.48, upper[1] - 0.15, upper[0] + 0.48, 40.0)
            drawing.stack("Metal1", "Metal5", upper[0], 40.0, pad=2.0)
        else:
            lower, upper = drawing.resistor(x, y)
            drawing.box("Metal1", lower[0] - 0.48, 29.0, lower[0] + 0.48, lower[1] + 0.15)
            drawing.stack("Metal1", "TopMetal2", lower[0], 29.0)
            drawing.box("TopMetal2", lower[0] - 1.5, 0, lower[0] + 1.5, 29.0)
            drawing.box("Metal1", upper[0] - 0.48, upper[1] - 0.15, upper[0] + 0.48, 40.0)

    # vcc bar across the feeds' upper ends
    if any(device["kind"] == "feed" for device in case["devices"]):
        drawing.box("Metal1", 205.0, 39.0, 235.0, 41.0)
        drawing.label("Metal1", "vcc", 230.0, 40.0)

    drawing.write(f"{folder}/{name}.gds")


def ring_json(case, folder):
    stubs = [{key: value for key, value in stub.items() if key != "polyline"} for stub in case["stubs"]]
    lines = ["{",
             f' "generator": "written by tests/cases/extract/draw.py; rebuild it, do not edit",',
             f' "cell": "{case["cell"]}", "net": "ring",',
             f' "instances": {json.dumps(case["instances"])},',
             ' "sections": [']
    lines.append(",\n".join("  " + json.dumps(section) for section in case["sections"]))
    lines.append(" ],")
    lines.append(' "stubs": [')
    lines.append(",\n".join("  " + json.dumps(stub) for stub in stubs))
    lines.append(" ],")
    lines.append(' "terminals": [')
    lines.append(",\n".join("  " + json.dumps(terminal) for terminal in case["terminals"]))
    lines.append(" ]")
    lines.append("}")
    with open(f"{folder}/{case['cell']}.ring.json", "w") as handle:
        handle.write("\n".join(line for line in lines if line) + "\n")


def main():
    if len(sys.argv) != 2:
        sys.stderr.write("usage: draw.py FOLDER\n")
        raise SystemExit(2)
    folder = sys.argv[1]
    for case in (line_case(), underpass_case(), cell_case()):
        draw(case, False, folder)
        draw(case, True, folder)
        ring_json(case, folder)


main()
