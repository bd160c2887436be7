"""Dickson pump with its output MIM and clamp, written to build/gds/dickson.gds."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import cuts, label, mim_array, rect, stack, tap_ring, write  # noqa: E402

# pump diodes
STAGES = 12
DIODE_W = 0.42
DIODE_L = 2.0

# stage MIMs, 2 x 2 units of 22.3 um make 4 pF
STAGE_UNIT = 22.3
STAGE_SIDE = 2

# output MIM, 4 x 4 units of 25 um make 100 x 100 um
OUTPUT_UNIT = 25.0
OUTPUT_SIDE = 4

# clamp
CLAMP_W = 2.0
CLAMP_L = 0.35
SHUNT_W = 10.0
SHUNT_L = 1.0
RESISTOR_W = 0.35
RESISTOR_L = 1500.0
RESISTOR_LEGS = 16

MIM_GAP = 1.5
SD = 0.55
DIODE_PITCH = 48.0
CHANNEL = 12.0


def device(cell, x, y, width, length):
    """One NMOS finger, drain left of the gate; x, y is the diffusion's lower left corner.

    Returns the centres of drain, gate and source.
    """
    right = x + 2 * SD + length
    rect(cell, "diff", x, y, right, y + width)
    rect(cell, "nsdm", x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    gate = x + SD + length / 2
    rect(cell, "poly", gate - length / 2, y - 0.44, gate + length / 2, y + width + 1.0)
    head = (y + width + 0.45, y + width + 1.0)
    rect(cell, "npc", gate - 0.19, head[0] + 0.09, gate + 0.19, head[1] - 0.09)
    cuts(cell, "licon", gate - 0.165, head[0], gate + 0.165, head[1])
    rect(cell, "li", gate - 0.2, head[0], gate + 0.2, head[1])
    drain, source = x + SD / 2, right - SD / 2
    for centre in (drain, source):
        cuts(cell, "licon", centre - 0.165, y + 0.1, centre + 0.165, y + width - 0.1)
        rect(cell, "li", centre - 0.165, y, centre + 0.165, y + width)
        cuts(cell, "mcon", centre - 0.165, y, centre + 0.165, y + width)
        rect(cell, "met1", centre - 0.2, y, centre + 0.2, y + width)
    return drain, gate, source


def ptap(cell, x, y0, y1):
    rect(cell, "tap", x, y0, x + 0.45, y1)
    rect(cell, "psdm", x - 0.125, y0 - 0.125, x + 0.575, y1 + 0.125)
    cuts(cell, "licon", x, y0 + 0.1, x + 0.45, y1 - 0.1)
    rect(cell, "li", x + 0.06, y0, x + 0.39, y1)


def diode(cell, x, y, width, length, body):
    """lvt diode in its own p-well, ringed by its deep n-well; x, y is the cell's centre.

    The gate is tied to the drain (anode). The p-well sits at the anode (body "anode") or at the
    source (body "source"), and the n-well ring always at the source (cathode).
    Returns the anode and cathode pads on metal 1, as boxes outside the ring.
    """
    inner_w, inner_h = 3.75 + length, width + 3.1
    x0, y0 = x - inner_w / 2, y - inner_h / 2
    dy = y0 + 1.3

    # p-well tap beside the terminal it is tied to
    tap_x = x0 + 0.8 if body == "anode" else x0 + inner_w - 1.25
    dx = x0 + 1.85 if body == "anode" else x0 + 0.8
    drain, gate, source = device(cell, dx, dy, width, length)
    rect(cell, "lvtn", gate - length / 2 - 0.18, dy - 0.18, gate + length / 2 + 0.18, dy + width + 0.18)
    ptap(cell, tap_x, dy, dy + width)

    # gate to drain, and the tap to its terminal
    head = (dy + width + 0.45, dy + width + 1.0)
    rect(cell, "li", drain - 0.165, dy, drain + 0.165, head[1])
    if body == "anode":
        rect(cell, "li", tap_x + 0.06, head[0], gate + 0.2, head[1])
        rect(cell, "li", tap_x + 0.06, dy, tap_x + 0.39, head[1])
    else:
        rect(cell, "li", drain - 0.165, head[0], gate + 0.2, head[1])
        rect(cell, "li", source - 0.165, dy - 0.75, tap_x + 0.39, dy - 0.42)
        rect(cell, "li", source - 0.165, dy - 0.75, source + 0.165, dy)
        rect(cell, "li", tap_x + 0.06, dy - 0.75, tap_x + 0.39, dy)

    # deep n-well with its n-well ring and tap
    rect(cell, "dnwell", x0 - 1.1, y0 - 1.1, x0 + inner_w + 1.1, y0 + inner_h + 1.1)
    rect(cell, "nwell", x0 - 1.55, y0 - 1.55, x0 + inner_w + 1.55, y0)
    rect(cell, "nwell", x0 - 1.55, y0 + inner_h, x0 + inner_w + 1.55, y0 + inner_h + 1.55)
    rect(cell, "nwell", x0 - 1.55, y0, x0, y0 + inner_h)
    rect(cell, "nwell", x0 + inner_w, y0, x0 + inner_w + 1.55, y0 + inner_h)
    tap_ring(cell, x0 - 1.0, y0 - 1.0, x0 + inner_w + 1.0, y0 + inner_h + 1.0, 0.45, "nsdm")

    # terminals out on metal 1, the cathode tied to the ring where it crosses it
    bar = (dy + width / 2 - 0.25, dy + width / 2 + 0.25)
    outside = x0 - 1.55 - 1.5, x0 + inner_w + 1.55 + 1.5
    rect(cell, "met1", outside[0] - 1.0, bar[0], drain, bar[1])
    rect(cell, "met1", source, bar[0], outside[1] + 1.0, bar[1])
    cuts(cell, "mcon", x0 + inner_w + 0.55, bar[0], x0 + inner_w + 1.0, bar[1])
    anode = (outside[0] - 1.0, y - 0.5, outside[0], y + 0.5)
    cathode = (outside[1], y - 0.5, outside[1] + 1.0, y + 0.5)
    rect(cell, "met1", *anode)
    rect(cell, "met1", *cathode)
    return anode, cathode


def pump(cell):
    """Diodes in a row along the channel, odd stages above on phi, even stages below on phib."""
    side = STAGE_SIDE * (STAGE_UNIT + MIM_GAP) - MIM_GAP
    pads = []
    for index in range(STAGES + 1):
        pads.append(diode(cell, index * DIODE_PITCH, 0, DIODE_W, DIODE_L, "anode"))

    plates = {"phi": [], "phib": []}
    for stage in range(1, STAGES + 1):
        cathode, anode = pads[stage - 1][1], pads[stage][0]
        stack(cell, "met1", "met4", *cathode)
        stack(cell, "met1", "met4", *anode)
        rect(cell, "met4", cathode[0], -0.5, anode[2], 0.5)
        middle = (stage - 0.5) * DIODE_PITCH
        up = stage % 2 == 1
        y0 = CHANNEL + 0.5 if up else -CHANNEL - 0.5 - side
        plate = mim_array(cell, middle - side / 2, y0, STAGE_UNIT, STAGE_SIDE, STAGE_SIDE, MIM_GAP)
        plates["phi" if up else "phib"].append(plate)
        reach = y0 + 1.0 if up else y0 + side - 1.0
        rect(cell, "met4", middle - 1.0, 0, middle + 1.0, reach)

    # phase lines are the stage MIMs' joined bottom plates
    for name, row in plates.items():
        line = (row[0][0], row[0][1], row[-1][2], row[-1][3])
        rect(cell, "met3", *line)
        label(cell, "met3", name, line[0] + 1.0, (line[1] + line[3]) / 2)

    # input
    vin = pads[0][0]
    stack(cell, "met1", "met4", *vin)
    rect(cell, "met4", vin[0] - 20.0, -0.5, vin[2], 0.5)
    label(cell, "met4", "vin", vin[0] - 19.0, 0)
    return pads[STAGES][1]


def shunt(cell, x, y):
    """Shunt NMOS on the substrate inside its vss tap ring; x, y is the diffusion's lower left."""
    drain, gate, source = device(cell, x, y, SHUNT_W, SHUNT_L)
    rect(cell, "lvtn", gate - SHUNT_L / 2 - 0.18, y - 0.18, gate + SHUNT_L / 2 + 0.18, y + SHUNT_W + 0.18)
    ring = (x - 1.45, y - 1.65, x + 2 * SD + SHUNT_L + 1.45, y + SHUNT_W + 2.25)
    tap_ring(cell, *ring, 0.45, "psdm")
    cuts(cell, "mcon", source - 0.165, ring[1], source + 0.165, ring[1] + 0.45)
    return drain, gate, source, ring


