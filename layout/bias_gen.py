import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN, LABEL = 2, 25

# model: PCell, p-type, thick oxide, least length
MOS = {
    "sg13_lv_nmos": ("nmos", False, False, 0.13),
    "sg13_lv_pmos": ("pmos", True, False, 0.13),
    "sg13_hv_nmos": ("nmosHV", False, True, 0.45),
    "sg13_hv_pmos": ("pmosHV", True, True, 0.40),
}

# um
BAR = 0.26
BAR_GAP = 0.22
STRAP = 0.3
PITCH = 0.6
STEP = 0.1
VIA = 0.19
PAD = 0.5  # 0.3 by 0.5 um pads for the least Metal2 and Metal3 area (M2.d)
TRACK = 0.3
PORT_TRACK = 1.0
TRACK_GAP = 0.4
ROW_GAP = 2.6
TILE_GAP = 0.8
GROUP_GAP = 3.5  # wells of two nets 1.8 um apart (NW.b1) beyond 0.62 um of well around each group
TALL = 14.0  # a device taller than this gets a tie on both sides, since LU.a and LU.b allow 20 um to a tie
RING = 1.5
STRAP_EVERY = 10.0  # a strap every 10 um keeps the current and drop of the Metal1 bars small
SEGMENT = 20.0
MIM_MAX = 75.0
MIM_SPACE = 2.0

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def snap(value):
    return round(value / GRID) * GRID


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def microns(text):
    return round(number(text) * 1e6, 6)


def pcell_length(um):
    return f"{round(um, 4):g}u"


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    params: dict


def statements(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = re.split(r"\s[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(path, omit=()):
    omitted = {name.lower() for name in omit}
    name, ports, devices, dropped = None, None, [], []
    for line in statements(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name, ports = words[1], [word for word in words[2:] if "=" not in word]
        elif head == ".ends":
            break
        elif ports is not None and head.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            device = Device(words[0], positional[-1].lower(), positional[:-1], params)
            (dropped if head in omitted else devices).append(device)
        elif ports is not None:
            raise ValueError(f"{path}: no drawing for the line {line!r}")
    if ports is None:
        raise ValueError(f"{path} holds no subcircuit")
    return name, ports, devices, dropped


def schematic_without(path, omit, out):
    omitted = {name.lower() for name in omit}
    kept, skipping = [], False
    for line in Path(path).read_text().splitlines():
        if not line.startswith("+"):
            words = line.split()
            skipping = bool(words) and words[0].lower() in omitted
        if not skipping:
            kept.append(line)
    Path(out).write_text("\n".join(kept) + "\n")


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.indexes = {name: layout.layer(*pair) for name, pair in LAYER.items()}

    def box(self, layer, x0, y0, x1, y1):
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.indexes[layer]).insert(box)
        return box

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, x, y):
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(snap(x), snap(y))))


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the library SG13_dev has no PCell {name}; KLAYOUT_PATH must name the kit's klayout folder")
    return cell


def shapes_of(cell, layer):
    index = cell.layout().find_layer(*LAYER[layer])
    if index is None:
        return []
    found, shapes = set(), cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_box() or shapes.shape().is_polygon():
            box = shapes.shape().dbbox().transformed(shapes.dtrans())
            found.add((round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)))
        shapes.next()
    return [pya.DBox(*box) for box in sorted(found)]


@dataclass
class Terminal:
    net: str
    bar: pya.DBox  # Metal1 in the tile's frame where its straps land
    straps: int = 1


@dataclass
class Tile:
    name: str
    core: pya.DBox
    terminals: list
    draw: object  # draw(drawing, x, y, width)
    stretch: bool = True  # bars follow the width
    placed: pya.DBox = None


