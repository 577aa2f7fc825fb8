import math
import os
import re
import sys
from collections import Counter

import pya

sys.path.insert(0, "layout")
import bias_gen  # noqa: E402

OUT = "build/layout"

# layers
ACTIV, POLY, CONT, TGO = (1, 0), (5, 0), (6, 0), (44, 0)
M1, M2, M3, M4, M5, TM1, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
VIA1, VIA2, VIA3, VIA4, TV1, TV2 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)
METALS = [M1, M2, M3, M4, M5, TM1, TM2]
CUTS = [VIA1, VIA2, VIA3, VIA4, TV1, TV2]
TEXT = 25

# cut size, space and larger enclosure, with the array space of rule V1.b1 for Via1 to Via4
CUT_RULES = {CONT: (0.16, 0.18, 0.05), VIA1: (0.19, 0.29, 0.05), VIA2: (0.19, 0.29, 0.05), VIA3: (0.19, 0.29, 0.05),
             VIA4: (0.19, 0.29, 0.05), TV1: (0.42, 0.42, 0.42), TV2: (0.9, 1.06, 0.5)}

# the kit's ITF: thickness in um, sheet resistance in ohm and resistance of one cut in ohm
THICKNESS = {TM1: 2.0, TM2: 3.0}
SHEET = {TM1: 0.018, TM2: 0.011}
CUT_OHMS = {VIA1: 9.0, VIA2: 9.0, VIA3: 9.0, VIA4: 9.0, TV1: 2.2, TV2: 1.1}


def read_cell(name):
    """Instance parameters of a schematic cell, in um."""
    found = {}
    for line in open(f"cells/{name}.spice"):
        words = line.split()
        if words and words[0][0] in "Xx":
            found[words[0]] = {key: float(value) for key, value in re.findall(r"(\w+)=([\d.]+)u?\b", line)}
    return found


UNIT, CORE, BIAS = read_cell("pa_unit"), read_cell("pa_core"), read_cell("bias_gen")
LV, HV, RGATE = UNIT["XM1"], UNIT["XM2"], UNIT["XR1"]
RFEED, RBYPASS, CBYPASS = CORE["XRfeed"], CORE["XRbypass1"], CORE["XCbypass1a"]
REPLICA = BIAS["XMreplica"]

UNITS = 20
HV_PARTS = 3  # stacked parts of 16 fingers, about as wide as the lv device
BYPASS_PARTS = 4  # the bypass resistor in parallel parts as wide as a capacitor
BRANCHES = 4
PITCH = 15.0
SLOT = 10.0
ROW_END = UNITS * PITCH + SLOT

layout = pya.Layout()
layout.dbu = 0.001
pcells = {}


def um(value):
    return f"{value:.6g}u"


def pcell(name, **values):
    key = (name, tuple(sorted(values.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in values.items()})
        if pcells[key] is None:
            raise RuntimeError(f"the library SG13_dev has no PCell {name}")
    return pcells[key]


def mos(kind, w, l, ng):
    return pcell(kind, w=um(w), l=um(l), ng=round(ng))


def box(cell, spec, x0, y0, x1, y1):
    cell.shapes(layout.layer(*spec)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(cell, spec, text, x, y):
    cell.shapes(layout.layer(spec[0], TEXT)).insert(pya.DText(text, x, y))


def cuts(cell, spec, x0, y0, x1, y1, shrink=None):
    """As many cuts as fit in a box less the enclosure (or shrink, in x and y). Returns their count."""
    size, space, enclosure = CUT_RULES[spec]
    mx, my = shrink or (enclosure, enclosure)
    x0, y0, x1, y1 = x0 + mx, y0 + my, x1 - mx, y1 - my
    nx = math.floor((x1 - x0 + space) / (size + space) + 1e-6)
    ny = math.floor((y1 - y0 + space) / (size + space) + 1e-6)
    if nx < 1 or ny < 1:
        raise RuntimeError(f"no room for a cut of layer {spec[0]} at ({x0:.3f}, {y0:.3f})")
    sx = x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2
    sy = y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            box(cell, spec, x, y, x + size, y + size)
    return nx * ny


def stack(cell, bottom, top, x0, y0, x1, y1):
    """Every metal from bottom to top over one box, with the cuts between them. Returns their counts."""
    low, high = METALS.index(bottom), METALS.index(top)
    for n in range(low, high + 1):
        box(cell, METALS[n], x0, y0, x1, y1)
    return Counter({CUTS[n]: cuts(cell, CUTS[n], x0, y0, x1, y1) for n in range(low, high)})


def place(parent, child, x, y):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(pya.DVector(x, y))))


