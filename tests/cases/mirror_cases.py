# ------------------------------------------------------------------------
# mirror_cases.py   small layouts for the layout check
# ------------------------------------------------------------------------

import os

import pya

EMWIND  = (33, 0)
GATPOLY = (5, 0)
METAL1  = (8, 0)
TEXT1   = (8, 25)


def write(name, shift_nm=0, labels=("a", "b"), label_on_metal=True, emitters=True):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    emwind  = layout.layer(*EMWIND)
    gatpoly = layout.layer(*GATPOLY)
    metal1  = layout.layer(*METAL1)
    text1   = layout.layer(*TEXT1)

    if emitters:
        top.shapes(emwind).insert(pya.Box(-10070, 0, -10000, 900))
        top.shapes(emwind).insert(pya.Box(10000, 0, 10070, 900))
    top.shapes(gatpoly).insert(pya.Box(-5000, -2000, -4700, 3000))
    top.shapes(gatpoly).insert(pya.Box(4700 + shift_nm, -2000, 5000 + shift_nm, 3000))
    top.shapes(gatpoly).insert(pya.Box(-150, -2000, 150, 3000))

    top.shapes(metal1).insert(pya.Box(-12000, 5000, -8000, 6000))
    top.shapes(metal1).insert(pya.Box(8000, 5000, 12000, 6000))
    positions = {"a": (-10000, 5500), "b": (10000, 5500)}
    for label in labels:
        x, y = positions[label]
        if not label_on_metal and label == "b":
            y = 9000
        top.shapes(text1).insert(pya.Text(label, pya.Trans(x, y)))
    layout.write(os.path.join(folder, name + ".gds"))


write("symmetric")
write("shifted", shift_nm=5)
write("unlabelled", labels=("a",))
write("off_metal", label_on_metal=False)
write("no_emitter", emitters=False)
