# ------------------------------------------------------------------------
# rtwo_cell.py    gain cell layout from the design point
# ------------------------------------------------------------------------

import os
import sys

import pya

# Put this folder on the path for drawing.py, since klayout -r does not, and
# write no __pycache__ into the source tree.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True

from drawing import Canvas, DesignError, boxes, device, devices, fail, key, microns, read_design, snap  # noqa: E402

# ---------------------------------------------------------------- plan (um)

AXIS_GAP    = 0.6    # pair outline to the axis
UNIT_GAP    = 0.6    # between the outlines of a pair's two unit transistors
TAP_GAP     = 2.0    # outer pair outline to the follower's, a tie between
NPN_GAP     = 0.6    # follower outline to the feed's
MOS_GAP     = 1.5    # between transistor actives
MOS_Y       = 4.0    # bottom of the transistor row
BUS_TOP     = 3.8    # top of the vss bus
STRAP       = 0.44   # gate poly strap
BUS_GAP     = 0.8    # gate straps to the supply buses
CLEAR       = 0.6    # via pads to the supply buses
BASE_RISE   = 1.36   # vcc bus to the pair's base strip
RAIL_GAP    = 0.5    # device metal to the rails
GATE_GAP    = 0.9    # varactor active to its gate via
BIAS_GAP    = 1.3    # gate via to the bias resistor
BIAS_Y      = 0.9    # transistor row to the bias resistor
VREF_Y      = 0.5    # bottom of the vref bus
CAP_GAP     = 1.5    # MIM edge to the axis
RAIL        = 1.5    # a and b rails
VCC         = 3.0    # vcc bus
VCCBUF      = 2.0    # vccbuf bus
DROP        = 3.0    # emitter drop to the tail
WIRE        = 1.0    # other wires
TIE         = 1.0    # substrate tie columns
LANDING     = 10.0   # ring landing on TopMetal2
LANDING_GAP = 5.0    # between the a and b landings
PIN         = 0.6    # pin square under each label
STACK       = 0.31   # half height of a 2 x 2 via_stack
VSS_STEP    = 2.0    # vss bus via pitch
CONT        = 0.16
CONT_STEP   = 0.36
CONT_INSET  = 0.15   # strap poly beyond its contacts
VIA_INSET   = 0.4    # drain via columns to the active ends
VIA_PITCH   = 0.41
VIA_SPACE   = 0.22
TV2         = 0.9
TV2_PITCH   = 2.0
RES_GAP     = 0.6    # resistor outline to its neighbours
BAND_RISE   = 2.6    # rail centre to the follower MIMs (drop TopMetal1 to plate, TM1.b)
BAND_GAP    = 1.2    # between the two follower MIMs
LANDING_IN  = 0.5    # tap MIM edge inside the landing
TM1_SPACE   = 1.64   # TM1.b
M5_SPACE    = 0.3    # Mn.e with margin
M5_ENCLOSE  = 0.6    # MIM.c
SPINE       = 1.0    # vss riser on Metal5 at the axis
SPINE_Y     = 3.0    # vss riser foot on the vss bus
DROP_IN     = 2.0    # drop centre inside the landing's outer edge
STUB        = 2.0    # base stub on Metal5

# access columns to the lower edge, distance from the axis
ACCESS_VBIAS    = 4.0    # Metal4, from the tail's gate strap
ACCESS_VCCBUF   = 12.0   # Metal4, up to Metal3 under the vccbuf bus
ACCESS_DROP     = 0.75   # vccbuf via below the vcc bus
ACCESS_VTUNE    = 22.5   # Metal4, up to the vtune bus
ACCESS_VCC      = 26.0   # Metal5, up to the vcc bus
ACCESS_VREF     = 31.0   # Metal3, down from the vref bus
ACCESS_OUTPUT_Y = 12.3   # follower output via, between the vtune and vccbuf buses
COLUMN_GAP      = 1.5    # base stub to the access columns beside it

