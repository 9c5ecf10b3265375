# ------------------------------------------------------------------------
# check_layout.py   port labels and mirror symmetry of a cell
# ------------------------------------------------------------------------

import sys

import pya

# ---------------------------------------------------------------- layers

METALS = {
    "Metal1":    8,
    "Metal2":    10,
    "Metal3":    30,
    "Metal4":    50,
    "Metal5":    67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
LABEL_DATATYPES = (1, 2, 25)
SHAPE_DATATYPES = (0, 2)

# Device layers that a mirrored pair of halves must repeat exactly
DEVICE_LAYERS = {
    "GatPoly": (5, 0),
    "EmWind":  (33, 0),
    "MIM":     (36, 0),
    "PolyRes": (128, 0),
}
AXIS_LAYER = (33, 0)


def cannot_run(message):
    print(f"check_layout: cannot run: {message}")
    sys.exit(2)


def region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------- inputs

try:
    gds_path = gds
    cell_name = cell
    port_names = ports.split()
except NameError as missing:
    cannot_run(f"missing variable ({missing}); give gds, cell and ports with -rd")

layout = pya.Layout()
try:
    layout.read(gds_path)
except Exception as error:
    cannot_run(f"{gds_path} cannot be read: {error}")
top = layout.cell(cell_name)
if top is None:
    cannot_run(f"{gds_path} has no cell {cell_name}")
if not port_names:
    cannot_run("no ports given")

failures = 0

# ---------------------------------------------------------------- port labels

for port in port_names:
    found = []
    for metal, layer in METALS.items():
        shapes = pya.Region()
        for datatype in SHAPE_DATATYPES:
            shapes += region(layout, top, layer, datatype)
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(pya.Shapes.STexts):
                if shape.text_string != port:
                    continue
                point = shape.text_pos
                probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                if not (probe & shapes).is_empty():
                    found.append(metal)
    if found:
        print(f"label {port} = {found[0]}")
    else:
        print(f"label {port} = missing (no text on a metal shape in the top cell)")
        failures += 1

# ---------------------------------------------------------------- mirror symmetry

axis = region(layout, top, *AXIS_LAYER)
if axis.is_empty():
    cannot_run("no emitter window, so no mirror axis")
box = axis.bbox()
mirror = pya.Trans(pya.Trans.M90, box.left + box.right, 0)
print(f"mirror_axis_um = {(box.left + box.right) / 2 * layout.dbu:.3f}")

for name, (layer, datatype) in DEVICE_LAYERS.items():
    shapes = region(layout, top, layer, datatype)
    difference = shapes ^ shapes.transformed(mirror)
    area = difference.area() * layout.dbu * layout.dbu
    print(f"mirror_xor_um2 {name} = {area:.6f}")
    if area > 0:
        failures += 1

print(f"check_layout: {'pass' if failures == 0 else 'fail'}, {failures} failures")
sys.exit(1 if failures else 0)
