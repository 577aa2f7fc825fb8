from collections import defaultdict

import pya

# kept and cut fingers of each replica feed, as in cells/bias_gen.spice
MIRROR_KEPT, MIRROR_CUT = 9, 9
VT_KEPT, VT_CUT = 12, 11
SUPPLY_KEPT, SUPPLY_CUT = 6, 6

LAYER = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
GRID = 0.005
PITCH = 0.6  # tracks of 0.3 um
GAP = 0.8

# channel spines, west to east, with their widths
SPINES = [
    ("VSS", 1.0), ("VBIAS", 1.0), ("VDD", 0.6), ("EN", 0.3), ("MODE", 0.3), ("en_bar", 0.3), ("en_buf", 0.3),
    ("mode_bar", 0.3), ("mode_buf", 0.3), ("ngate", 0.3), ("pgate", 0.3), ("pgate_mode", 0.3), ("rsource", 0.3),
    ("kick", 0.3), ("pvt", 0.3), ("pvt_mode", 0.3), ("follow", 0.3), ("vth", 0.3), ("psupply", 0.3),
    ("psupply_mode", 0.3), ("sensed", 0.3), ("divider_foot", 0.3), ("sink", 0.3), ("pmaster", 0.3),
    ("clamp", 0.3), ("VCG", 0.6), ("tap", 1.0), ("VG", 1.0),
]


def snap(value):
    return round(value / GRID) * GRID