SIDE_DEVICES = {
    "pair":           ("npn13G2",      ["Nx"],           ["{x}", "*pair_base_{x}", "*emitter", "vss"]),
    "pair_outer":     ("npn13G2",      ["Nx"],           ["{x}", "*pair_base_{x}", "*emitter", "vss"]),
    "base_resistor":  ("rppd",         ["w", "l", "b"],  ["base_{x}", "*pair_base_{x}", "vss"]),
    "feed":           ("rppd",         ["w", "l", "b"],  ["vcc", "{x}", "vss"]),
    "coupling":       ("cap_cmim",     ["w", "l"],       ["{x}", "*gate_{x}"]),
    "varactor":       ("sg13_lv_nmos", ["w", "l", "ng"], ["vtune", "*gate_{x}", "vtune", "vss"]),
    "bias":           ("rppd",         ["w", "l", "b"],  ["vref", "*gate_{x}", "vss"]),
    "tap_coupling":   ("cap_cmim",     ["w", "l"],       ["{x}", "*follower_base_{x}"]),
    "tap_shunt":      ("cap_cmim",     ["w", "l"],       ["vss", "*follower_base_{x}"]),
    "follower_bias":  ("rppd",         ["w", "l", "b"],  ["vccbuf", "*follower_base_{x}", "vss"]),
    "follower":       ("npn13G2",      ["Nx"],           ["vccbuf", "*follower_base_{x}", "y{x}", "vss"]),
    "sink":           ("sg13_lv_nmos", ["w", "l", "ng"], ["y{x}", "*sink_gate_{x}", "vss", "vss"]),
    "sink_reference": ("sg13_lv_nmos", ["w", "l", "ng"], ["*sink_gate_{x}", "*sink_gate_{x}", "vss", "vss"]),
    "sink_feed":      ("rppd",         ["w", "l", "b"],  ["vccbuf", "*sink_gate_{x}", "vss"]),
}
TAIL  = ("sg13_lv_nmos", ["w", "l", "ng"], ["*emitter", "vbias", "vss", "vss"])
PORTS = ["a", "b", "base_a", "base_b", "vcc", "vccbuf", "vss", "vtune", "vbias", "vref", "ya", "yb"]


# ---------------------------------------------------------------- design point

def sizes(design, path):
    """{role: params} of the a side, with the b side equal to it, and the tail's."""
    found, chosen, inner = devices(design, path), {}, {}
    for role, (model, params, nodes) in SIDE_DEVICES.items():
        for x in "ab":
            name = f"{role}_{x}"
            values = device(found, name, model, params, path)
            wired(found[name], [node.format(x=x) for node in nodes], inner, path)
            if x == "b" and values != chosen[role]:
                raise DesignError(f"{path}: {role}_a and {role}_b differ, but the halves are drawn as mirror images")
            chosen[role] = values
    model, params, nodes = TAIL
    chosen["tail"] = device(found, "tail", model, params, path)
    wired(found["tail"], nodes, inner, path)
    if extra := sorted(set(found) - {f"{role}_{x}" for role in SIDE_DEVICES for x in "ab"} - {"tail"}):
        raise DesignError(f"{path}: this layout draws no {', '.join(extra)}")
    return chosen


def wired(entry, nodes, inner, path):
    """Check a device's nodes; a node marked * is an inner net, named alike wherever it recurs."""
    given = entry["nodes"]
    expected = [inner.setdefault(node, given[n]) if node.startswith("*") and n < len(given) else node
                for n, node in enumerate(nodes)]
    if given != expected:
        raise DesignError(f"{path}: device {entry['name']} has nodes {' '.join(map(str, given))}; "
                          f"this layout wires {' '.join(node.lstrip('*') for node in nodes)}")


def pcell(canvas, role, params):
    if role in ("pair", "pair_outer", "follower"):
        return canvas.pcell("npn13G2", {"Nx": int(params["Nx"])})
    if role in ("feed", "base_resistor", "bias", "follower_bias", "sink_feed"):
        return canvas.pcell("rppd", {"w": microns(params["w"]), "l": microns(params["l"]), "b": int(params["b"])})
    if role in ("coupling", "tap_coupling", "tap_shunt"):
        return canvas.pcell("cmim", {"w": microns(params["w"]), "l": microns(params["l"])})
    return canvas.pcell("nmos", {"w": microns(params["w"]), "l": microns(params["l"]), "ng": int(params["ng"])})


def moved(found, x, y, mirror=False):
    return pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, x, y) * found


def stripes_of(cell):
    return [found for found in boxes(cell, "Metal1") if found.height() > found.width()]


def ends_of(cell):
    return sorted(boxes(cell, "Metal1"), key=lambda found: found.bottom)


# ---------------------------------------------------------------- nmos

