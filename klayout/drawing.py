# ------------------------------------------------------------------------
# drawing.py      boxes, vias, labels and PCells on the IHP layers
# ------------------------------------------------------------------------

import json
import sys

import pya

LIBRARY = "SG13_dev"
GRID    = 0.005
PIN     = 2
LABEL   = 25

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "MIM":       (36, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
    "PolyRes":   (128, 0),
}


class DesignError(Exception):
    pass


# ---------------------------------------------------------------- design point

def read_design(path):
    """The design file's dict, or DesignError saying what is wrong."""
    if not path:
        raise DesignError("no design file given: pass -rd design=PATH")
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise DesignError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise DesignError(f"{path} is not JSON: {error}")
    if not isinstance(design, dict):
        raise DesignError(f"{path} holds no JSON object")
    return design


def key(mapping, name, where, kind=None):
    if not isinstance(mapping, dict) or name not in mapping:
        raise DesignError(f"{where} has no key '{name}'")
    value = mapping[name]
    if kind and not isinstance(value, kind):
        raise DesignError(f"{where}: '{name}' is not a {kind.__name__}")
    return value


def devices(design, path):
    """{device name: device}, each with its model, nodes and params checked."""
    found = {}
    for entry in key(design, "devices", path, list):
        name = key(entry, "name", f"{path}: a device", str)
        where = f"{path}: device {name}"
        key(entry, "model", where, str)
        key(entry, "nodes", where, list)
        key(entry, "params", where, dict)
        found[name] = entry
    return found


def device(found, name, model, params, path):
    """The params of one device, which must have the model given."""
    if name not in found:
        raise DesignError(f"{path} has no device '{name}'")
    entry = found[name]
    if entry["model"] != model:
        raise DesignError(f"{path}: device {name} is a {entry['model']}, not a {model}")
    values = {}
    for param in params:
        value = key(entry["params"], param, f"{path}: device {name} params")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise DesignError(f"{path}: device {name}: '{param}' is not a size")
        values[param] = value
    return values


def microns(metres):
    return f"{round(metres * 1e6, 4):g}u"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ---------------------------------------------------------------- shapes

class Canvas:
    """One cell's drawing, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell   = cell
        self.stacks = {}

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def box(self, name, left, bottom, right, top, pin=False):
        found = pya.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.cell.shapes(self.layer(name, PIN if pin else None)).insert(found)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name, LABEL)).insert(pya.DText(text, snap(x), snap(y)))

    def place(self, child, x, y, mirror=False):
        turn = pya.DTrans.M0 if mirror else pya.DTrans.R0
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(turn, snap(x), snap(y))))

    def pcell(self, name, params):
        made = self.layout.create_cell(name, LIBRARY, params)
        if made is None:
            raise DesignError(f"the kit's library {LIBRARY} made no {name} of {params}")
        return made

    def stack(self, bottom, top, x, y, columns=2, rows=2):
        """A via_stack centred on (x, y); returns its extent."""
        params = (bottom, top, columns, rows)
        if params not in self.stacks:
            self.stacks[params] = self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                                           "vn_columns": columns, "vn_rows": rows})
        self.place(self.stacks[params], x, y)
        return self.stacks[params].dbbox().moved(snap(x), snap(y))


def boxes(cell, name):
    """The merged shapes of one layer in a cell, as DBoxes sorted by x then y."""
    layout = cell.layout()
    number, datatype = LAYERS[name]
    region = pya.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda found: (found.left, found.bottom))


def fail(script, error):
    sys.stderr.write(f"{script}: {error}\n")
    sys.stderr.flush()
    raise SystemExit(1)