def straps_for(length):
    return max(1, int(length // STRAP_EVERY))


def mos_tile(layout, device):
    pcell_name, p_type, thick, least = MOS[device.model]
    w, l = microns(device.params["w"]), microns(device.params["l"])
    fingers = int(number(device.params.get("ng", "1")))
    finger = w / fingers
    if l < least - 1e-6:
        raise ValueError(f"{device.name}: l = {l:g} um is under the least {least:g} um of {device.model}")
    if finger < 0.15 or (finger < 0.3 and abs(finger / 0.01 - round(finger / 0.01)) > 1e-6):
        raise ValueError(f"{device.name}: the kit's PCell draws a finger of {finger:.4g} um broken")
    cell = pcell(layout, pcell_name, {"w": pcell_length(w), "l": pcell_length(l), "ng": str(fingers)})
    strips = [box for box in shapes_of(cell, "Metal1") if abs(box.bottom) < 1e-3 and abs(box.height() - finger) < 1e-3]
    gates = shapes_of(cell, "GatPoly")
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{device.name}: the PCell drew {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    source_bar = (finger + BAR_GAP, finger + BAR_GAP + BAR)
    drain_bar = (-BAR_GAP - BAR, -BAR_GAP)
    gate_bar = (drain_bar[0] - BAR_GAP - BAR, drain_bar[0] - BAR_GAP)
    core = pya.DBox(0, gate_bar[0] - 0.02, 0, source_bar[1])
    for box in strips + gates + shapes_of(cell, "Activ") + shapes_of(cell, "pSD"):
        core += pya.DBox(box.left, core.bottom, box.right, core.top)

    def draw(drawing, x, y, width):
        left, right = x + core.left, x + core.left + width
        drawing.place(cell, x, y)
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                drawing.box("Metal1", x + strip.left, y + finger - 0.1, x + strip.right, y + source_bar[1])
            else:
                drawing.box("Metal1", x + strip.left, y + drain_bar[0], x + strip.right, y + 0.1)
        drawing.box("Metal1", left, y + source_bar[0], right, y + source_bar[1])
        drawing.box("Metal1", left, y + drain_bar[0], right, y + drain_bar[1])

        # gate fingers joined under the drain bar
        for gate in gates:
            drawing.box("GatPoly", x + gate.left, y + gate_bar[0], x + gate.right, y + gate.bottom + 0.02)
        drawing.box("GatPoly", left, y + gate_bar[0] - 0.02, right, y + gate_bar[1] + 0.02)
        drawing.box("Metal1", left, y + gate_bar[0], right, y + gate_bar[1])
        contact = left + 0.1
        while contact + 0.16 <= right - 0.1 + 1e-6:
            drawing.box("Cont", contact, y + gate_bar[0] + 0.05, contact + 0.16, y + gate_bar[1] - 0.05)
            contact += 0.36

    def bar(low, high):
        return pya.DBox(core.left, low, core.right, high)

    span = core.width()
    terminals = [Terminal(device.nodes[2], bar(*source_bar), straps_for(span)),
                 Terminal(device.nodes[0], bar(*drain_bar), straps_for(span)),
                 Terminal(device.nodes[1], bar(*gate_bar), 1)]
    return Tile(device.name, core, terminals, draw)


def resistor_tile(layout, device):
    w, l = microns(device.params["w"]), microns(device.params["l"])
    bends = int(number(device.params.get("b", "0")))
    space = microns(device.params.get("ps", "0.18u"))
    if w < 0.5 or l < 0.5:
        raise ValueError(f"{device.name}: an rppd must be at least 0.5 um wide and long")
    if bends and bends % 2 == 0 and space >= 0.4:
        raise ValueError(f"{device.name}: the kit's PCell draws an even b with ps of 0.4 um or more broken")

    # a long straight rppd is drawn as equal segments in series, which LVS merges back into one
    count = 1 if bends else max(1, math.ceil(l / SEGMENT - 1e-9))
    lengths = [snap(l / count)] * (count - 1)
    lengths.append(round(l - sum(lengths), 4))
    params = {"w": pcell_length(w), "b": str(bends), "ps": pcell_length(space)}
    cells = {length: pcell(layout, "rppd", params | {"l": pcell_length(length)}) for length in set(lengths)}
    pitch = snap(w + 1.0)
    heads, core = [], pya.DBox()
    for index, length in enumerate(lengths):
        shift = pya.DVector(index * pitch, 0)
        ends = sorted(shapes_of(cells[length], "Metal1"), key=lambda box: (box.bottom, box.left))
        heads.append([box.moved(shift) for box in ends])
        core += cells[length].dbbox().moved(shift)
    if any(len(pair) != 2 for pair in heads):
        raise RuntimeError(f"{device.name}: the rppd PCell drew other than two heads")
    first, last = heads[0][0], heads[-1][1] if count % 2 else heads[-1][0]
    single = count == 1 and bends % 2 == 0

    def draw(drawing, x, y, width):
        for index, length in enumerate(lengths):
            drawing.place(cells[length], x + index * pitch, y)
        for index in range(count - 1):
            one, other = heads[index][1 - index % 2], heads[index + 1][1 - index % 2]
            drawing.box("Metal1", x + one.left, y + one.bottom, x + other.right, y + one.top)
        if single:
            for head in heads[0]:
                drawing.box("Metal1", x + core.left, y + head.bottom, x + core.left + width, y + head.top)

    def bar(head):
        return pya.DBox(core.left, head.bottom, core.right, head.top) if single else head

    terminals = [Terminal(device.nodes[0], bar(first), straps_for(first.width())),
                 Terminal(device.nodes[1], bar(last), straps_for(last.width()))]
    return Tile(device.name, core, terminals, draw, stretch=single)


def tap_tile(layout, kind, net, width):
    cell = pcell(layout, kind, {"w": pcell_length(width), "l": "1u"})

    def draw(drawing, x, y, _width):
        drawing.place(cell, x, y)

    terminal = Terminal(net, shapes_of(cell, "Metal1")[0], straps_for(width / 2))
    return Tile(kind, pya.DBox(0, 0, width, 1.0), [terminal], draw, stretch=False)


@dataclass
class Group:
    kind: str  # nmos, pmos or res
    thick: bool = False
    body: str = ""
    tiles: list = field(default_factory=list)


class Straps:
    def __init__(self):
        self.boxes = []

    def free(self, box):
        grown = box.enlarged(STRAP - 1e-4, STRAP - 1e-4)
        return not any(grown.overlaps(other) for other in self.boxes)

    def add(self, box):
        self.boxes.append(box)


class Row:
    def __init__(self, drawing, above, base, level, straps, used):
        self.drawing, self.above, self.base = drawing, above, base
        self.level, self.straps, self.used = level, straps, used

    def reach(self, y, terminal, place):
        start, end = y + terminal.bar.center().y, self.level(terminal.net)
        return pya.DBox(place - STRAP / 2, min(start, end) - 0.145, place + STRAP / 2, max(start, end) + 0.145)

    def slots(self, tile, x, y, width, partial=False):
        taken, chosen = [], []
        for order, terminal in enumerate(tile.terminals):
            bar = terminal.bar
            low = x + bar.left + VIA / 2 + 0.05
            high = x + (tile.core.left + width if tile.stretch else bar.right) - VIA / 2 - 0.05
            places = [snap(low + step * STEP) for step in range(int((high - low) / STEP + 1e-6) + 1)] or [snap((low + high) / 2)]
            mine = []
            for strap in range(terminal.straps):
                target = low + (strap + 0.5) * (high - low) / terminal.straps + order * PITCH
                for place in sorted(places, key=lambda place: abs(place - target)):
                    apart = all(abs(place - other) >= PITCH - 1e-6 for other in taken)
                    if apart and self.straps.free(self.reach(y, terminal, place)):
                        mine.append(place)
                        taken.append(place)
                        break
                else:
                    if not partial:
                        return None
            if not mine:
                return None
            chosen.append(mine)
        return chosen

    def place(self, tile, x, partial=False):
        y = self.base - tile.core.bottom if self.above else self.base - tile.core.top
        width = max(tile.core.width(), sum(terminal.straps for terminal in tile.terminals) * PITCH)
        while (chosen := self.slots(tile, x - tile.core.left, y, width, partial)) is None:
            if not tile.stretch or width > tile.core.width() + 100:
                raise RuntimeError(f"{tile.name} finds no room for its straps at x = {x:.2f} um")
            width += PITCH
        tile.draw(self.drawing, x - tile.core.left, y, width)
        tile.placed = pya.DBox(x, y + tile.core.bottom, x + width, y + tile.core.top)
        for terminal, places in zip(tile.terminals, chosen):
            for place in places:
                self.strap(y, terminal, place)
        return x + width

    def strap(self, y, terminal, place):
        drawing = self.drawing
        start, end = y + terminal.bar.center().y, self.level(terminal.net)
        box = self.reach(y, terminal, place)
        drawing.square("Via1", place, start, VIA)
        if self.above:
            drawing.box("Metal2", box.left, box.bottom, box.right, box.top)
            drawing.square("Via2", place, end, VIA)
        else:
            for metal, via in (("Metal2", "Via2"), ("Metal3", "Via3")):
                drawing.box(metal, place - STRAP / 2, start - PAD / 2, place + STRAP / 2, start + PAD / 2)
                drawing.square(via, place, start, VIA)
            drawing.box("Metal4", box.left, box.bottom, box.right, box.top)
            drawing.square("Via3", place, end, VIA)
        self.straps.add(box)
        self.used[terminal.net].append(place)


def stack_down(drawing, x, y, straps):
    drawing.square("Via4", x, y, VIA)
    straps.add(drawing.box("Metal4", x - STRAP / 2, y - PAD / 2, x + STRAP / 2, y + PAD / 2))
    drawing.square("Via3", x, y, VIA)


def place_capacitors(layout, drawing, capacitors, centre, level, straps, used):
    share = {}
    for device, _, _ in capacitors:
        share[device.nodes[0]] = share.get(device.nodes[0], 0) + 1
    capacitors = sorted(capacitors, key=lambda entry: (share[entry[0].nodes[0]], entry[0].nodes[0]))
    cells = [pcell(layout, "cmim", {"w": pcell_length(w), "l": pcell_length(l)}) for _, w, l in capacitors]
    plates = [shapes_of(cap, "TopMetal1")[0] for cap in cells]

    # TopMetal1 may not cross a MIM edge (MIM.e), so a top plate goes up to TopMetal2 and down again in a
    # column beside its MIM, which a neighbour of the same net shares. The PCell's plate is not always
    # 0.55 um inside the MIM, so the column keeps off the plate itself.
    x, column = 1.0, None
    for index, ((device, w, l), cap) in enumerate(zip(capacitors, cells)):
        top_net, bottom_net = device.nodes[0], device.nodes[1]
        if column is not None and column[1] != top_net:
            column = None
        x = snap(x)
        y = snap(centre - l / 2)
        drawing.place(cap, x, y)
        plate = plates[index].moved(pya.DVector(x, y))
        track = level(top_net)
        shared = column is not None
        if shared:
            side, edge = -1, plate.left
        else:
            side, edge = 1, plate.right
            column = (snap(max(x + w + 0.6, plate.right + 1.64) + 1.0), top_net)
            drawing.square("TopVia1", column[0], track, 0.42)
            drawing.square("Metal5", column[0], track, 0.62)
            stack_down(drawing, column[0], track, straps)
            used[top_net].append(column[0])
        join = min(max(track + 1.5, plate.bottom + 0.95), plate.top - 0.95)
        drawing.square("TopVia2", edge - side * 0.95, join, 0.9)
        drawing.square("TopVia2", column[0], join, 0.9)
        drawing.box("TopMetal2", edge - side * 1.95, join - 1.0, column[0] + side * 1.0, join + 1.0)
        drawing.box("TopMetal1", column[0] - 0.95, min(track, join) - 0.95, column[0] + 0.95, max(track, join) + 0.95)

        # bottom plate, straight down to its track
        track, spot = level(bottom_net), snap(x + 1.5)
        if not y - 0.3 < track < y + l + 0.3:
            drawing.box("Metal5", spot - 0.5, track - 0.5, spot + 0.5, y + l / 2)
        stack_down(drawing, spot, track, straps)
        used[bottom_net].append(spot)
        if shared:
            x, column = x + w + MIM_SPACE, None
        else:
            x = column[0] + 1.0
            if index + 1 < len(capacitors):
                x += max(0.6, 1.64 - plates[index + 1].left)


def draw(layout, netlist="cells/bias_gen.spice", omit=("XMreplica",), side="left"):
    path = Path(netlist)
    name, ports, devices, dropped = read_netlist(path if path.is_absolute() else ROOT / path, omit)
    for device in dropped:
        if inner := [node for node in device.nodes if node not in ports]:
            raise ValueError(f"{device.name} is left out but joins the inner nets {', '.join(inner)}, which have no pin")

    # groups
    substrate, groups, capacitors = None, {}, []
    for device in devices:
        copies = int(number(device.params.get("m", "1")))
        if device.model in MOS:
            _, p_type, thick, _ = MOS[device.model]
            body = device.nodes[3]
            if not p_type:
                substrate = substrate or body
                if body != substrate:
                    raise ValueError(f"{device.name}: an NMOS body on {body} needs an isolated well, the others sit on {substrate}")
            key = ("pmos" if p_type else "nmos", thick, body if p_type else "")
            group = groups.setdefault(key, Group(key[0], thick, key[2]))
            group.tiles += [mos_tile(layout, device) for _ in range(copies)]
        elif device.model == "rppd":
            substrate = substrate or device.nodes[2]
            if device.nodes[2] != substrate:
                raise ValueError(f"{device.name}: an rppd body on {device.nodes[2]} is not the substrate {substrate}")
            groups.setdefault(("res", False, ""), Group("res")).tiles += [resistor_tile(layout, device) for _ in range(copies)]
        elif device.model == "cap_cmim":
            w, l = microns(device.params["w"]), microns(device.params["l"])
            if w > MIM_MAX or l > MIM_MAX:
                raise ValueError(f"{device.name}: {w:g} by {l:g} um breaks rule MIM.g (75 um by 75 um at most)")
            capacitors += [(device, w, l)] * copies
        else:
            raise ValueError(f"{device.name}: no drawing for the model {device.model}")

    # PMOS above the channel, NMOS below, resistors in the shorter row
    def row_width(keys):
        return sum(sum(tile.core.width() + TILE_GAP for tile in groups[key].tiles) + GROUP_GAP for key in keys)

    above = sorted((key for key in groups if key[0] == "pmos"), key=lambda key: key[1])
    below = sorted((key for key in groups if key[0] == "nmos"), key=lambda key: key[1])
    if ("res", False, "") in groups:
        (above if row_width(above) < row_width(below) else below).append(("res", False, ""))

    # one track a net, the substrate at the bottom and the wells at the top
    nets = []
    for device in devices:
        nets += [node for node in device.nodes if node not in nets]
    wells = [groups[key].body for key in above if groups[key].kind == "pmos"]
    order = [substrate] if substrate in ports else []
    order += [net for net in ports[::-1] if net not in order and net not in wells]
    order += [net for net in nets if net not in ports and net not in order]
    order += [net for net in wells[::-1] if net not in order]
    tracks, y = {}, 0.0
    for net in order:
        tracks[net] = (snap(y), snap(y + (PORT_TRACK if net in ports else TRACK)))
        y = tracks[net][1] + TRACK_GAP
    channel_top = snap(y - TRACK_GAP + 0.5)

    def level(net):
        return (tracks[net][0] + tracks[net][1]) / 2

    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    used = {net: [] for net in tracks}
    upper, lower = Straps(), Straps()
    rows = {"above": Row(drawing, True, channel_top + ROW_GAP, level, upper, used),
            "below": Row(drawing, False, -ROW_GAP, level, lower, used)}

    def height(keys):
        return max((tile.core.height() for key in keys for tile in groups[key].tiles), default=0.0)

    centre = (channel_top + ROW_GAP + height(above) - ROW_GAP - height(below)) / 2
    place_capacitors(layout, drawing, capacitors, centre, level, lower, used)

    for row, keys in ((rows["above"], above), (rows["below"], below)):
        x = 1.0
        for key in keys:
            group, start = groups[key], x
            tallest = max(tile.core.height() for tile in group.tiles)
            ringed = group.kind != "res" and tallest > TALL
            x += RING if ringed else 0.0
            for tile in group.tiles:
                x = row.place(tile, x) + TILE_GAP
            end = x - TILE_GAP + (RING if ringed else 0.0)
            x = end + GROUP_GAP
            if group.kind == "res":
                continue

            # body tie along the channel side
            kind, body = "ntap1" if group.kind == "pmos" else "ptap1", group.body or substrate
            tap = tap_tile(layout, kind, body, snap(end - start))
            tap_row = Row(drawing, row.above, channel_top + 1.0 if row.above else -1.0, level, row.straps, used)
            tap_row.place(tap, start, partial=True)
            extent = tap.placed
            for tile in group.tiles:
                extent += tile.placed

            # a second tie along the far side of tall devices, joined to the first at both ends
            if ringed:
                far = tap_tile(layout, kind, body, snap(end - start))
                y = row.base + tallest + 0.6 if row.above else row.base - tallest - 1.6
                far.draw(drawing, start, y, far.core.width())
                near_y, far_y = tap.placed.center().y, y + 0.5
                for left in (start, end - 0.5):
                    drawing.box("Metal1", left, near_y, left + 0.5, far_y)
                extent += pya.DBox(start, y, end, y + 1.0)
            if group.kind == "pmos":
                drawing.box("NWell", extent.left - 0.62, extent.bottom - 0.62, extent.right + 0.62, extent.top + 0.62)
            if group.thick:
                drawing.box("ThickGateOx", extent.left - 0.7, extent.bottom - 0.7, extent.right + 0.7, extent.top + 0.7)

    # tracks and pins, then the origin to the lower left corner
    outline = cell.dbbox()
    edge = outline.left if side == "left" else outline.right
    pins = {}
    for net, (low, high) in tracks.items():
        places = used[net] + ([edge] if net in ports else [])
        if not places:
            continue
        left, right = min(places) - 0.5, max(places) + 0.5
        if net in ports:
            left, right = (edge, right) if side == "left" else (left, edge)
        drawing.box("Metal3", left, low, right, high)
        if net in ports:
            pin = pya.DBox(edge, low, edge + 1.0, high) if side == "left" else pya.DBox(edge - 1.0, low, edge, high)
            cell.shapes(layout.layer(LAYER["Metal3"][0], PIN)).insert(pin)
            cell.shapes(layout.layer(LAYER["Metal3"][0], LABEL)).insert(pya.DText(net, pin.center().x, pin.center().y))
            pins[net] = pin
    if missing := [port for port in ports if not used[port]]:
        raise ValueError(f"the ports {', '.join(missing)} reach no drawn device")
    corner = cell.dbbox().p1
    cell.transform(pya.DTrans(-corner.x, -corner.y))
    layer = pya.LayerInfo(*LAYER["Metal3"])
    return cell, {net: (layer, pin.moved(-corner.x, -corner.y)) for net, pin in pins.items()}


def main():
    out = ROOT / "build" / "l2"
    out.mkdir(parents=True, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    cell, pins = draw(layout)
    layout.write(str(out / "bias_gen.gds"))
    schematic_without(ROOT / "cells" / "bias_gen.spice", ("XMreplica",), out / "bias_gen.spice")
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.2f} um by {box.height():.2f} um")
    for port, (layer, pin) in pins.items():
        print(f"  {port:6s} {layer} {pin}")


if __name__ == "__main__":
    main()