def shapes_of(cell, spec):
    found = [shape.dbbox() for shape in cell.shapes(layout.layer(*spec)).each() if not shape.is_text()]
    return sorted(found, key=lambda b: (b.left, b.bottom))


def active(device):
    return max(shapes_of(device, ACTIV), key=lambda b: b.area())


def strip_vias(cell, device, x, y, every=1):
    """Metal1 widened for Via1 along every source and drain strip, or every other from the first. Returns the cuts."""
    found = []
    for strip in shapes_of(device, M1)[::every]:
        centre = x + strip.center().x
        box(cell, M1, centre - 0.105, y + strip.bottom, centre + 0.105, y + strip.top)
        found.append(cuts(cell, VIA1, centre - 0.105, y + strip.bottom, centre + 0.105, y + strip.top, (0.01, 0.05)))
    return found


def straps(cell, device, x, width, ends):
    """Metal2 over every strip, from ends[0] for the sources and ends[1] for the drains."""
    centres = [x + strip.center().x for strip in shapes_of(device, M1)]
    for n, centre in enumerate(centres):
        box(cell, M2, centre - width / 2, ends[n % 2][0], centre + width / 2, ends[n % 2][1])
    return centres


def gate_strap(cell, device, x, y, below, east=None, west=None):
    """A poly bar over the finger ends, contacted under a Metal1 bar. Returns the Metal1 bar's y range."""
    polys = shapes_of(device, POLY)
    x0, x1 = x + polys[0].left, x + polys[-1].right
    if below:
        edge = y + polys[0].bottom + 0.08
        poly, metal = (edge - 0.42, edge), (edge - 0.37, edge - 0.11)
    else:
        edge = y + polys[0].top - 0.08
        poly, metal = (edge, edge + 0.43), (edge + 0.1, edge + 0.36)
    box(cell, POLY, x0, poly[0], x1, poly[1])
    box(cell, M1, west or x0, metal[0], east or x1, metal[1])
    cuts(cell, CONT, x0, metal[0], x1, metal[1], (0.1, 0.05))
    return metal


def gap_strap(cell, device, bottom, top, west, east):
    """A poly bar across the gap between two stacked parts, contacted under a Metal1 bar. Returns the bar's y range."""
    polys = shapes_of(device, POLY)
    x0, x1 = polys[0].left, polys[-1].right
    middle = (bottom + top) / 2
    box(cell, POLY, x0, bottom + 0.07, x1, top - 0.07)
    metal = (bottom + 0.18, top - 0.18)
    box(cell, M1, west, metal[0], east, metal[1])
    cuts(cell, CONT, x0, middle - 0.08, x1, middle + 0.08, (0.1, 0))
    return metal


# devices of a unit
lv = mos("nmos", LV["w"], LV["l"], LV["ng"])
hv = mos("nmosHV", HV["w"] / HV_PARTS, HV["l"], HV["ng"] / HV_PARTS)
rgate = pcell("rppd", w=um(RGATE["w"]), l=um(RGATE["l"]), b=0)
lv_active, hv_active = active(lv), active(hv)

# floorplan heights, with y = 0 at the bottom of the lv active
HV_GAP = 0.6
HV_Y = 5.4
HV_TOP = HV_Y + HV_PARTS * hv_active.height() + (HV_PARTS - 1) * HV_GAP
TIE = (2.9, 3.5)
MID = (4.0, 4.8)
VG_LINE = (4.1, 4.7)
VG_SENSE = (3.3, 3.8)
VSS_PLATE = (-0.2, 3.0)
LEAD = (13.89, 14.69)
RFG_BUS = (-5.0, -2.5)
VCG_BUS = (-9.8, -5.5)
VCG_TM1 = (-11.4, -5.5)
VSS_TM1 = (-3.8, 3.2)
VSS_TM2 = (-24.9, 0.1)  # under the 30 um that needs slits
DRN_TM1 = (4.9, HV_TOP + 0.4)
DRN_TM2 = (5.1, 30.0)