def resistor(cell, x, y):
    """res_xhigh_po as one meander of poly; x, y is the first leg's lower left.

    Returns the metal 1 pads of its two ends, both at the bottom.
    """
    pitch = RESISTOR_W + 1.15
    count = RESISTOR_LEGS
    leg = (RESISTOR_L - (count - 1) * pitch) / count
    right = x + (count - 1) * pitch + RESISTOR_W
    low, high = y - 2.08, y + leg + RESISTOR_W
    rect(cell, "urpm", x - 0.2, low - 0.2, right + 0.2, high + 0.2)
    rect(cell, "psdm", x - 0.4, low - 0.4, right + 0.4, high + 0.4)
    rect(cell, "npc", x - 0.1, low - 0.1, right + 0.1, high + 0.1)
    for index in range(count):
        left = x + index * pitch
        for layer in ("poly", "polyres"):
            rect(cell, layer, left, y, left + RESISTOR_W, y + leg)
            if index < count - 1:
                bend = (y + leg, y + leg + RESISTOR_W) if index % 2 == 0 else (y - RESISTOR_W, y)
                rect(cell, layer, left, bend[0], left + pitch + RESISTOR_W, bend[1])
    pads = []
    for left in (x, x + (count - 1) * pitch):
        rect(cell, "poly", left, low, left + RESISTOR_W, y)
        rect(cell, "licon", left + 0.08, y - 2.0, left + 0.27, y)
        box = (left, low, left + RESISTOR_W, y + 0.08)
        rect(cell, "li", *box)
        cuts(cell, "mcon", *box)
        rect(cell, "met1", *box)
        pads.append(box)
    return pads


