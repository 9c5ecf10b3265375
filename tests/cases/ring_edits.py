# ------------------------------------------------------------------------
# ring_edits.py   edited copies of the core's GDS for the ring check
# ------------------------------------------------------------------------

import json
import math
import sys

import klayout.db as db

LAYERS = {
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
RING_LAYERS = ("TopMetal2", "TopMetal1", "TopVia2")
STACK_LAYERS = ("Metal5", "TopVia1", "TopMetal1", "TopVia2")

# side frame to the core's, a quarter turn clockwise per side
FRAMES = [db.Trans.R0, db.Trans.R270, db.Trans.R180, db.Trans.R90]

STACK_HALF = 1.5    # half size of the landing's via stack, with margin
STRUCTURE  = 50.0   # half length of the box that holds a straight structure
BRIDGE_GAP = 8.0    # inner conductor's edge to the moved stub's bridge


def side_of(x, y):
    if y >= abs(x):
        return 0
    if x >= abs(y):
        return 1
    if -y >= abs(x):
        return 2
    return 3


class Copy:
    """The flattened core with its drawing layers as regions in one side's frame."""

    def __init__(self, source, record):
        self.layout = db.Layout()
        self.layout.read(source)
        self.top = self.layout.cell("rtwo_core")
        self.top.flatten(True)
        with open(record) as handle:
            self.record = json.load(handle)
        self.half  = self.record["half_side_um"]
        self.pitch = self.record["pitch_um"]
        self.width = self.record["width_um"]

    def units(self, value):
        return int(round(value / self.layout.dbu))

    def box(self, left, bottom, right, top):
        return db.Region(db.Box(self.units(left), self.units(bottom), self.units(right), self.units(top)))

    def edit(self, side, names, change):
        """change(regions) -> regions, all in the frame of side."""
        into = FRAMES[side].inverted()
        regions, texts = {}, {}
        for name in names:
            shapes = self.top.shapes(self.layout.layer(*LAYERS[name]))
            texts[name] = [shape.text for shape in shapes.each(db.Shapes.STexts)]
            regions[name] = db.Region(shapes).transformed(into)
        regions = change(regions)
        for name in names:
            shapes = self.top.shapes(self.layout.layer(*LAYERS[name]))
            shapes.clear()
            shapes.insert(regions[name].transformed(FRAMES[side]))
            for text in texts[name]:
                shapes.insert(text)

    def write(self, target):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(target, options)

    # ---------------------------------------------------------------- edits

    def move_landing(self, cell, port, shift):
        """A stub's landing moved along its lane, the via stack and the stub's
        rise with it, joined to the stub by a bridge above the gain cell."""
        stub = next(s for s in self.record["stubs"] if s["instance"] == f"xcell{cell}" and s["port"] == port)
        x, y = stub["landing"]["x_um"], stub["landing"]["y_um"]
        side = side_of(x, y)
        local = FRAMES[side].inverted() * db.DPoint(x, y)
        along, level = local.x, local.y
        bridge = self.half - self.pitch / 2 - self.width / 2 - BRIDGE_GAP
        half = STACK_HALF
        stack = self.box(along - half, level - half, along + half, level + half)
        rise = self.box(along - half, bridge - 1.0, along + half, level + half)
        moved = self.units(shift)

        def change(regions):
            for name in STACK_LAYERS:
                region = regions[name]
                taken = region & (rise if name == "Metal5" else stack)
                regions[name] = (region - taken) + taken.moved(moved, 0)
            low, high = sorted((along, along + shift))
            regions["Metal5"] += self.box(low - 1.0, bridge - 1.0, high + 1.0, bridge + 1.0)
            return regions

        self.edit(side, STACK_LAYERS, change)

    def quarter(self):
        raw = self.record["segment_um"] / 4 - self.pitch * math.sqrt(2) / 2 + self.pitch / 2
        return round(raw / 0.005) * 0.005

    def structure_box(self, centre):
        reach = self.pitch / 2 + self.width
        return self.box(centre - STRUCTURE, self.half - reach, centre + STRUCTURE, self.half + reach)

    def move_structure(self, segment, position, shift):
        """A straight structure moved along its side, the lanes closed behind it."""
        side, centre = (segment, self.quarter()) if position == "quarter" else ((segment + 1) % 4, -self.quarter())
        inside = self.structure_box(centre)
        if shift >= 0:
            gap_low, gap_high = centre - STRUCTURE, centre - STRUCTURE + shift
        else:
            gap_low, gap_high = centre + STRUCTURE + shift, centre + STRUCTURE
        lanes = db.Region()
        for level in (self.half - self.pitch / 2, self.half + self.pitch / 2):
            lanes += self.box(gap_low, level - self.width / 2, gap_high, level + self.width / 2)

        def change(regions):
            for name in RING_LAYERS:
                region = regions[name]
                taken = region & inside
                regions[name] = (region - inside) + taken.moved(self.units(shift), 0)
            regions["TopMetal2"] += lanes
            return regions

        self.edit(side, RING_LAYERS, change)

    def bridge(self, segment):
        """TopMetal2 from lane to lane just before a segment's quarter structure."""
        at = self.quarter() - self.pitch / 2 - self.width * 1.5
        low, high = self.half - self.pitch / 2, self.half + self.pitch / 2

        def change(regions):
            regions["TopMetal2"] += self.box(at - 2.0, low, at + 2.0, high)
            return regions

        self.edit(segment, ("TopMetal2",), change)

    def copy_quarter(self, source, target):
        """The quarter structure of one segment drawn in place of another's."""
        inside = self.structure_box(self.quarter())
        taken = {}

        def read(regions):
            for name in RING_LAYERS:
                taken[name] = regions[name] & inside
            return regions

        def write(regions):
            for name in RING_LAYERS:
                regions[name] = (regions[name] - inside) + taken[name]
            return regions

        self.edit(source, RING_LAYERS, read)
        self.edit(target, RING_LAYERS, write)


# ---------------------------------------------------------------- main

def main(arguments):
    source, record, target = arguments[:3]
    copy = Copy(source, record)
    words = arguments[3:]
    while words:
        edit, words = words[0], words[1:]
        if edit == "landing":
            cell, port, shift = words[:3]
            copy.move_landing(int(cell), port, float(shift))
            words = words[3:]
        elif edit == "structure":
            segment, position, shift = words[:3]
            copy.move_structure(int(segment), position, float(shift))
            words = words[3:]
        elif edit == "bridge":
            copy.bridge(int(words[0]))
            words = words[1:]
        elif edit == "quarter":
            source_segment, target_segment = words[:2]
            copy.copy_quarter(int(source_segment), int(target_segment))
            words = words[2:]
        else:
            sys.exit(f"ring_edits.py: unknown edit {edit}")
    copy.write(target)


if __name__ == "__main__":
    main(sys.argv[1:])