# cuts of one unit from its drains (drain) and from its sources (ground) up to the top metals
path = {"drain": Counter(), "ground": Counter()}

# unit
unit = layout.create_cell("pa_unit")
place(unit, lv, 0, 0)
path["ground"][VIA1] += sum(strip_vias(unit, lv, 0, 0)[::2])
lv_straps = straps(unit, lv, 0, 0.28, [(0, TIE[1] - 0.15), (0, MID[1])])
for centre in lv_straps[::2]:
    path["ground"][VIA2] += cuts(unit, VIA2, centre - 0.14, 0, centre + 0.14, lv_active.top, (0.045, 0.05))
lv_gate = gate_strap(unit, lv, 0, 0, below=True)

# The hv drains reach the plate above through short pads, not straps, because straps beside the mid
# straps put 1.2 pF across the cascode and took K under 1.
for part in range(HV_PARTS):
    y = HV_Y + part * (hv_active.height() + HV_GAP)
    place(unit, hv, 0, y)
    strip_vias(unit, hv, 0, y, every=2)
    for strip in shapes_of(hv, M1)[1::2]:
        centre = strip.center().x
        box(unit, M1, centre - 0.105, y + strip.bottom, centre + 0.105, y + strip.top)
        for quarter in (0.25, 0.75):
            pad = y + strip.bottom + quarter * strip.height()
            box(unit, M2, centre - 0.15, pad - 0.25, centre + 0.15, pad + 0.25)
            path["drain"][VIA1] += cuts(unit, VIA1, centre - 0.15, pad - 0.25, centre + 0.15, pad + 0.25)
            path["drain"][VIA2] += cuts(unit, VIA2, centre - 0.15, pad - 0.25, centre + 0.15, pad + 0.25)
    # Every part gets a gate strap of its own (the lowest one below), because through the poly of the parts
    # below, the far part saw 25 squares. The straps also run west to the next unit's lead.
    if part:
        top_strap = gap_strap(unit, hv, y - HV_GAP, y, LEAD[0] - PITCH, LEAD[1])
for centre in [strip.center().x for strip in shapes_of(hv, M1)][::2]:
    box(unit, M2, centre - 0.25, MID[0], centre + 0.25, HV_TOP)
gate_strap(unit, hv, 0, HV_Y, below=True, east=LEAD[1], west=LEAD[0] - PITCH)
box(unit, TGO, hv.dbbox().left, TIE[1] + 0.3, hv.dbbox().right, HV_TOP + 0.52)

# mid node strap
box(unit, M2, 0, MID[0], hv_active.right, MID[1])

# hv gate lead to the cascode gate bus
lead_pad = (0.5, VCG_BUS[0] + 0.3, LEAD[1], VCG_BUS[1] - 0.1)
box(unit, M1, LEAD[0], VCG_BUS[0] + 0.3, LEAD[1], top_strap[1])
# Metal2 stops short of the hv source straps, where it added 5 fF a unit from the mid node to the lead.
box(unit, M2, LEAD[0], RFG_BUS[1] + 0.25, LEAD[1], MID[0] - 0.3)
cuts(unit, VIA1, LEAD[0], RFG_BUS[1] + 0.25, LEAD[1], MID[0] - 0.3)
box(unit, M1, *lead_pad)
box(unit, M2, *lead_pad)
cuts(unit, VIA1, *lead_pad)
cuts(unit, VIA2, *lead_pad)

