"""ESRO native pair and its gate MIMs, written to build/gds/esro.gds."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import cuts, label, mim_array, rect, stack, tap_ring, write  # noqa: E402

# native pair, per finger
FINGER_W = 8.0
GATE_L = 0.6
FINGERS = 4

# gate MIMs, 5 x 5 units of 24.4 um make the schematic's 122 x 122 um
MIM_UNIT = 24.4
MIM_COLUMNS = 5
MIM_ROWS = 5
MIM_GAP = 1.5

SD = 0.55
PITCH = SD + GATE_L


def finger_order():
    """Finger pairs in ABBA groups about the centre, a dummy at each end."""
    assert FINGERS % 4 == 0, "ABBA needs a multiple of 4 fingers"
    return ["dummy"] + ["a", "a", "b", "b", "b", "b", "a", "a"] * (FINGERS // 4) + ["dummy"]


def draw():
    cell = gdstk.Cell("esro")
    order = finger_order()
    count = len(order)
    diff_right = count * PITCH + SD
    top = FINGER_W

    # diffusion and implants
    rect(cell, "diff", 0, 0, diff_right, top)
    rect(cell, "nsdm", -0.125, -0.125, diff_right + 0.125, top + 0.125)
    rect(cell, "lvtn", SD - 0.18, -0.18, diff_right - SD + 0.18, top + 0.18)

    # buses
    g1_bus = (top + 1.6, top + 2.1)
    g2_bus = (top + 2.6, top + 3.1)
    d1_bus = (-2.0, -1.5)
    d2_bus = (-3.0, -2.5)
    vss_bus = (-4.6, -3.8)
    rect(cell, "met2", -0.5, g1_bus[0], diff_right + 0.5, g1_bus[1])
    rect(cell, "met2", -0.5, g2_bus[0], diff_right + 0.5, g2_bus[1])
    rect(cell, "met2", -0.5, d1_bus[0], diff_right + 0.5, d1_bus[1])
    rect(cell, "met2", -0.5, d2_bus[0], diff_right + 0.5, d2_bus[1])
    rect(cell, "met1", -5.0, vss_bus[0], diff_right + 5.0, vss_bus[1])

    # gates
    for index, device in enumerate(order):
        x0 = SD + index * PITCH
        x1 = x0 + GATE_L
        centre = (x0 + x1) / 2
        if device == "dummy":
            rect(cell, "poly", x0, -1.0, x1, top + 0.44)
            pad = (-1.0, -0.45)
            rect(cell, "met1", centre - 0.2, vss_bus[0], centre + 0.2, pad[1])
        else:
            rect(cell, "poly", x0, -0.44, x1, top + 1.0)
            pad = (top + 0.45, top + 1.0)
            bus = g1_bus if device == "a" else g2_bus
            rect(cell, "met1", centre - 0.2, pad[0], centre + 0.2, bus[1])
            cuts(cell, "via1", centre - 0.2, bus[0], centre + 0.2, bus[1])
        rect(cell, "npc", centre - 0.2, pad[0] + 0.08, centre + 0.2, pad[1] - 0.08)
        cuts(cell, "licon", x0, pad[0], x1, pad[1])
        stack(cell, "li", "met1", centre - 0.2, pad[0], centre + 0.2, pad[1])
        rect(cell, "lvid", x0 - 0.1, -0.1, x1 + 0.1, top + 0.1)

    # sources and drains
    for region in range(count + 1):
        centre = region * PITCH + SD / 2
        cuts(cell, "licon", centre - 0.165, 0.1, centre + 0.165, top - 0.1)
        rect(cell, "li", centre - 0.165, 0, centre + 0.165, top)
        cuts(cell, "mcon", centre - 0.165, 0, centre + 0.165, top)
        if region % 2 == 0 and 2 <= region <= count - 2:
            bus = d1_bus if order[region] == "a" else d2_bus
            rect(cell, "met1", centre - 0.2, bus[0], centre + 0.2, top)
            cuts(cell, "via1", centre - 0.2, bus[0], centre + 0.2, bus[1])
        else:
            rect(cell, "met1", centre - 0.2, vss_bus[0], centre + 0.2, top)
            cuts(cell, "mcon", centre - 0.165, -2.2, centre + 0.165, -1.75)

    # substrate tap, tied to the sources where they cross it, and the thick oxide
    tap_ring(cell, -1.6, -2.2, diff_right + 1.6, top + 1.9, 0.45, "psdm")
    rect(cell, "hvi", -2.0, -2.6, diff_right + 2.0, top + 2.3)

    # gate MIMs, mirrored about the pair
    array = MIM_COLUMNS * (MIM_UNIT + MIM_GAP) - MIM_GAP
    middle_y = top / 2
    left_x = -10.0 - array
    right_x = diff_right + 10.0
    bottom_y = middle_y - array / 2
    left_plate = mim_array(cell, left_x, bottom_y, MIM_UNIT, MIM_COLUMNS, MIM_ROWS, MIM_GAP)
    right_plate = mim_array(cell, right_x, bottom_y, MIM_UNIT, MIM_COLUMNS, MIM_ROWS, MIM_GAP)

    # gates to the top plates, vss to the bottom plates
    stack(cell, "met2", "met4", -5.0, g1_bus[0] - 0.2, -4.0, g1_bus[1] + 0.2)
    rect(cell, "met2", -5.0, g1_bus[0], -0.5, g1_bus[1])
    rect(cell, "met4", left_x + array - 1.0, g1_bus[0] - 0.2, -4.0, g1_bus[1] + 0.2)
    stack(cell, "met2", "met4", diff_right + 4.0, g2_bus[0] - 0.2, diff_right + 5.0, g2_bus[1] + 0.2)
    rect(cell, "met2", diff_right + 0.5, g2_bus[0], diff_right + 5.0, g2_bus[1])
    rect(cell, "met4", diff_right + 4.0, g2_bus[0] - 0.2, right_x + 1.0, g2_bus[1] + 0.2)
    stack(cell, "met1", "met3", -5.0, vss_bus[0], -4.0, vss_bus[1] + 0.2)
    rect(cell, "met3", left_plate[2] - 1.0, vss_bus[0], -4.0, vss_bus[1] + 0.2)
    stack(cell, "met1", "met3", diff_right + 4.0, vss_bus[0], diff_right + 5.0, vss_bus[1] + 0.2)
    rect(cell, "met3", diff_right + 4.0, vss_bus[0], right_plate[0] + 1.0, vss_bus[1] + 0.2)

    # ports
    label(cell, "met2", "g1", 0, sum(g1_bus) / 2)
    label(cell, "met2", "g2", diff_right, sum(g2_bus) / 2)
    label(cell, "met2", "d1", 0, sum(d1_bus) / 2)
    label(cell, "met2", "d2", diff_right, sum(d2_bus) / 2)
    label(cell, "met1", "vss", diff_right / 2, sum(vss_bus) / 2)
    return cell


if __name__ == "__main__":
    write(draw(), sys.argv[1] if len(sys.argv) > 1 else "build/gds/esro.gds")