def spread(counts):
    """Labels spread evenly along a line that mirrors about its middle, with the odd ones out in the middle."""
    slots = sorted(((index + 0.5) / (count // 2), order, label)
                   for order, (label, count) in enumerate(counts) for index in range(count // 2))
    left = [label for _, _, label in slots]
    return left + [label for label, count in counts if count % 2] + left[::-1]


def mirror_group(references, gate, kept, cut):
    """Gate and strip nets of a mirror group, finger by finger. Two fingers share each drain, the references'
    pairs sit mirrored among the feed's pairs, kept and cut feed fingers alternate, and a dummy closes each end."""
    feed = iter(spread([(gate, kept), (gate + "_mode", cut)]))
    gates, strips = ["VBIAS"], ["VBIAS", "VBIAS"]
    pairs = [(drain, count // 2) for drain, count in references] + [("VG", (kept + cut) // 2)]
    for drain in spread(pairs):
        gates += [next(feed), next(feed)] if drain == "VG" else [gate, gate]
        strips += [drain, "VBIAS"]

    # An odd feed leaves one finger whose drain ends the diffusion, so that end's dummy sits wholly on VG.
    if (kept + cut) % 2:
        gates += [next(feed), "VG"]
        strips += ["VG", "VG"]
    else:
        gates.append("VBIAS")
        strips.append("VBIAS")
    return gates, strips


class Row:
    """Devices on one baseline, with gate tracks above them and strip tracks and the body tie below them.
    The tie of every row keeps each device within the 20 um of LU.a and LU.b."""

    def __init__(self, top, height, gates, strips, tie=None):
        self.height, self.tie = height, tie
        self.y0 = snap(top - 1.1 - PITCH * (len(gates) - 1) - height)
        self.gate = {net: self.y0 + height + 0.95 + PITCH * index for index, net in enumerate(gates)}
        self.strip = {net: self.y0 - 0.75 - PITCH * index for index, net in enumerate(strips)}
        self.tie_y = self.y0 - 0.75 - PITCH * len(strips) - 0.8
        self.bottom = self.tie_y - 0.6 if tie else self.y0 - 0.6 - PITCH * len(strips)


class Block:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("bias_gen")
        self.pcells = {}
        self.tracks = defaultdict(list)  # (y, net, half height): x of each Via1
        self.ends = defaultdict(list)  # net: y of what lands on its spine

    def box(self, layer, x0, y0, x1, y1):
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(box)
        return box

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, x0, y0, x1, y1, size=0.19, space=0.29):
        columns = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
        rows = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def place(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            values = {k: f"{round(v, 4):g}u" if isinstance(v, float) else str(v) for k, v in params.items()}
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", values)
            if self.pcells[key] is None:
                raise RuntimeError(f"SG13_dev has no PCell {name}; KLAYOUT_PATH must name the kit's klayout folder")
        self.cell.insert(pya.DCellInstArray(self.pcells[key].cell_index(), pya.DTrans(snap(x), snap(y))))

    def via1(self, x, y, net, half=0.15):
        self.square("Via1", x, y, 0.19)
        self.tracks[(snap(y), net, half)].append(x)

    def drop(self, x, y, net, top, size=1.0):
        """Pads and cuts from Metal3 up to Metal5, and TopVia1 above them if top is TopMetal1."""
        self.square("Metal3", x, y, size)
        for metal, cut in (("Metal4", "Via3"), ("Metal5", "Via4")):
            self.square(metal, x, y, size)
            self.cuts(cut, x - size / 2 + 0.05, y - size / 2 + 0.05, x + size / 2 - 0.05, y + size / 2 - 0.05)
        if top == "TopMetal1":
            self.square("TopVia1", x, y, 0.42)
        self.ends[net].append(y)

    def mos(self, row, x, pcell, finger, length, gates, strips):
        """A device with the net of each gate finger and of each strip. Returns the east end of its active."""
        if len(strips) != len(gates) + 1:
            raise ValueError(f"{len(gates)} fingers take {len(gates) + 1} strips, not {len(strips)}")
        self.place(pcell, x, row.y0, w=finger * len(gates), l=length, ng=len(gates))
        pitch = length + 0.38
        for index, net in enumerate(strips):
            centre = x + 0.15 + index * pitch
            if net == row.tie:
                self.box("Metal1", centre - 0.105, row.tie_y + 0.5, centre + 0.105, row.y0 + 0.1)
            else:
                self.box("Metal1", centre - 0.105, row.strip[net] - 0.145, centre + 0.105, row.y0 + 0.1)
                self.via1(centre, row.strip[net], net)

        # contacted poly heads
        top = row.y0 + finger
        half = max(length, 0.3) / 2
        for index, net in enumerate(gates):
            centre = x + 0.34 + length / 2 + index * pitch
            self.box("GatPoly", centre - half, top + 0.15, centre + half, top + 0.5)
            self.square("Cont", centre, top + 0.35, 0.16)
            self.box("Metal1", centre - 0.105, top + 0.22, centre + 0.105, row.gate[net] + 0.145)
            self.via1(centre, row.gate[net], net)
        return x + len(gates) * pitch + 0.3

    def tie(self, row, x0, x1):
        self.place("ptap1" if row.tie == "VSS" else "ntap1", x0, row.tie_y, w=x1 - x0, l=1.0)
        count = max(2, int((x1 - x0) / 2.0))
        for index in range(count):
            self.via1(x0 + 0.5 + index * (x1 - x0 - 1.0) / (count - 1), row.tie_y + 0.5, row.tie, half=0.3)

    def substrate_tie(self, row, x):
        self.place("ptap1", x, row.tie_y, w=1.0, l=1.0)
        self.box("Metal1", x + 0.395, row.tie_y + 0.5, x + 0.605, row.strip["VSS"] + 0.145)
        self.via1(x + 0.5, row.strip["VSS"], "VSS")

    def well(self, row, x0, x1, margin=0.6):
        self.box("NWell", x0, row.tie_y - 0.4, x1, row.y0 + row.height + margin)

    def thick(self, row, x0, x1):
        self.box("ThickGateOx", x0 - 0.7, row.y0 - 0.7, x1 + 0.7, row.y0 + row.height + 0.7)

    def meander(self, row, x, width, parts, nets):
        """rppd segments in series, joined at alternate ends. Each part is a resistor of (segments, length),
        and nets names the first end, the joints between parts and the last end. Returns the east end."""
        lengths = []
        for count, length in parts:
            piece = snap(length / count)
            lengths += [piece] * (count - 1) + [round(length - piece * (count - 1), 4)]
        pitch = width + 1.0
        heads = []
        for index, length in enumerate(lengths):
            left = x + index * pitch
            self.place("rppd", left, row.y0, w=width, l=length, b=0, ps=0.18)
            heads.append(((left + 0.02, row.y0 - 0.43, left + width - 0.02, row.y0 - 0.13),
                          (left + 0.02, row.y0 + length + 0.13, left + width - 0.02, row.y0 + length + 0.43)))

        def land(head, net, up):
            centre = (head[0] + head[2]) / 2
            y = row.gate[net] if up else row.strip[net]
            self.box("Metal1", centre - 0.105, head[1] + 0.1, centre + 0.105, y + (0.145 if up else -0.145))
            self.via1(centre, y, net)

        land(heads[0][0], nets[0], False)
        joints = [sum(count for count, _ in parts[:index + 1]) - 1 for index in range(len(parts) - 1)]
        for index in range(len(heads) - 1):
            up = index % 2 == 0
            one, other = heads[index][up], heads[index + 1][up]
            link = (one[0], min(one[1], other[1]), other[2], max(one[3], other[3]))
            self.box("Metal1", *link)
            if index in joints:
                land(link, nets[joints.index(index) + 1], up)
        last = len(heads) - 1
        land(heads[last][last % 2 == 0], nets[-1], last % 2 == 0)
        return x + len(heads) * pitch - 1.0

    def finish(self, spines):
        """Metal2 tracks east to their spines, and the Metal3 spines over all that lands on them."""
        reach = defaultdict(list)
        for (y, net, half), places in self.tracks.items():
            if net not in spines:
                self.box("Metal2", min(places) - 0.3, y - half, max(places) + 0.3, y + half)
                continue
            centre, width = spines[net]
            self.box("Metal2", min(places) - 0.3, y - half, centre + width / 2 + 0.1, y + half)
            self.cuts("Via2", centre - width / 2 + 0.05, y - half + 0.05, centre + width / 2 - 0.05, y + half - 0.05)
            reach[net].append(y)
        for net, (centre, width) in spines.items():
            if ys := reach[net] + self.ends[net]:
                self.box("Metal3", centre - width / 2, min(ys) - 0.6, centre + width / 2, max(ys) + 0.6)


def draw(layout):
    block = Block(layout)

    # rows, top down
    upper = Row(-2.5, 8.0, ["mode_bar", "mode_buf", "pvt", "pvt_mode", "psupply", "psupply_mode", "VBIAS", "VG"],
                ["pvt", "pvt_mode", "follow", "VG", "psupply", "psupply_mode", "VSS"], "VBIAS")
    lower = Row(upper.bottom - 1.0, 4.0,
                ["mode_bar", "mode_buf", "pgate", "pgate_mode", "VBIAS", "VG", "EN", "en_bar", "MODE", "en_buf"],
                ["pgate", "pgate_mode", "ngate", "VG", "en_bar", "en_buf", "mode_bar", "mode_buf", "pvt", "psupply",
                 "kick", "VSS"], "VBIAS")
    first = Row(lower.bottom - 1.5, 5.0, ["ngate", "vth", "kick", "en_bar", "EN", "MODE", "mode_bar"],
                ["rsource", "pgate", "ngate", "follow", "pvt", "kick", "en_bar", "en_buf", "mode_bar", "mode_buf"],
                "VSS")
    second = Row(first.bottom - 1.0, 5.0, ["ngate", "follow", "vth", "en_bar", "en_buf"],
                 ["rsource", "pgate", "ngate", "vth", "pvt", "sink", "clamp", "follow", "sensed", "psupply", "VG"],
                 "VSS")
    thick_n = Row(second.bottom - 1.5, 10.0, ["en_buf", "tap", "clamp", "en_bar"],
                  ["divider_foot", "sensed", "sink", "pmaster", "VCG"], "VSS")
    thick_p = Row(thick_n.bottom - 2.0, 10.0, ["pmaster"], ["pmaster", "VCG"], "VDD")
    resistors = Row(thick_p.bottom - 1.0, 20.0, ["tap", "VCG", "rsource", "vth"],
                    ["VDD", "divider_foot", "clamp", "VSS"])

    # rail decoupling resistor, its upper head stacked up to the capacitors' bottom plates
    block.place("rppd", 0.5, -1.0, w=40.0, l=0.5, b=0, ps=0.18)
    for index in range(20):
        block.via1(1.5 + index * 1.95, -1.28, "VSS")
    head = (0.52, -0.37, 40.48, -0.07)
    for metal, cut in (("Metal2", "Via1"), ("Metal3", "Via2"), ("Metal4", "Via3"), ("Metal5", "Via4")):
        block.box(metal, *head)
        block.cuts(cut, head[0] + 0.05, head[1] + 0.055, head[2] - 0.05, head[3] - 0.055)

    # threshold reference and supply sense mirrors, with their mode switches at the outer ends
    row = upper
    block.substrate_tie(row, 0.0)
    block.mos(row, 1.5, "nmos", 1.0, 0.13, ["mode_buf"], ["pvt", "pvt_mode"])
    x = block.mos(row, 3.5, "pmos", 1.0, 0.13, ["mode_bar", "mode_buf"], ["pvt", "pvt_mode", "VBIAS"]) + GAP
    threshold = mirror_group([("pvt", 4), ("follow", 4)], "pvt", VT_KEPT, VT_CUT)
    supply = mirror_group([("psupply", 4)], "psupply", SUPPLY_KEPT, SUPPLY_CUT)
    x = block.mos(row, x, "pmos", 8.0, 1.0, *threshold) + 1.0
    x = block.mos(row, x, "pmos", 8.0, 1.0, *supply) + GAP
    x = block.mos(row, x, "pmos", 1.0, 0.13, ["mode_buf", "mode_bar"], ["VBIAS", "psupply_mode", "psupply"])
    block.tie(row, 3.4, x)
    block.well(row, 3.0, x + 0.5)
    x = block.mos(row, x + 1.0, "nmos", 1.0, 0.13, ["mode_buf"], ["psupply_mode", "psupply"])
    block.substrate_tie(row, x + 0.5)

    # constant-gm reference mirror, then the PMOS of the buffers, rail switches and start-up
    row = lower
    block.substrate_tie(row, 0.0)
    block.mos(row, 1.5, "nmos", 1.0, 0.13, ["mode_buf"], ["pgate", "pgate_mode"])
    x = block.mos(row, 3.5, "pmos", 1.0, 0.13, ["mode_bar", "mode_buf"], ["pgate", "pgate_mode", "VBIAS"]) + GAP
    constant_gm = mirror_group([("pgate", 4), ("ngate", 4)], "pgate", MIRROR_KEPT, MIRROR_CUT)
    x = block.mos(row, x, "pmos", 4.0, 1.0, *constant_gm) + 1.0
    x = block.mos(row, x, "pmos", 1.0, 0.13, ["EN"], ["VBIAS", "en_bar"]) + GAP
    x = block.mos(row, x, "pmos", 2.0, 0.13, ["en_bar"], ["VBIAS", "en_buf"]) + GAP
    x = block.mos(row, x, "pmos", 1.0, 0.13, ["MODE", "mode_bar"], ["mode_bar", "VBIAS", "mode_buf"]) + GAP
    x = block.mos(row, x, "pmos", 1.0, 0.13, ["en_buf", "en_buf"], ["pgate", "VBIAS", "pvt"]) + GAP
    x = block.mos(row, x, "pmos", 1.0, 0.13, ["en_buf"], ["VBIAS", "psupply"]) + GAP
    x = block.mos(row, x, "pmos", 0.5, 10.0, ["en_bar"], ["VBIAS", "kick"])
    block.tie(row, 3.4, x)
    block.well(row, 3.0, x + 0.5)

    # constant-gm NMOS pair in islands of two unit fingers, the same pattern in both rows
    for row in (first, second):
        x = 0.5
        for device in ("XMref2", "XMref2", "XMref1", "XMref2", "XMref2"):
            strips = ["rsource", "pgate", "rsource"] if device == "XMref2" else ["VSS", "ngate", "VSS"]
            x = block.mos(row, x, "nmos", 4.0, 2.0, ["ngate", "ngate"], strips) + 0.6
    pair_end = x - 0.6 + GAP

    # threshold reference, start-up and the NMOS of the buffers
    row = first
    x = block.mos(row, pair_end, "nmos", 5.0, 2.0, ["vth"] * 6, ["VSS", "follow"] * 3 + ["VSS"]) + GAP
    x = block.mos(row, x, "nmos", 1.0, 4.0, ["ngate"], ["VSS", "pvt"]) + GAP
    x = block.mos(row, x, "nmos", 2.0, 1.0, ["ngate"], ["VSS", "kick"]) + GAP
    x = block.mos(row, x, "nmos", 1.0, 0.5, ["kick"], ["ngate", "pgate"]) + GAP
    x = block.mos(row, x, "nmos", 0.5, 0.13, ["en_bar"], ["kick", "VSS"]) + GAP
    x = block.mos(row, x, "nmos", 0.5, 0.13, ["EN"], ["VSS", "en_bar"]) + GAP
    x = block.mos(row, x, "nmos", 1.0, 0.13, ["en_bar"], ["VSS", "en_buf"]) + GAP
    x = block.mos(row, x, "nmos", 0.5, 0.13, ["MODE", "mode_bar"], ["mode_bar", "VSS", "mode_buf"])
    block.tie(row, 0.0, x + 0.5)

    # threshold reference follower, sinks and switches
    row = second
    x = block.mos(row, pair_end, "nmos", 5.0, 0.5, ["follow"] * 32, ["vth", "pvt"] * 16 + ["vth"]) + GAP
    x = block.mos(row, x, "nmos", 4.0, 2.0, ["ngate"] * 3, ["VSS", "sink"] * 2) + GAP
    x = block.mos(row, x, "nmos", 4.0, 2.0, ["ngate", "vth"], ["VSS", "clamp", "VSS"]) + GAP
    x = block.mos(row, x, "nmos", 1.0, 0.13, ["en_bar", "en_bar"], ["ngate", "VSS", "follow"]) + GAP
    x = block.mos(row, x, "nmos", 4.0, 0.13, ["en_buf"], ["sensed", "psupply"]) + GAP
    x = block.mos(row, x, "nmos", 2.0, 0.13, ["en_bar"], ["VSS", "VG"])
    block.tie(row, 0.0, x + 0.5)

    # supply sense and cascode-gate NMOS
    row = thick_n
    x = block.mos(row, 1.0, "nmosHV", 10.0, 0.45, ["en_buf"] * 2, ["VSS", "divider_foot", "VSS"]) + 1.0
    x = block.mos(row, x, "nmosHV", 4.0, 2.0, ["tap"] * 4, ["VSS", "sensed"] * 2 + ["VSS"]) + 1.0
    x = block.mos(row, x, "nmosHV", 10.0, 0.45, ["en_buf"], ["sink", "pmaster"]) + 1.0
    x = block.mos(row, x, "nmosHV", 5.0, 0.45, ["clamp"] * 16, ["VSS", "VCG"] * 8 + ["VSS"]) + 1.0
    x = block.mos(row, x, "nmosHV", 2.0, 0.45, ["en_bar"], ["VSS", "VCG"])
    block.thick(row, 1.0, x)
    block.tie(row, 0.0, x + 0.5)

    # cascode-gate source, in a well of its own on VDD
    row = thick_p
    x = block.mos(row, 2.0, "pmosHV", 10.0, 0.5, ["pmaster"] * 4, ["VDD", "pmaster"] * 2 + ["VDD"]) + 1.0
    x = block.mos(row, x, "pmosHV", 10.0, 0.5, ["pmaster"] * 40, ["VDD", "VCG"] * 20 + ["VDD"])
    block.thick(row, 2.0, x)
    block.tie(row, 2.0, x)
    block.well(row, 1.0, x + 1.0, margin=0.9)

    # supply divider, clamp and cascode-gate pull-down, and the two reference resistors
    row = resistors
    x = block.meander(row, 1.0, 0.5, [(9, 171.0), (11, 213.5)], ["VDD", "tap", "divider_foot"]) + 1.5
    x = block.meander(row, x, 0.5, [(5, 90.0), (15, 300.0)], ["clamp", "VCG", "VSS"]) + 1.5
    x = block.meander(row, x, 1.0, [(1, 9.0)], ["VSS", "rsource"]) + 1.5
    block.meander(row, x, 1.0, [(1, 18.0)], ["VSS", "vth"])

    # channel
    spines, x = {}, snap(block.cell.dbbox().right + 1.5)
    for net, width in SPINES:
        spines[net] = (x + width / 2, width)
        x += width + 0.3

    # MIM capacitors over the rows: the rail decoupling pair west, VG and the divider tap east, 1.83 um
    # apart so that bottom plates of two nets keep their space
    side = 56.57
    edge = max(x + 1.0, 0.6 + side + 1.83 + 50.0)
    block.place("cmim", 0.6, -0.6 - side, w=side, l=side)
    block.place("cmim", 0.6, -1.2 - 2 * side, w=side, l=side)
    block.place("cmim", edge - 50.0, -50.6, w=50.0, l=50.0)
    block.place("cmim", edge - 36.0, -91.0, w=36.0, l=36.0)

    # The PCell's top plate sits 0.36 to 0.57 um inside its MIM, so straps reach 1.5 um into the plates.
    # A strap keeps 1.64 um from other plates (TM1.b) and 0.6 um from other MIMs (MIM.e).
    vbias, vg, tap, vss = (spines[net][0] for net in ("VBIAS", "VG", "tap", "VSS"))
    block.box("TopMetal1", 20.0, -1.2 - side - 1.5, 40.0, -0.6 - side + 1.5)
    block.box("TopMetal1", 20.0, -2.5, 40.0, 2.6)
    block.box("TopMetal1", 20.0, 0.7, vbias + 0.9, 2.6)
    block.drop(vbias, 1.65, "VBIAS", "TopMetal1")
    block.box("TopMetal1", vg - 0.9, -53.4, vg + 0.9, -49.0)
    block.drop(vg, -52.6, "VG", "TopMetal1")
    block.box("TopMetal1", tap - 0.9, -93.8, tap + 0.9, -89.4)
    block.drop(tap, -93.0, "tap", "TopMetal1")
    block.drop(vss, -30.0, "VSS", "Metal5")
    block.drop(vss, -75.0, "VSS", "Metal5")

    # pins: those that the core joins at the east edge, the others at the top of their spines
    pins = {}
    for net, y in (("VG", -20.0), ("VSS", -23.0), ("VCG", -26.0)):
        centre, width = spines[net]
        block.box("Metal4", centre - width / 2, y - 0.25, edge, y + 0.25)
        block.cuts("Via3", centre - width / 2 + 0.05, y - 0.2, centre + width / 2 - 0.05, y + 0.2)
        block.cuts("Via3", edge - 0.95, y - 0.2, edge - 0.05, y + 0.2)
        pins[net] = block.box("Metal3", edge - 1.0, y - 0.25, edge, y + 0.25)
        block.ends[net].append(y)
    for net in ("VDD", "VBIAS", "EN", "MODE"):
        centre, width = spines[net]
        pins[net] = pya.DBox(centre - width / 2, 1.6, centre + width / 2, 2.6)
        block.ends[net].append(2.0)
    block.finish(spines)
    layer = pya.LayerInfo(*LAYER["Metal3"])
    return block.cell, {net: (layer, pin) for net, pin in pins.items()}


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    cell, _ = draw(layout)
    layout.write("build/layout/bias_gen.gds")
    box = cell.dbbox()
    print(f"bias_gen: {box.width():.2f} um by {box.height():.2f} um")


if __name__ == "__main__":
    main()