# gate resistor
south, north = shapes_of(rgate, M1)
rgate_x = lv_active.center().x - rgate.dbbox().center().x
rgate_y = lv_gate[0] - 0.25 - rgate.dbbox().top
place(unit, rgate, rgate_x, rgate_y)
box(unit, M1, rgate_x + north.left, rgate_y + north.bottom, rgate_x + north.right, lv_gate[1])
box(unit, M2, rgate_x + south.left, RFG_BUS[1], rgate_x + south.right, rgate_y + south.top)
cuts(unit, VIA1, rgate_x + south.left, rgate_y + south.bottom, rgate_x + south.right, rgate_y + south.top, (0.05, 0.055))

# substrate tie on the source straps
tie = pcell("ptap1", w=um(12.0), l=um(TIE[1] - TIE[0]))
place(unit, tie, 0.5, TIE[0])
tie_metal = shapes_of(tie, M1)[0].moved(pya.DVector(0.5, TIE[0]))
for centre in lv_straps[::2]:
    if tie_metal.left < centre - 0.14 and centre + 0.14 < tie_metal.right:
        cuts(unit, VIA1, centre - 0.14, tie_metal.bottom, centre + 0.14, tie_metal.top, (0.045, 0.035))

# source and drain plates up to the top metals
path["ground"] += stack(unit, M3, M5, 0, VSS_PLATE[0], PITCH, VSS_PLATE[1])
path["ground"][TV1] += cuts(unit, TV1, 0.21, VSS_PLATE[0] + 0.1, PITCH - 0.21, VSS_TM1[1] - 0.42, (0, 0))
# Metal3 covers the drain strips alone, because a plate over the Metal2 mid straps adds to the drain-to-mid
# capacitance that bypasses the cascode (32 fF a unit with the plate, 29 fF without).
for strip in shapes_of(hv, M1)[1::2]:
    centre = strip.center().x
    box(unit, M3, centre - 0.2, HV_Y, centre + 0.2, HV_TOP)
    path["drain"][VIA3] += cuts(unit, VIA3, centre - 0.2, HV_Y, centre + 0.2, HV_TOP)
path["drain"] += stack(unit, M4, M5, 0, HV_Y, hv_active.right, HV_TOP)
path["drain"][TV1] += cuts(unit, TV1, 0.1, max(DRN_TM1[0] + 0.42, HV_Y + 0.1), hv_active.right - 0.1, HV_TOP - 0.1, (0, 0))
path["drain"][TV2] += cuts(unit, TV2, 0.53, DRN_TM2[0] + 0.5, PITCH - 0.53, DRN_TM1[1] - 0.5, (0, 0))

