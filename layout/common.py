"""Layers and drawing helpers shared by the Piekick layout scripts."""

import math
from pathlib import Path

import gdstk

GRID = 0.005

# GDS layer and datatype, as the kit's Magic and KLayout decks read them
LAYER = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "hvi": (75, 20),
    "urpm": (79, 20),
    "lvid": (81, 60),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, cut spacing, and the enclosure kept on both sides
CUT = {
    "licon": (0.17, 0.17, 0.08),
    "mcon": (0.17, 0.19, 0.06),
    "via1": (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085),
    "via3": (0.20, 0.20, 0.09),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    low = (snap(min(x0, x1)), snap(min(y0, y1)))
    high = (snap(max(x0, x1)), snap(max(y0, y1)))
    layer_number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle(low, high, layer=layer_number, datatype=datatype))


def cuts(cell, kind, x0, y0, x1, y1, limit=None):
    """Array of cuts centred in a box, each kept its enclosure inside the box."""
    size, space, margin = CUT[kind]
    counts = []
    for low, high in ((x0, x1), (y0, y1)):
        room = high - low - 2 * margin
        count = max(1, math.floor((room + space) / (size + space) + 1e-6))
        if limit:
            count = min(count, limit)
        counts.append(count)
    pitch = size + space
    start_x = (x0 + x1) / 2 - (counts[0] * pitch - space) / 2
    start_y = (y0 + y1) / 2 - (counts[1] * pitch - space) / 2
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = snap(start_x + i * pitch)
            y = snap(start_y + j * pitch)
            rect(cell, kind, x, y, x + size, y + size)


def stack(cell, bottom, top, x0, y0, x1, y1, limit=None):
    """Metals from bottom to top over one box, with the cuts between them."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        rect(cell, METALS[index], x0, y0, x1, y1)
    for index in range(low, high):
        cuts(cell, BETWEEN[(METALS[index], METALS[index + 1])], x0, y0, x1, y1, limit)


def label(cell, metal, text, x, y):
    layer_number, texttype = TEXT[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def tap_ring(cell, x0, y0, x1, y1, width, implant):
    """Tap ring with its implant, contacts and local interconnect; the box is its outer edge."""
    sides = [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width),
        (x1 - width, y0 + width, x1, y1 - width),
    ]
    for box in sides:
        rect(cell, "tap", *box)
        rect(cell, "li", *box)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        cuts(cell, "licon", sx0 + width, sy0, sx1 - width, sy1)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        cuts(cell, "licon", sx0, sy0 + 0.2, sx1, sy1 - 0.2)
    grow = 0.125
    rect(cell, implant, x0 - grow, y0 - grow, x1 + grow, y0 + width + grow)
    rect(cell, implant, x0 - grow, y1 - width - grow, x1 + grow, y1 + grow)
    rect(cell, implant, x0 - grow, y0 - grow, x0 + width + grow, y1 + grow)
    rect(cell, implant, x1 - width - grow, y0 - grow, x1 + grow, y1 + grow)


def mim_array(cell, x0, y0, unit, columns, rows, gap, margin=0.5):
    """Equal MIM units on one metal 3 bottom plate under one metal 4 top plate.

    Returns the bottom plate's box.
    """
    pitch = unit + gap
    width = columns * pitch - gap
    height = rows * pitch - gap
    for i in range(columns):
        for j in range(rows):
            ux, uy = x0 + i * pitch, y0 + j * pitch
            rect(cell, "capm", ux, uy, ux + unit, uy + unit)
            cuts(cell, "via3", ux + 0.5, uy + 0.5, ux + unit - 0.5, uy + unit - 0.5, limit=8)
    rect(cell, "met4", x0, y0, x0 + width, y0 + height)
    plate = (x0 - margin, y0 - margin, x0 + width + margin, y0 + height + margin)
    rect(cell, "met3", *plate)
    return plate
