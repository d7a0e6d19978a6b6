"""SKY130 drawing layers and cut arrays"""

import math

import klayout.db as db

DBU = 0.001

# (layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
NWELL = (64, 20)
RPM = (86, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
CAPM = (89, 44)
MET4 = (71, 20)

# port text on each metal's label purpose
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), LI: (67, 5)}

# cut: size, space, enclosure by the layer below, enclosure by the layer above
CUTS = {
    LICON: (0.17, 0.17, 0.08, 0.08),
    MCON: (0.17, 0.19, 0.0, 0.06),
    VIA: (0.15, 0.17, 0.085, 0.085),
    VIA2: (0.20, 0.20, 0.085, 0.085),
    VIA3: (0.20, 0.20, 0.09, 0.09),
}


def um(value):
    return int(round(value / DBU))


def snap(value, grid=0.005):
    """Round to the 5 nm manufacturing grid."""
    return round(round(value / grid) * grid, 3)


def box(left, bottom, right, top):
    return db.Box(um(left), um(bottom), um(right), um(top))


def draw(cell, layout, layer, left, bottom, right, top):
    """Add one rectangle in um."""
    cell.shapes(layout.layer(*layer)).insert(box(left, bottom, right, top))


def cut_array(cell, layout, cut, left, bottom, right, top, margin=None):
    """Fill a rectangle with as many cuts as fit, centred, each inset by margin from its edge."""
    size, space, below, above = CUTS[cut]
    inset = max(below, above) if margin is None else margin
    width = right - left - 2 * inset
    height = top - bottom - 2 * inset
    columns = max(0, math.floor((width + space) / (size + space) + 1e-9))
    rows = max(0, math.floor((height + space) / (size + space) + 1e-9))
    if columns == 0 or rows == 0:
        raise ValueError(f"no {cut} fits in {right - left:.3f} x {top - bottom:.3f} um")
    x0 = snap(left + (right - left - (columns * size + (columns - 1) * space)) / 2)
    y0 = snap(bottom + (top - bottom - (rows * size + (rows - 1) * space)) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            draw(cell, layout, cut, x, y, x + size, y + size)
    return columns * rows


def label(cell, layout, metal, text, x, y):
    """Port text on a metal's label purpose; it must sit over a shape of that metal."""
    cell.shapes(layout.layer(*LABEL[metal])).insert(db.Text(text, db.Trans(um(x), um(y))))