def draw():
    cell = gdstk.Cell("dickson")
    last = pump(cell)

    # output MIM, vss on its bottom plate
    side = OUTPUT_SIDE * (OUTPUT_UNIT + MIM_GAP) - MIM_GAP
    out_x = STAGES * DIODE_PITCH + 29.0
    out = mim_array(cell, out_x, -side / 2, OUTPUT_UNIT, OUTPUT_SIDE, OUTPUT_SIDE, MIM_GAP)
    stack(cell, "met1", "met4", *last)
    rect(cell, "met4", last[0], -0.5, out_x + 1.0, 0.5)
    label(cell, "met4", "vpump", out_x + side / 2, 0)

    # clamp diodes, vpump down to sense
    row_y = 35.0
    first = out[2] + 20.0
    clamp = [diode(cell, first + index * 18.0, row_y, CLAMP_W, CLAMP_L, "source") for index in range(3)]
    for (_, cathode), (anode, _) in zip(clamp[:-1], clamp[1:]):
        rect(cell, "met1", cathode[0], cathode[1], anode[2], anode[3])
    top_pad = clamp[0][0]
    stack(cell, "met1", "met4", *top_pad)
    rect(cell, "met4", out[2] - 2.0, top_pad[1], top_pad[2], top_pad[3])

    # shunt, drain on the vpump line
    shunt_x = first + 8.0
    drain, gate, source, ring = shunt(cell, shunt_x, 0.0)
    vpump_line = (top_pad[0], 1.5, top_pad[2], top_pad[3])
    rect(cell, "met2", *vpump_line)
    rect(cell, "met1", vpump_line[0], 1.75, drain, 2.25)
    cuts(cell, "via1", vpump_line[0], 1.5, vpump_line[2], 2.5)
    rect(cell, "met1", vpump_line[0], 1.5, vpump_line[2], 2.5)

    # pull-down, sense line from the last clamp diode to the shunt gate and the resistor
    res_x = clamp[2][1][2] + 20.0
    res_y = -45.0
    vss_pad, sense_pad = resistor(cell, res_x, res_y)
    sense = clamp[2][1]
    sense_x = (sense[0], sense[0] + 1.0)
    stack(cell, "met1", "met2", *sense)
    rect(cell, "met2", sense_x[0], res_y - 5.0, sense_x[1], sense[3])
    head_top = SHUNT_W + 1.0
    rect(cell, "met1", gate - 0.2, SHUNT_W + 0.45, gate + 0.2, head_top + 3.0)
    cuts(cell, "mcon", gate - 0.2, SHUNT_W + 0.45, gate + 0.2, head_top)
    rect(cell, "met1", gate - 0.2, head_top + 2.5, sense_x[1], head_top + 3.0)
    stack(cell, "met1", "met2", sense_x[0], head_top + 2.25, sense_x[1], head_top + 3.25)
    rect(cell, "met2", sense_x[0], res_y - 5.0, sense_pad[2], res_y - 4.0)
    stack(cell, "met1", "met2", sense_pad[0], res_y - 5.0, sense_pad[2], res_y - 2.0)

    # vss: shunt source and ring, resistor end, output MIM's bottom plate
    vss_y = (res_y - 8.0, res_y - 7.0)
    rect(cell, "met1", source - 0.2, vss_y[0], source + 0.2, 0.0)
    rect(cell, "met1", out[2] + 4.0, vss_y[0], vss_pad[2], vss_y[1])
    rect(cell, "met1", vss_pad[0], vss_y[0], vss_pad[2], vss_pad[3])
    stack(cell, "met1", "met3", out[2] + 4.0, vss_y[0], out[2] + 5.0, vss_y[1])
    rect(cell, "met3", out[2] - 2.0, vss_y[0], out[2] + 5.0, vss_y[1])
    label(cell, "met1", "vss", (source + vss_pad[0]) / 2, sum(vss_y) / 2)
    return cell


if __name__ == "__main__":
    write(draw(), sys.argv[1] if len(sys.argv) > 1 else "build/gds/dickson.gds")