# row
core = layout.create_cell("pa_core")
unit_x = [n * PITCH + (SLOT if n >= UNITS // 2 else 0) for n in range(UNITS)]
for x in unit_x:
    place(core, unit, x, 0)

# replica between units 10 and 11, with a shorted dummy finger on each side
finger = REPLICA["w"] / REPLICA["ng"]
replica = mos("nmos", finger * REPLICA["ng"], REPLICA["l"], REPLICA["ng"])
dummy = mos("nmos", finger, REPLICA["l"], 1)
slot = UNITS // 2 * PITCH
dummy_west = slot + 0.5
replica_x = dummy_west + active(dummy).width() + 0.3
dummy_east = replica_x + active(replica).width() + 0.3
for x, device in ((dummy_west, dummy), (replica_x, replica), (dummy_east, dummy)):
    top = active(device).top
    place(core, device, x, 0)
    strip_vias(core, device, x, 0)
    centres = straps(core, device, x, 0.28, [(0, top), (0, top if device is dummy else VG_LINE[1])])
    for centre in centres[::1 if device is dummy else 2]:
        cuts(core, VIA2, centre - 0.14, 0, centre + 0.14, top, (0.045, 0.05))
for x in (dummy_west, dummy_east):
    strips = [x + strip.center().x for strip in shapes_of(dummy, M1)]
    poly = x + shapes_of(dummy, POLY)[0].center().x
    box(core, POLY, poly - 0.15, -0.52, poly + 0.15, -0.1)
    box(core, CONT, poly - 0.08, -0.42, poly + 0.08, -0.26)
    box(core, M1, strips[0] - 0.105, -0.47, strips[1] + 0.105, -0.21)
    for centre in strips:
        box(core, M1, centre - 0.105, -0.47, centre + 0.105, 0)
replica_gate = gate_strap(core, replica, replica_x, 0, below=False)
polys = shapes_of(replica, POLY)
bar = (replica_x + polys[0].left, replica_x + polys[-1].right)
box(core, M2, bar[0], replica_gate[0] + 0.05, bar[1], VG_LINE[1])
cuts(core, VIA1, bar[0], replica_gate[0] + 0.055, bar[1], replica_gate[1] - 0.015, (0.05, 0))
cuts(core, VIA2, bar[0], VG_LINE[0], bar[1], VG_LINE[1])
cuts(core, VIA2, bar[0], VG_SENSE[0], bar[1], VG_SENSE[1])
stack(core, M3, M5, slot, VSS_PLATE[0], slot + SLOT, VSS_PLATE[1])
cuts(core, TV1, slot + 0.21, VSS_PLATE[0] + 0.1, slot + SLOT - 0.21, VSS_TM1[1] - 0.42, (0, 0))

# gate feed at the west end
feed = pcell("rppd", w=um(RFEED["w"]), l=um(RFEED["l"]), b=0)
south, north = shapes_of(feed, M1)
feed_x, feed_y = -3.5, -1.2
place(core, feed, feed_x, feed_y)
box(core, M2, feed_x + south.left, RFG_BUS[1], feed_x + south.right, feed_y + south.top)
cuts(core, VIA1, feed_x + south.left, feed_y + south.bottom, feed_x + south.right, feed_y + south.top, (0.05, 0.055))
box(core, M2, feed_x + north.left, feed_y + north.bottom, feed_x + north.right, feed_y + north.top)
box(core, M3, feed_x + north.left, feed_y + north.bottom, feed_x + north.right, VG_SENSE[1])
cuts(core, VIA1, feed_x + north.left, feed_y + north.bottom, feed_x + north.right, feed_y + north.top, (0.05, 0.055))
cuts(core, VIA2, feed_x + north.left, feed_y + north.bottom, feed_x + north.right, feed_y + north.top, (0.05, 0.055))

# buses
WEST = feed_x - 0.5
box(core, M3, WEST, VG_LINE[0], bar[1], VG_LINE[1])
# The replica's current (0.9 mA at tt) comes along the VG line and drops 20 mV in its 23 ohm, so the feed
# taps the replica's gate through a line of its own, which carries no dc current.
box(core, M3, feed_x + north.left, VG_SENSE[0], bar[1], VG_SENSE[1])
stack(core, M2, M5, WEST, RFG_BUS[0], ROW_END, RFG_BUS[1])
stack(core, M3, M5, WEST, VCG_BUS[0], ROW_END, VCG_BUS[1])
box(core, TM1, WEST, VCG_TM1[0], ROW_END, VCG_TM1[1])
cuts(core, TV1, WEST, VCG_BUS[0] + 0.1, ROW_END, VCG_BUS[1] - 0.42, (0.42, 0))
box(core, TM1, WEST, VSS_TM1[0], ROW_END, VSS_TM1[1])
box(core, TM2, WEST, VSS_TM2[0], ROW_END, VSS_TM2[1])
ground_tv2 = cuts(core, TV2, WEST, VSS_TM1[0] + 0.5, ROW_END, VSS_TM2[1] - 0.5, (0.5, 0))
box(core, TM1, -1.0, DRN_TM1[0], ROW_END, DRN_TM1[1])
box(core, TM2, -1.0, DRN_TM2[0], ROW_END, DRN_TM2[1])

# cascode gate bypass, a column of two capacitors over the resistor parts for every five units
cap = pcell("cmim", w=um(CBYPASS["w"]), l=um(CBYPASS["l"]))
side = CBYPASS["w"]
part = pcell("rppd", w=um(RBYPASS["w"] / BYPASS_PARTS), l=um(RBYPASS["l"]), b=0)
part_south, part_north = shapes_of(part, M1)
plate = shapes_of(cap, TM1)[0].left
cap_top = VCG_TM1[0] - 0.6
cap_bottom = cap_top - 2 * side - 1.2
parts_y = [cap_bottom - 3.0 - 2.2 * n for n in range(BYPASS_PARTS)]
for branch in range(BRANCHES):
    centre = ROW_END / 2 + (branch - (BRANCHES - 1) / 2) * 70.0
    x0, x1 = centre - side / 2, centre + side / 2
    place(core, cap, x0, cap_top - side)
    place(core, cap, x0, cap_bottom)
    box(core, TM1, x0 + plate, cap_top - plate - 0.2, x1 - plate, VCG_TM1[0])
    box(core, TM1, x0 + plate, cap_bottom + side - plate - 0.2, x1 - plate, cap_top - side + plate + 0.2)
    box(core, M5, x0 - 0.6, parts_y[-1] - 1.0, x1 + 0.6, cap_bottom)
    rx = centre - RBYPASS["w"] / BYPASS_PARTS / 2
    riser = (x1 + 1.4, x1 + 5.0)
    # A part's ground head carries its whole current 58 um along to the riser, 4 ohm a part in the head's
    # Metal1 and Metal2 alone, so the head gets Metal2 to Metal4 down to the part below.
    for y in parts_y:
        place(core, part, rx, y)
        stack(core, M1, M5, rx + part_north.left, y + part_north.bottom, rx + part_north.right, y + part_north.top)
        for metal in (M2, M3, M4):
            box(core, metal, rx + part_south.left, y - 1.0, riser[0] + 0.5, y + part_south.top)
        for cut in (VIA2, VIA3):
            cuts(core, cut, rx + part_south.left, y - 1.0, riser[0] - 0.3, y + part_south.top)
        cuts(core, VIA1, rx + part_south.left, y + part_south.bottom, rx + part_south.right, y + part_south.top, (0.05, 0.055))
    stack(core, M2, TM2, riser[0], parts_y[-1] - 1.0, riser[1], parts_y[0] + part_south.top)
    box(core, TM2, sum(riser) / 2 - 10.0, parts_y[-1] - 1.0, sum(riser) / 2 + 10.0, VSS_TM2[1])

# bias generator beside the row, its VG pin level with the VG line, VCG and VSS joined through vertical Metal4 jogs
bias, pins = bias_gen.draw(layout)
bias_x = WEST - 10.0 - bias.dbbox().right
bias_y = sum(VG_LINE) / 2 - pins["VG"][1].center().y
place(core, bias, bias_x, bias_y)
pin_box = {net: pin.moved(pya.DVector(bias_x, bias_y)) for net, (_, pin) in pins.items()}
jogs = {"VCG": (WEST - 7.5, sum(VCG_BUS) / 2), "VSS": (WEST - 5.0, 0.5)}
for net, (x, y) in jogs.items():
    pin = pin_box[net]
    box(core, M3, pin.left, pin.bottom, x + 0.5, pin.top)
    stack(core, M3, M4, x - 0.5, pin.bottom, x + 0.5, pin.top)
    box(core, M4, x - 0.3, y, x + 0.3, pin.center().y)
box(core, M3, pin_box["VG"].left, VG_LINE[0], WEST, VG_LINE[1])
box(core, M3, jogs["VCG"][0] - 0.5, VCG_BUS[0], WEST, VCG_BUS[1])
stack(core, M3, M4, jogs["VCG"][0] - 0.5, VCG_BUS[0], jogs["VCG"][0] + 0.5, VCG_BUS[1])
stack(core, M4, TM1, jogs["VSS"][0] - 1.0, -0.5, jogs["VSS"][0] + 1.0, 1.5)
box(core, TM1, jogs["VSS"][0] - 1.0, VSS_TM1[0], WEST, VSS_TM1[1])

# ports, and the inner nets that benches probe
for net in ("VDD", "VBIAS", "EN", "MODE"):
    pin = pin_box[net]
    box(core, M3, pin.left, pin.bottom, pin.right, pin.top)
    label(core, M3, net, pin.center().x, pin.center().y)
label(core, M2, "RFG", WEST + 0.3, sum(RFG_BUS) / 2)
label(core, TM2, "DRN", ROW_END / 2, DRN_TM2[1] - 1.0)
label(core, TM2, "VSS", ROW_END / 2, VSS_TM2[1] - 1.0)
label(core, M3, "VG", WEST + 0.3, sum(VG_LINE) / 2)
label(core, TM1, "VCG", WEST + 0.5, sum(VCG_TM1) / 2)
for n in (1, 10, 20):
    label(core, M2, f"xcell.x{n}.mid", unit_x[n - 1] + 1.0, sum(MID) / 2)

layout.write(f"{OUT}/pa_core.gds")
outline = core.dbbox()
print(f"pa_core: {outline.width():.1f} um by {outline.height():.1f} um, {outline.area():.0f} um2")


# wire loads
def grover(length, width, thickness):
    """Partial inductance in nH of a flat bar, lengths in um."""
    l, wt = length / 1000, (width + thickness) / 1000
    return 0.2 * l * (math.log(2 * l / wt) + 0.5 + 0.2235 * wt / l)


def grover_mutual(length, distance):
    """Mutual inductance in nH of two parallel filaments of one length, lengths in um."""
    ratio = length / distance
    return 0.2 * length / 1000 * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + ratio ** -2) + 1 / ratio)


