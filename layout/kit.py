# ----------------------------------------------------------------------------
# kit.py   SG13G2 layers, PCells, vias and labels for the core
# ----------------------------------------------------------------------------

import math

import pya


LAYER = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "pSD":       (14, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Cut between a metal and the next one up: size, space, enclosure.
# Arrays of more than three by three need the wider Via1 space (V1.b1), and
# the endcap enclosure of 0.05 um is kept on every side.
CUT = {
    "Metal1":    ("Via1",    0.19, 0.29, 0.05),
    "Metal2":    ("Via2",    0.19, 0.29, 0.05),
    "Metal3":    ("Via3",    0.19, 0.29, 0.05),
    "Metal4":    ("Via4",    0.19, 0.29, 0.05),
    "Metal5":    ("TopVia1", 0.42, 0.42, 0.42),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 0.50),
}

GRID = 0.005


# ----------------------------------------------------------------------------
# Layout and PCells
# ----------------------------------------------------------------------------

def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found in SG13_dev")
    return cell


def place(top, cell, x, y, rotation=0, mirror=False):
    trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def shapes_of(layout, cell, layer, trans=pya.DCplxTrans()):
    index = layout.layer(*LAYER[layer])
    region = pya.Region(cell.begin_shapes_rec(index))
    return [box.transformed(trans) for box in
            (polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each())]


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def rect(top, layer, x1, y1, x2, y2):
    layout = top.layout()
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYER[layer])).insert(box)
    return box


def cuts(top, layer, x1, y1, x2, y2, size, space, enclosure):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    columns = math.floor((x2 - x1 - 2 * enclosure + space) / pitch + 1e-6)
    rows = math.floor((y2 - y1 - 2 * enclosure + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {layer} in ({x1}, {y1}, {x2}, {y2})")
    left = snap((x1 + x2 - columns * pitch + space) / 2)
    bottom = snap((y1 + y2 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(top, layer, x, y, x + size, y + size)


def stack(top, lower, upper, x1, y1, x2, y2):
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        rect(top, metal, x1, y1, x2, y2)
    for metal in METALS[first:last]:
        cut, size, space, enclosure = CUT[metal]
        cuts(top, cut, x1, y1, x2, y2, size, space, enclosure)


def cut(top, layer, x, y):
    size = 0.16 if layer == "Cont" else 0.19
    rect(top, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------

def label(top, metal, name, x, y):
    layout = top.layout()
    number = LAYER[metal][0]
    text = pya.DText(name, pya.DTrans(pya.DVector(snap(x), snap(y))))
    top.shapes(layout.layer(number, 25)).insert(text)