def transistor(canvas, cell, x, y, drains, sources):
    """An nmos with its active's lower left at (x, y) and its gates strapped above.

    Drain stripes get Via1 columns under one Metal2 plate; source stripes run
    down on Metal1 to the vss bus.
    """
    active  = boxes(cell, "Activ")[0]
    stripes = stripes_of(cell)
    fingers = boxes(cell, "GatPoly")
    dx, dy  = x - active.left, y - active.bottom
    canvas.place(cell, dx, dy)
    active = active.moved(dx, dy)

    left     = fingers[0].left + dx
    right    = max(fingers[-1].right + dx, left + 2 * CONT_INSET + CONT)
    poly_top = fingers[0].top + dy
    middle   = poly_top + STRAP / 2
    canvas.box("GatPoly", left, poly_top, right, poly_top + STRAP)
    count = int((right - left - 2 * CONT_INSET - CONT) / CONT_STEP) + 1
    for n in range(count):
        spot = left + CONT_INSET + CONT / 2 + n * CONT_STEP
        canvas.box("Cont", spot - CONT / 2, middle - CONT / 2, spot + CONT / 2, middle + CONT / 2)
    strap = pya.DBox(left, poly_top + 0.02, right, poly_top + STRAP - 0.02)
    canvas.box("Metal1", strap.left, strap.bottom, strap.right, strap.top)

    rows = max(1, int((active.height() - 2 * VIA_INSET + VIA_SPACE) / VIA_PITCH))
    plate = pya.DBox()
    for index in drains:
        plate += canvas.stack("Metal1", "Metal2", stripes[index].center().x + dx, active.center().y, 1, rows)
    plate = pya.DBox(active.left, plate.bottom, active.right, plate.top)
    canvas.box("Metal2", plate.left, plate.bottom, plate.right, plate.top)
    for index in sources:
        stripe = stripes[index].moved(dx, dy)
        canvas.box("Metal1", stripe.left, BUS_TOP - 0.1, stripe.right, active.bottom + 0.1)
    return {"active": active, "strap": strap, "plate": plate}


def odd(count):
    return range(1, count, 2)


def even(count):
    return range(0, count, 2)


def tie(canvas, x, bottom, top):
    """A ptap1 column centred on x between bottom and top; returns its Metal1."""
    length = int((top - bottom) / 0.01) * 0.01
    cell = canvas.pcell("ptap1", {"w": microns(TIE * 1e-6), "l": microns(length * 1e-6)})
    active = boxes(cell, "Activ")[0]
    dx, dy = x - active.center().x, bottom - active.bottom
    canvas.place(cell, dx, dy)
    return boxes(cell, "Metal1")[0].moved(dx, dy)


# ---------------------------------------------------------------- npn13G2

def strips_of(cell):
    """An npn13G2's base and collector strips on Metal1."""
    strips = sorted((found for found in boxes(cell, "Metal1") if found.width() > 2 * found.height()),
                    key=lambda found: found.bottom)
    return strips[0], strips[-1]


def bipolar(canvas, cell, x, y, mirror=False):
    """An npn13G2 at (x, y): its collector, base and emitter metal and its outline."""
    base, collector = strips_of(cell)
    canvas.place(cell, x, y, mirror)
    return {"c": moved(collector, x, y, mirror), "b": moved(base, x, y, mirror),
            "e": moved(boxes(cell, "Metal2")[0], x, y, mirror), "outline": moved(cell.dbbox(), x, y, mirror)}


# ---------------------------------------------------------------- layout