# Each port sits at the middle of its bus, and the units draw their current evenly along it. A half then
# carries a current that falls linearly to zero, which stores the energy of a third of its length at full
# current, and the two halves are in parallel, so the bus counts a sixth of one half's inductance and
# resistance. The inductance is the TopMetal2 strip's alone, without the TopMetal1 strip below it.
half = ROW_END / 2
buses = {"drain": (DRN_TM2, DRN_TM1, Counter()), "ground": (VSS_TM2, VSS_TM1, Counter({TV2: ground_tv2}))}
wires = {}
for name, (upper, lower, shared) in buses.items():
    inductance = grover(half, upper[1] - upper[0], THICKNESS[TM2]) / 6
    per_um = 1 / ((upper[1] - upper[0]) / SHEET[TM2] + (lower[1] - lower[0]) / SHEET[TM1])
    resistance = per_um * half / 6
    resistance += sum(CUT_OHMS[cut] / (count * UNITS) for cut, count in path[name].items())
    resistance += sum(CUT_OHMS[cut] / count for cut, count in shared.items())
    wires[name] = (inductance, resistance)
    print(f"{name} path: {inductance * 1000:.2f} pH, {resistance * 1000:.2f} mohm")

# The two buses run side by side from the same middle and carry the units' current out and back, so their
# mutual inductance (of the centre lines, taken by the same sixth) is written as a coupling. Without it
# the ground inductance that the input and output loops share, which sets K near 4.8 and 9 GHz, is doubled.
spacing = sum(DRN_TM2) / 2 - sum(VSS_TM2) / 2
selfs = [grover(half, bus[1] - bus[0], THICKNESS[TM2]) for bus in (DRN_TM2, VSS_TM2)]
coupling = grover_mutual(half, spacing) / math.sqrt(selfs[0] * selfs[1])
print(f"bus coupling: {coupling:.3f} at {spacing:.1f} um")

with open(f"{OUT}/pa_core_wires.spice", "w") as deck:
    deck.write("* written by layout/pa_core.py (make layout) from the drawn drain and ground buses\n")
    deck.write("* kbus is the estimated coupling of the two buses, a parameter so that benches can set it to 0\n")
    deck.write(f".param kbus={coupling:.3f}\n")
    deck.write(".subckt pa_core_wires ARRAY_DRN DRN ARRAY_VSS VSS\n")
    for name, port, array in (("drain", "DRN", "ARRAY_DRN"), ("ground", "VSS", "ARRAY_VSS")):
        inductance, resistance = wires[name]
        deck.write(f"L{name} {port} {name}_wire {inductance:.4f}n\n")
        deck.write(f"R{name} {name}_wire {array} {resistance:.5f}\n")
    deck.write("Kbuses Ldrain Lground {kbus}\n")
    deck.write(".ends\n")

# picture
view = pya.LayoutView()
view.load_layout(f"{OUT}/pa_core.gds", 0)
view.load_layer_props(f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image("doc/figures/pa_core_layout.png", 1200, round(1200 * outline.height() / outline.width()))