def build(design_path):
    design = read_design(design_path)
    name   = key(design, "cell", design_path, str)
    ports  = key(design, "ports", design_path, list)
    if sorted(map(str, ports)) != sorted(PORTS):
        raise DesignError(f"{design_path}: the ports are {' '.join(map(str, ports))}; this layout has {' '.join(PORTS)}")
    chosen = sizes(design, design_path)

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top   = Canvas(layout, layout.create_cell(name))
    side  = Canvas(layout, layout.create_cell(f"{name}_side"))
    cells = {role: pcell(side, role, params) for role, params in chosen.items()}

    # -------------------------------------------------------- placement
    pair_cell, outer_cell = cells["pair"], cells["pair_outer"]
    follower_cell, feed_cell = cells["follower"], cells["feed"]
    tail_cell, sink_cell, varactor_cell = cells["tail"], cells["sink"], cells["varactor"]
    reference_cell, sink_feed_cell, follower_bias_cell = cells["sink_reference"], cells["sink_feed"], cells["follower_bias"]
    base_cell       = cells["base_resistor"]
    tail_width      = boxes(tail_cell, "Activ")[0].width()
    sink_width      = boxes(sink_cell, "Activ")[0].width()
    varactor_width  = boxes(varactor_cell, "Activ")[0].width()
    reference_width = boxes(reference_cell, "Activ")[0].width()
    tail_left = -tail_width / 2 + tail_cell.dbbox().left - boxes(tail_cell, "Activ")[0].left
    pair_x    = -AXIS_GAP - pair_cell.dbbox().right
    outer_x   = pair_x + pair_cell.dbbox().left - UNIT_GAP - outer_cell.dbbox().right
    tie_x     = min(outer_x + outer_cell.dbbox().left - TAP_GAP / 2,
                    tail_left - 2 * RES_GAP - base_cell.dbbox().width() - TIE / 2)
    # the base resistor beside the tail, so that its stub runs down between
    # the vbias and vccbuf access columns
    base_x    = snap(tail_left - RES_GAP - base_cell.dbbox().right)
    base_port = base_x + base_cell.dbbox().center().x
    if base_port - STUB / 2 < -ACCESS_VCCBUF + COLUMN_GAP or base_port + STUB / 2 > -ACCESS_VBIAS - COLUMN_GAP:
        raise DesignError(f"{design_path}: the base stub would meet the vbias or the vccbuf access column")

    # npn row: tie, follower bias resistor, follower; transistor row: base
    # resistor, tie, sink feed resistor, sink reference, sink under the follower
    follower_bias_x = tie_x - TAP_GAP / 2 - follower_bias_cell.dbbox().right
    sink_feed_x     = tie_x - TIE / 2 - RES_GAP - sink_feed_cell.dbbox().right
    reference_limit = sink_feed_x + sink_feed_cell.dbbox().left - RES_GAP
    follower_offset = boxes(follower_cell, "Metal2")[0].center().x
    follower_centre = min(follower_bias_x + follower_bias_cell.dbbox().left - NPN_GAP - follower_cell.dbbox().right + follower_offset,
                          reference_limit - reference_width - MOS_GAP - sink_width / 2)
    follower_x     = follower_centre - follower_offset
    feed_x         = follower_x + follower_cell.dbbox().left - NPN_GAP - feed_cell.dbbox().right
    sink_left      = follower_centre - sink_width / 2
    reference_left = sink_left + sink_width + MOS_GAP
    varactor_left  = sink_left - MOS_GAP - varactor_width

    # -------------------------------------------------------- transistor row
    tail_stripes = len(stripes_of(tail_cell))
    sink_stripes = len(stripes_of(sink_cell))
    reference_stripes = len(stripes_of(reference_cell))
    tail      = transistor(top, tail_cell, -tail_width / 2, MOS_Y, odd(tail_stripes), even(tail_stripes))
    sink      = transistor(side, sink_cell, sink_left, MOS_Y, odd(sink_stripes), even(sink_stripes))
    reference = transistor(side, reference_cell, reference_left, MOS_Y, odd(reference_stripes), even(reference_stripes))
    varactor  = transistor(side, varactor_cell, varactor_left, MOS_Y, range(len(stripes_of(varactor_cell))), [])
    row_top   = max(found["strap"].top for found in (tail, sink, reference, varactor))

    # -------------------------------------------------------- sink gate
    # Sink strap to the reference strap, and the reference's drain to its gate
    sink_strap, reference_strap = sink["strap"], reference["strap"]
    gate_pad = side.stack("Metal1", "Metal2", reference["active"].center().x, reference_strap.center().y, 1, 1)
    side.box("Metal1", sink_strap.right - 0.1, sink_strap.bottom, max(reference_strap.right, gate_pad.right), sink_strap.top)
    side.box("Metal2", gate_pad.left, reference["plate"].top - 0.1, gate_pad.right, gate_pad.top)

    # -------------------------------------------------------- npn row
    bus_bottom = row_top + BUS_GAP
    bus_top    = bus_bottom + VCC
    vccbuf_y   = bus_bottom + VCCBUF / 2
    npn_y    = bus_top + BASE_RISE - strips_of(pair_cell)[0].bottom
    pair     = bipolar(side, pair_cell, pair_x, npn_y)
    outer    = bipolar(side, outer_cell, outer_x, npn_y)
    follower = bipolar(side, follower_cell, follower_x, npn_y, mirror=True)
    feed_y   = max(npn_y - boxes(feed_cell, "PolyRes")[0].center().y, bus_bottom - ends_of(feed_cell)[0].bottom)
    side.place(feed_cell, feed_x, feed_y)
    feed_ends   = [found.moved(feed_x, feed_y) for found in ends_of(feed_cell)]
    feed_centre = feed_ends[0].center().x
    pair_centre = pair["e"].center().x
    outer_centre = outer["e"].center().x

    # -------------------------------------------------------- pair units
    # The outer unit's base strip and emitter join the inner unit's
    for layer, near, far in (("Metal1", pair["b"], outer["b"]), ("Metal2", pair["e"], outer["e"])):
        side.box(layer, far.right - 0.1, max(near.bottom, far.bottom), near.left + 0.1, min(near.top, far.top))

    # -------------------------------------------------------- sink feed resistor
    # Upper end on the vccbuf bus, lower end across to the reference's drain
    sink_feed_y = vccbuf_y - ends_of(sink_feed_cell)[1].center().y
    side.place(sink_feed_cell, sink_feed_x, sink_feed_y)
    sink_feed_ends   = [found.moved(sink_feed_x, sink_feed_y) for found in ends_of(sink_feed_cell)]
    sink_feed_centre = sink_feed_ends[0].center().x
    upper = side.stack("Metal1", "Metal3", sink_feed_centre, vccbuf_y)
    side.box("Metal1", upper.left, sink_feed_ends[1].bottom, upper.right, upper.top)
    lower = side.stack("Metal1", "Metal2", sink_feed_centre, sink_feed_ends[0].center().y)
    side.box("Metal1", lower.left, lower.bottom, lower.right, sink_feed_ends[0].top)
    side.box("Metal2", reference["plate"].right - 0.1, lower.bottom, lower.right, lower.top)

    # -------------------------------------------------------- follower bias resistor
    # Beside the follower, from its collector strip to its base strip
    base_strip, collector_strip = follower["b"], follower["c"]
    follower_bias_ends = ends_of(follower_bias_cell)
    middle = (base_strip.center().y + collector_strip.center().y) / 2
    follower_bias_y = middle - (follower_bias_ends[0].center().y + follower_bias_ends[1].center().y) / 2
    side.place(follower_bias_cell, follower_bias_x, follower_bias_y)
    follower_bias_ends   = [found.moved(follower_bias_x, follower_bias_y) for found in follower_bias_ends]
    follower_bias_centre = follower_bias_ends[0].center().x
    for strip, end in ((collector_strip, follower_bias_ends[0]), (base_strip, follower_bias_ends[1])):
        side.box("Metal1", strip.right - 0.1, strip.bottom, end.right, strip.top)
        side.box("Metal1", end.left, min(strip.bottom, end.bottom), end.right, max(strip.top, end.top))

    # -------------------------------------------------------- substrate ties
    low_top = min(tail["active"].top, sink["active"].top) - 0.5
    low     = tie(side, tie_x, MOS_Y + 0.5, low_top)
    high    = tie(side, tie_x, outer["outline"].bottom + 0.3, outer["c"].top)
    side.box("Metal1", low.left, BUS_TOP - 0.1, low.right, low.bottom + 0.1)
    bottom = side.stack("Metal1", "Metal2", tie_x, low.top - 0.4)
    upper  = side.stack("Metal1", "Metal2", tie_x, high.bottom + 0.4)
    side.box("Metal2", tie_x - WIRE / 2, bottom.bottom, tie_x + WIRE / 2, upper.top)

    # -------------------------------------------------------- rail
    rail_bottom = max(pair["c"].top, outer["c"].top, base_strip.top, feed_ends[1].top, follower_bias_ends[1].top) + RAIL_GAP
    rail_y      = rail_bottom + RAIL / 2
    side.box("Metal2", feed_centre - 0.8, rail_bottom, pair_centre + 0.8, rail_bottom + RAIL)
    for x, found, columns in ((pair_centre, pair["c"], 4), (outer_centre, outer["c"], 4), (feed_centre, feed_ends[1], 4)):
        pad = side.stack("Metal1", "Metal2", x, rail_y, columns, 2)
        side.box("Metal1", pad.left, found.top - 0.1, pad.right, pad.top)

    # -------------------------------------------------------- follower MIMs
    # The tap MIM sits under the landing, its bottom plate shared with the
    # shunt MIM beside it on the axis side; the shunt's top plate is vss.
    cap_cell  = cells["coupling"]
    cap_x     = -CAP_GAP - boxes(cap_cell, "MIM")[0].right
    right     = min(cap_x + boxes(cap_cell, "MIM")[0].center().x + LANDING / 2, -LANDING_GAP / 2)
    tap_cell, shunt_cell = cells["tap_coupling"], cells["tap_shunt"]
    tap_mim, shunt_mim   = boxes(tap_cell, "MIM")[0], boxes(shunt_cell, "MIM")[0]
    band_y  = rail_y + BAND_RISE
    tap_x   = snap(right - LANDING_IN - tap_mim.right)
    tap_plate   = boxes(tap_cell, "TopMetal1")[0].moved(tap_x, band_y - tap_mim.bottom)
    shunt_plate = boxes(shunt_cell, "TopMetal1")[0]
    shunt_x = snap(max(tap_x + tap_mim.right + BAND_GAP - shunt_mim.left,
                       tap_plate.right + TM1_SPACE - shunt_plate.left))
    shunt_plate = shunt_plate.moved(shunt_x, band_y - shunt_mim.bottom)
    side.place(tap_cell, tap_x, band_y - tap_mim.bottom)
    side.place(shunt_cell, shunt_x, band_y - shunt_mim.bottom)
    plates = [found.moved(tap_x, band_y - tap_mim.bottom) for found in boxes(tap_cell, "Metal5")] + \
             [found.moved(shunt_x, band_y - shunt_mim.bottom) for found in boxes(shunt_cell, "Metal5")]
    band_m5  = pya.DBox()
    for found in plates:
        band_m5 += found
    if band_m5.right > -SPINE / 2 - M5_SPACE or shunt_plate.left < right:
        raise DesignError(f"{design_path}: tap_shunt does not fit between the landing and the vss riser at the axis")
    band_tm1 = max(tap_plate.top, shunt_plate.top)

    # follower base: up from the bias resistor's upper end to the shared
    # plate, whose Metal5 strip runs over to the riser
    riser = side.stack("Metal1", "Metal5", follower_bias_centre, band_m5.bottom + STACK)
    side.box("Metal1", riser.left, follower_bias_ends[1].bottom, riser.right, riser.top)
    side.box("Metal5", min(band_m5.left, riser.left), band_m5.bottom, band_m5.right, band_m5.bottom + M5_ENCLOSE)

    # vss to the shunt's top plate: a strap on TopMetal1 to the axis
    side.box("TopMetal1", shunt_plate.left, shunt_plate.bottom, 0.0, shunt_plate.top)

    # -------------------------------------------------------- coupling cap and ring landing
    # The big MIM clears the band on TopMetal1 (TM1.b) and Metal5 (Mn.e)
    big_mim   = boxes(cap_cell, "MIM")[0]
    big_plate = boxes(cap_cell, "TopMetal1")[0]
    mim_bottom = max(band_tm1 + TM1_SPACE + (big_plate.bottom - big_mim.bottom),
                     band_m5.top + M5_SPACE + M5_ENCLOSE)
    cap_y = mim_bottom - big_mim.bottom
    side.place(cap_cell, cap_x, cap_y)
    top_plate    = big_plate.moved(cap_x, cap_y)
    bottom_plate = boxes(cap_cell, "Metal5")[0].moved(cap_x, cap_y)
    drop    = side.stack("Metal2", "TopMetal2", right - LANDING + DROP_IN, rail_y)
    landing = pya.DBox(min(right - LANDING, drop.left), drop.bottom, max(right, drop.right), top_plate.top - 0.5)
    side.box("TopMetal2", landing.left, landing.bottom, landing.right, landing.top)
    for plate in (top_plate, tap_plate):
        vias = (plate & landing).enlarged(-0.5, -0.5)
        if vias.empty() or min(vias.width(), vias.height()) < TV2:
            raise DesignError(f"{design_path}: a MIM under the landing is too small to hold a TopVia2")
        columns = int((vias.width() - TV2) / TV2_PITCH) + 1
        rows    = int((vias.height() - TV2) / TV2_PITCH) + 1
        first_x = snap(vias.center().x - (columns - 1) * TV2_PITCH / 2)
        first_y = snap(vias.center().y - (rows - 1) * TV2_PITCH / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = first_x + column * TV2_PITCH, first_y + row * TV2_PITCH
                side.box("TopVia2", x - TV2 / 2, y - TV2 / 2, x + TV2 / 2, y + TV2 / 2)

    # -------------------------------------------------------- varactor gate and bias resistor
    gate_x = varactor["active"].left - GATE_GAP
    gate_y = varactor["strap"].center().y
    side.stack("Metal1", "Metal5", gate_x, gate_y)
    side.box("Metal1", gate_x, varactor["strap"].bottom, varactor["strap"].left + 0.1, varactor["strap"].top)
    bias_cell = cells["bias"]
    bias_body = boxes(bias_cell, "PolyRes")[0]
    bias_x    = min(gate_x - BIAS_GAP - bias_body.center().x,
                    feed_x + feed_cell.dbbox().left - NPN_GAP - bias_cell.dbbox().right)
    bias_y    = MOS_Y + BIAS_Y - bias_body.bottom
    side.place(bias_cell, bias_x, bias_y)
    bias_ends   = [found.moved(bias_x, bias_y) for found in ends_of(bias_cell)]
    bias_centre = bias_ends[0].center().x
    upper = side.stack("Metal1", "Metal5", bias_centre, bias_ends[1].center().y)
    side.box("Metal5", upper.left, upper.bottom, gate_x, upper.top)
    column_bottom = min(gate_y, upper.center().y) - STACK
    column_top    = max(bottom_plate.bottom + WIRE, upper.top)
    side.box("Metal5", gate_x - WIRE / 2, column_bottom, gate_x + WIRE / 2, column_top)
    side.box("Metal5", gate_x - WIRE / 2, bottom_plate.bottom, bottom_plate.left + WIRE, column_top)

    # -------------------------------------------------------- vref
    lower = side.stack("Metal1", "Metal3", bias_centre, bias_ends[0].center().y)
    side.box("Metal3", lower.left, VREF_Y, lower.right, lower.top)
    side.box("Metal3", lower.left, VREF_Y, 0.0, VREF_Y + WIRE)

    # -------------------------------------------------------- vtune
    vtune_y = varactor["active"].center().y
    side.stack("Metal2", "Metal3", varactor["active"].center().x, vtune_y)
    side.box("Metal3", varactor["active"].center().x, vtune_y - WIRE / 2, 0.0, vtune_y + WIRE / 2)

    # -------------------------------------------------------- follower and sink
    side.box("Metal2", follower_centre - WIRE / 2, sink["plate"].top - 0.5, follower_centre + WIRE / 2, follower["e"].top)
    pad = side.stack("Metal1", "Metal3", collector_strip.left - 0.5, vccbuf_y)
    side.box("Metal1", pad.left, pad.bottom, collector_strip.left + 0.2, collector_strip.top)
    side.box("Metal3", pad.left, bus_bottom, 0.0, bus_bottom + VCCBUF)

    # -------------------------------------------------------- vcc
    vcc_y = bus_bottom + VCC / 2
    pad = side.stack("Metal1", "Metal4", feed_centre, vcc_y, 4, 2)
    side.box("Metal1", pad.left, pad.bottom, pad.right, feed_ends[0].bottom + 0.1)
    side.box("Metal4", pad.left, bus_bottom, 0.0, bus_top)

    # -------------------------------------------------------- base resistor
    # Between the tie and the tail, its lower end clear of vtune
    base_ends = ends_of(base_cell)
    base_y    = snap(vtune_y + WIRE / 2 + CLEAR + STACK - base_ends[0].center().y)
    if base_y + base_cell.dbbox().top + RES_GAP > min(pair["outline"].bottom, outer["outline"].bottom):
        raise DesignError(f"{design_path}: base_resistor does not fit between the vtune bus and the pair")
    side.place(base_cell, base_x, base_y)
    base_ends   = [found.moved(base_x, base_y) for found in base_ends]
    base_centre = base_ends[0].center().x
    pair_base   = pair["b"]

    # upper end to the pair's base strip
    side.box("Metal1", base_ends[1].left, base_ends[1].bottom, base_ends[1].right, pair_base.top)
    side.box("Metal1", base_ends[1].left, pair_base.top - WIRE / 2, pair_base.left + 0.1, pair_base.top)

    # Run the base port down on Metal5 to the cell's lower edge, so that the
    # stub reaches it clear of the MIM plates, the vss riser and the rails.
    base_stack = side.stack("Metal1", "Metal5", base_centre, base_ends[0].center().y)
    side.box("Metal5", base_centre - STUB / 2, 0.0, base_centre + STUB / 2, base_stack.top)

    # -------------------------------------------------------- vss bus
    edge = round(min(bias_x + bias_cell.dbbox().left, bottom_plate.left) - 0.3, 2)
    side.box("Metal1", edge, 0.0, 0.0, BUS_TOP)
    side.box("Metal2", edge, 0.0, 0.0, BUS_TOP)
    count = int((-edge - 1.5) / VSS_STEP) + 1
    for n in range(count):
        side.stack("Metal1", "Metal2", edge + 1.0 + VSS_STEP * n, BUS_TOP / 2, 2, 4)
    strip = top.pcell("ptap1", {"w": microns((-2 * edge - 1.0) * 1e-6), "l": "1u"})
    top.place(strip, -strip.dbbox().center().x, BUS_TOP / 2 - strip.dbbox().center().y)

    # -------------------------------------------------------- access columns
    # Each supply, the tail gate and the follower output reach the lower edge
    # on a column of their own, where the core feeds every cell from below.
    # The columns avoid the pads of the rows above them.
    strap_y = tail["strap"].center().y
    side.stack("Metal1", "Metal4", -ACCESS_VBIAS, strap_y, 2, 1)
    for layer in ("Metal2", "Metal3"):
        side.box(layer, -ACCESS_VBIAS - 0.4, strap_y - 0.2, -ACCESS_VBIAS + 0.4, strap_y + 0.2)
    side.box("Metal4", -ACCESS_VBIAS - WIRE / 2, 0.0, -ACCESS_VBIAS + WIRE / 2, strap_y)

    buffer_via = side.stack("Metal3", "Metal4", -ACCESS_VCCBUF, bus_bottom - ACCESS_DROP)
    side.box("Metal3", buffer_via.left, buffer_via.bottom, buffer_via.right, bus_bottom + WIRE / 2)
    side.box("Metal4", -ACCESS_VCCBUF - WIRE / 2, 0.0, -ACCESS_VCCBUF + WIRE / 2, buffer_via.center().y)

    side.stack("Metal2", "Metal5", follower_centre, ACCESS_OUTPUT_Y)
    side.box("Metal5", follower_centre - WIRE / 2, 0.0, follower_centre + WIRE / 2, ACCESS_OUTPUT_Y)

    side.stack("Metal3", "Metal4", -ACCESS_VTUNE, vtune_y)
    side.box("Metal4", -ACCESS_VTUNE - WIRE / 2, 0.0, -ACCESS_VTUNE + WIRE / 2, vtune_y)

    side.stack("Metal4", "Metal5", -ACCESS_VCC, vcc_y)
    side.box("Metal5", -ACCESS_VCC - WIRE / 2, 0.0, -ACCESS_VCC + WIRE / 2, vcc_y)

    side.box("Metal3", -ACCESS_VREF - WIRE / 2, 0.0, -ACCESS_VREF + WIRE / 2, VREF_Y + WIRE)

    # -------------------------------------------------------- mirror
    top.cell.insert(pya.DCellInstArray(side.cell.cell_index(), pya.DTrans(pya.DTrans.R0, 0, 0)))
    top.cell.insert(pya.DCellInstArray(side.cell.cell_index(), pya.DTrans(pya.DTrans.M90, 0, 0)))

    # -------------------------------------------------------- emitters
    emitter = pair["e"]
    top.box("Metal2", emitter.right - 0.1, emitter.bottom, 0.1 - emitter.right, emitter.top)
    top.box("Metal2", -DROP / 2, tail["plate"].top - 0.5, DROP / 2, emitter.bottom + 0.1)

    # -------------------------------------------------------- vss riser
    # Metal5 up the axis from the vss bus to the shunt MIMs' TopMetal1 strap
    foot = top.stack("Metal2", "Metal5", 0.0, SPINE_Y)
    head = top.stack("Metal5", "TopMetal1", 0.0, shunt_plate.center().y)
    top.box("Metal5", -SPINE / 2, foot.bottom, SPINE / 2, head.top)

    # -------------------------------------------------------- labels
    output_y = (sink["plate"].top + follower["e"].bottom) / 2
    places = {
        "a":      ("TopMetal2", landing.center().x,  landing.center().y),
        "b":      ("TopMetal2", -landing.center().x, landing.center().y),
        "base_a": ("Metal5",    base_centre,         STUB / 2),
        "base_b": ("Metal5",    -base_centre,        STUB / 2),
        "vcc":    ("Metal4",    0.0,                 vcc_y),
        "vccbuf": ("Metal3",    0.0,                 vccbuf_y),
        "vss":    ("Metal2",    0.0,                 BUS_TOP / 2),
        "vtune":  ("Metal3",    0.0,                 vtune_y),
        "vbias":  ("Metal1",    0.0,                 tail["strap"].center().y),
        "vref":   ("Metal3",    0.0,                 VREF_Y + WIRE / 2),
        "ya":     ("Metal2",    follower_centre,     output_y),
        "yb":     ("Metal2",    -follower_centre,    output_y),
    }
    for port in PORTS:
        layer, x, y = places[port]
        size = min(PIN, tail["strap"].height()) if port == "vbias" else PIN
        top.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, pin=True)
        top.label(layer, port, x, y)
    return layout


# ---------------------------------------------------------------- main

def main():
    try:
        out_path = globals().get("out")
        if not out_path:
            raise DesignError("no output file given: pass -rd out=PATH")
        # Remove an earlier GDS first, so that a failed run leaves none behind.
        if os.path.exists(out_path):
            os.remove(out_path)
        layout = build(globals().get("design"))
        folder = os.path.dirname(out_path)
        if folder:
            os.makedirs(folder, exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        layout.write(out_path, options)
    except DesignError as error:
        fail("rtwo_cell.py", error)


if __name__ == "__main__":
    main()
