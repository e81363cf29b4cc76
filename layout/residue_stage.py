import os
import re

import pya as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "residue_stage.gds")
PNG = os.path.join(ROOT, "doc", "img", "residue_stage.png")
CELLS = ["residue_stage", "ota_main", "residue_network", "tgate", "nswitch"]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal4.pin": (50, 2), "Metal4.label": (50, 25),
}

# routing grid
PITCH = 0.52
TRACK = 0.26
GAP = 0.5
CAP = 12.8
CMFB_CAP = 8.0


# schematic

def read_subcircuits():
    subcircuits = {}
    for name in CELLS:
        text = open(os.path.join(ROOT, "cells", name + ".sp")).read()
        lines = []
        for raw in text.splitlines():
            raw = raw.split("$")[0].rstrip()
            if not raw or raw.lstrip().startswith("*"):
                continue
            if raw.startswith("+"):
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = {"ports": words[2:], "elements": []}
                subcircuits[words[1]] = current
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current is not None and words[0][0] in "xX":
                nets = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=") for word in words[1:] if "=" in word)
                current["elements"].append((words[0], nets[:-1], nets[-1], params))
            elif current is not None:
                raise RuntimeError(f"the layout has no place for the element {words[0]}: ideal elements fail LVS")
    return subcircuits


def microns(text):
    scale = {"u": 1, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def flatten(subcircuits, name, path, mapping, devices):
    for instance, nets, model, params in subcircuits[name]["elements"]:
        local = [mapping.get(net, f"{path}{net}") for net in nets]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], local))
            flatten(subcircuits, model, f"{path}{instance.lower()}/", inner, devices)
        else:
            devices.append({"name": f"{path}{instance.lower()}", "model": model, "nets": local,
                            "w": microns(params["w"]), "l": microns(params["l"])})


# drawing primitives

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("residue_stage")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, metal, text, x, y):
        self.square(metal + ".pin", x, y, TRACK / 2)
        self.top.shapes(self.index[metal + ".label"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.variants[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def length(value):
    return f"{round(value, 3):g}u"


# routing channels: one horizontal Metal3 track a net, reached by Metal2 stubs

def shielded(nets):
    """The nets with a ground track on each side of every one."""
    tracks = ["vssa#0"]
    for k, net in enumerate(nets):
        tracks += [net, f"vssa#{k + 1}"]
    return tracks


class Channel:
    def __init__(self, name):
        self.name = name
        self.nets = []
        self.stubs = []

    def add(self, net, x, y):
        if net not in self.nets:
            self.nets.append(net)
        self.stubs.append((net, x, y))

    def height(self):
        return len(self.nets) * PITCH + 2 * GAP

    def settle(self, bottom):
        self.tracks = {net: bottom + GAP + (k + 0.5) * PITCH for k, net in enumerate(self.nets)}


def draw_stubs(drawing, channel):
    for net, x, y in channel.stubs:
        track = channel.tracks[net]
        low, high = sorted((y, track))
        drawing.box("Metal2", x - 0.11, low - 0.15, x + 0.11, high + 0.15)
        drawing.square("Via2", x, track, 0.095)


# transistors

class Row:
    def __init__(self, kind, devices):
        self.kind = kind
        self.devices = devices
        self.height = max(device["w"] for device in devices)


def draw_row(drawing, row, x0, y0, below, above):
    """Devices side by side, drains and sources up to the channel above, gates down to the one below."""
    x = x0 + 1.4
    for device in row.devices:
        w, l = device["w"], device["l"]
        cell = drawing.pcell(row.kind, w=length(w), l=length(l), ng="1")
        drawing.place(cell, x, y0)
        drain, gate, source = device["nets"][:3]

        # drain and source
        for net, centre in ((drain, x + 0.15), (source, x + l + 0.53)):
            top = y0 + w
            drawing.box("Metal1", centre - 0.145, top - 0.29, centre + 0.145, top)
            drawing.square("Via1", centre, top - 0.145, 0.095)
            above.add(net, centre, top - 0.145)

        # gate contact under the device
        centre = x + 0.34 + l / 2
        half = max(l / 2, 0.15)
        drawing.box("GatPoly", x + 0.34, y0 - 0.62, x + 0.34 + l, y0)
        drawing.box("GatPoly", centre - half, y0 - 0.62, centre + half, y0 - 0.32)
        drawing.square("Cont", centre, y0 - 0.47, 0.08)
        drawing.box("Metal1", centre - 0.145, y0 - 0.64, centre + 0.145, y0 - 0.3)
        drawing.square("Via1", centre, y0 - 0.47, 0.095)
        below.add(gate, centre, y0 - 0.47)
        x += 0.68 + l + 0.5

    # one implant over the row, so that no gap between devices is narrower than pSD.b
    if row.kind == "pmos":
        drawing.box("pSD", x0 + 1.4 - 0.18, y0 - 0.3, x - 0.5 + 0.18, y0 + row.height + 0.3)
    return x + 0.9


def draw_ring(drawing, kind, x1, y1, x2, y2, channel, net):
    """Tie ring of P+ (substrate) or N+ (well) diffusion with a contact every 0.5 um."""
    for a, b, c, d in ((x1, y1, x2, y1 + 0.3), (x1, y2 - 0.3, x2, y2), (x1, y1, x1 + 0.3, y2), (x2 - 0.3, y1, x2, y2)):
        drawing.box("Activ", a, b, c, d)
        drawing.box("Metal1", a + 0.005, b + 0.005, c - 0.005, d - 0.005)
        if kind == "ptap":
            drawing.box("pSD", a - 0.03, b - 0.03, c + 0.03, d + 0.03)
        horizontal = d - b < 0.5
        count = int(((c - a) if horizontal else (d - b)) / 0.5) - 1
        for k in range(count):
            if horizontal:
                drawing.square("Cont", a + 0.5 + k * 0.5, (b + d) / 2, 0.08)
            else:
                drawing.square("Cont", (a + c) / 2, b + 0.5 + k * 0.5, 0.08)
    if kind == "ntap":
        drawing.box("NWell", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)

    # tie to the channel below
    drawing.square("Via1", x1 + 0.6, y1 + 0.15, 0.095)
    channel.add(net, x1 + 0.6, y1 + 0.15)


# capacitors

def draw_capacitor(drawing, size, x, y, top_track=None, bottom_track=None):
    """A cap_cmim unit at (x, y), top plate out through a TopMetal1 tab and a stack in the gap on its
    right, bottom plate straight down from its middle. Returns the x of each stack."""
    drawing.place(drawing.pcell("cmim", w=length(size), l=length(size)), x, y)
    stack_x, bottom_x = x + size + 1.26, x + size / 2

    # top plate: TopMetal1 tab, TopVia1 to a Metal5 island, down to Metal3
    if top_track is not None:
        t = top_track
        drawing.box("TopMetal1", x + size - 1.0, t - 0.82, x + size + 1.89, t + 0.82)
        drawing.box("Metal5", x + size + 0.9, t - 0.36, x + size + 1.62, t + 0.36)
        drawing.square("TopVia1", stack_x, t, 0.21)
        drawing.square("Via4", stack_x, t, 0.095)
        drawing.square("Metal4", stack_x, t, 0.26)
        drawing.square("Via3", stack_x, t, 0.095)

    # bottom plate
    if bottom_track is not None:
        drawing.square("Via4", bottom_x, bottom_track, 0.095)
        drawing.square("Metal4", bottom_x, bottom_track, 0.26)
        drawing.square("Via3", bottom_x, bottom_track, 0.095)
    return stack_x, bottom_x


def draw_straps(drawing, size, x, y, pitch_x, pitch_y):
    """Join the plates of a 2 x 2 block whose lower left unit is at (x, y)."""
    for dy in (0, pitch_y):
        drawing.box("TopMetal1", x + size - 0.5, y + dy + 5.4, x + pitch_x + 0.5, y + dy + 7.4)
        drawing.box("Metal5", x + size + 0.5, y + dy + 4.4, x + pitch_x - 0.5, y + dy + 8.4)
    for dx in (0, pitch_x):
        drawing.box("TopMetal1", x + dx + 5.4, y + size - 0.5, x + dx + 7.4, y + pitch_y + 0.5)
        drawing.box("Metal5", x + dx + 4.4, y + size + 0.5, x + dx + 8.4, y + pitch_y - 0.5)


# left-quarter pattern of the common-centroid array: rows from the bottom, columns from the left.
# The other quarters are its mirror images, with the sides swapped across each axis.
# C_me is drawn in blocks of 2 x 2 units with their plates joined, each block with a single
# connection, which keeps the wiring on the OTA inputs short.
QUARTER = [
    ["CMEp", "CMEp", "C4PRE", "C2PRE", "CPRE"],
    ["CMEp", "CMEp", "CPRE", "C2PRE", "C4PRE"],
    ["C1", "C2", "C4", "CMEn", "CMEn"],
    ["C4", "C1", "C2", "CMEn", "CMEn"],
]


def capacitor_grid(groups):
    columns, rows = 2 * len(QUARTER[0]), 2 * len(QUARTER)
    grid = {}
    for j, line in enumerate(QUARTER):
        for i, base in enumerate(line):
            side = base[-1] if base.startswith("CME") else "pn"[(i + j) % 2]
            other = "n" if side == "p" else "p"
            base = base.removesuffix(side) if base.startswith("CME") else base
            grid[i, j] = base + side
            grid[columns - 1 - i, rows - 1 - j] = base + side
            grid[columns - 1 - i, j] = base + other
            grid[i, rows - 1 - j] = base + other
    units = {}
    for position, group in grid.items():
        units.setdefault(group, []).append(position)
    for group, members in groups.items():
        if len(units.get(group, [])) != len(members):
            raise RuntimeError(f"the array holds {len(units.get(group, []))} units of {group}, the schematic {len(members)}")
    blocks = []
    taken = set()
    for j in range(rows):
        for i in range(columns):
            group = grid[i, j]
            square = [(i, j), (i + 1, j), (i, j + 1), (i + 1, j + 1)]
            if group.startswith("CME") and (i, j) not in taken:
                if any(grid.get(cell) != group for cell in square):
                    raise RuntimeError(f"the C_me units at ({i}, {j}) form no 2 x 2 block")
                blocks.append(square)
                taken.update(square)
    return grid, columns, rows, blocks


def main():
    subcircuits = read_subcircuits()
    ports = subcircuits["residue_stage"]["ports"]
    devices = []
    flatten(subcircuits, "residue_stage", "", {port: port for port in ports}, devices)
    drawing = Drawing()

    # devices by place
    capacitors = [d for d in devices if d["model"] == "cap_cmim" and d["name"].startswith("xnet/")]
    cmfb_caps = [d for d in devices if d["model"] == "cap_cmim" and d["name"].startswith("xota/")]
    groups = {}
    for device in capacitors:
        group = re.sub(r"_\d+$", "", device["name"].split("/")[-1]).upper()
        group = group[1:-1] + group[-1].lower()
        groups.setdefault(group, []).append(device)
    switches_n = [d for d in devices if d["model"] == "sg13_lv_nmos" and d["name"].startswith("xnet/")]
    switches_p = [d for d in devices if d["model"] == "sg13_lv_pmos" and d["name"].startswith("xnet/")]
    ota_n = [d for d in devices if d["model"] == "sg13_lv_nmos" and d["name"].startswith("xota/")]
    ota_p = [d for d in devices if d["model"] == "sg13_lv_pmos" and d["name"].startswith("xota/")]

    # matched orders: input pair ABBA inside the tail, sinks and sources interleaved, CMFB banks ABBA
    def ordered(found, names):
        by_name = {d["name"].split("/")[-1]: d for d in found}
        chosen = [by_name.pop(name) for name in names if name in by_name]
        return chosen + sorted(by_name.values(), key=lambda d: d["name"])

    ota_p = ordered(ota_p, ["xmt1", "xmt2", "xmt3", "xmip1", "xmin1", "xmin2", "xmip2", "xmt4", "xmt5", "xmt6",
                            "xmpp1", "xmpn1", "xmpn2", "xmpp2", "xmpp3", "xmpn3", "xmcpp", "xmcpn",
                            "xmbpt1", "xmbpt2", "xmbpt3", "xmbpi", "xmbpr", "xmbnr", "xmbni", "xmbnt3", "xmbnt2", "xmbnt1",
                            "xsapp", "xsbpp", "xsbnp", "xsanp", "xrapp", "xrbpp", "xrbnp", "xranp"])
    ota_n = ordered(ota_n, ["xmsp1", "xmsn1", "xmsn2", "xmsp2", "xmsp3", "xmsn3", "xmsn4", "xmsp4", "xmsp5", "xmsn5",
                            "xmsn6", "xmsp6", "xmcnp", "xmcnn", "xmrf", "xmrs1", "xmrs2", "xmrs3",
                            "xmbpd", "xmbpo", "xmbno", "xmbnd",
                            "xsapn", "xsbpn", "xsbnn", "xsann", "xsag", "xsbg", "xrapn", "xrbpn", "xrbnn", "xrann", "xrag", "xrbg"])
    cmfb_caps = ordered(cmfb_caps, ["xcap", "xcbp", "xcbn", "xcan"])
    summing = {d["nets"][0] for d in capacitors}
    row_n = Row("nmos", switches_n + ota_n)
    row_p = Row("pmos", switches_p + ota_p)

    # capacitor array rows, each with its tracks under the units; a block connects its top plate
    # from its lower right unit and its bottom plate from its upper left one
    grid, columns, rows, blocks = capacitor_grid(groups)
    unit_of = {}
    for group, members in groups.items():
        for device, position in zip(members, sorted(p for p, g in grid.items() if g == group)):
            unit_of[position] = device
    silent = {cell for block in blocks for cell in block}
    top_only = {block[1] for block in blocks}
    bottom_only = {block[2] for block in blocks}
    pitch_x, pitch_y = CAP + 3.6, CAP + 2.2
    array_rows = [[(i + 3, *d["nets"], CMFB_CAP) for i, d in enumerate(cmfb_caps)]]
    for j in range(-1, rows + 1):
        line = []
        for i in range(-1, columns + 1):
            device = unit_of.get((i, j))
            top, bottom = device["nets"] if device else ["vssa#0", "vssa#0"]
            if (i, j) in silent:
                top = top if (i, j) in top_only else None
                bottom = bottom if (i, j) in bottom_only else None
            line.append((i, top, bottom, CAP))
        array_rows.append(line)

    # track budget of each capacitor row: summing nodes between ground tracks, in the TopMetal1 tab's
    # reach, then the bottom plates
    cap_channels = []
    for line in array_rows:
        channel = Channel(f"caps{len(cap_channels)}")
        nets = [net for _, top, bottom, _ in line for net in (top, bottom) if net not in (None, "vssa#0")]
        quiet = [net for net in dict.fromkeys(nets) if net in summing]
        channel.nets = shielded(quiet) + [net for net in dict.fromkeys(nets) if net not in summing]
        cap_channels.append(channel)

    # The trunk bus is sized last, so it grows to the left of x = 0.
    x0 = 0.0
    y = 0.0
    row_y = []
    for line, channel in zip(array_rows, cap_channels):
        size = line[0][3]
        first = 1.0 if size == CAP else 1.1
        limit = size - first
        channel.tracks = {net: y + first + k * PITCH for k, net in enumerate(channel.nets)}
        if channel.tracks and max(channel.tracks.values()) > y + limit + 1.2:
            raise RuntimeError(f"{channel.name} needs {len(channel.nets)} tracks, more than fit under a unit")
        for i, top, bottom, size in line:
            cx = x0 + 3.0 + (i + 1) * pitch_x
            if top is not None and channel.tracks[top] > y + limit:
                raise RuntimeError(f"the top plate track of {top} lies out of the tab's reach")
            stack_x, bottom_x = draw_capacitor(drawing, size, cx, y, channel.tracks.get(top), channel.tracks.get(bottom))
            if top is not None:
                channel.stubs.append((top, stack_x, channel.tracks[top]))
            if bottom is not None:
                channel.stubs.append((bottom, bottom_x, channel.tracks[bottom]))
        row_y.append(y)
        y += CAP + 2.2

    # The CMFB row and the dummy row lie under grid row 0.
    for block in blocks:
        i, j = block[0]
        draw_straps(drawing, CAP, x0 + 3.0 + (i + 1) * pitch_x, row_y[j + 2], pitch_x, pitch_y)
    array_top = y
    array_right = x0 + 3.0 + (columns + 2) * pitch_x

    # transistor rows over the array; gates go down, drains and sources up
    gates_n, drains_n, gates_p, drains_p = (Channel(name) for name in ("gates_n", "drains_n", "gates_p", "drains_p"))
    for row, gates, drains, tie in ((row_n, gates_n, drains_n, "vssa"), (row_p, gates_p, drains_p, "vdda")):
        gates.nets = [tie] + sorted({d["nets"][1] for d in row.devices} - {tie})
        drains.nets = sorted({n for d in row.devices for n in (d["nets"][0], d["nets"][2])})
        for channel in (gates, drains):
            channel.nets = [n for n in channel.nets if n not in summing] + shielded([n for n in channel.nets if n in summing])

    y_gates = array_top + 2.0
    y_row_n = y_gates + gates_n.height() + 1.5
    ring_n = (x0 + 3.0, y_row_n - 1.5, y_row_n + row_n.height + 0.9)
    y_middle = ring_n[2] + 1.0
    y_row_p = y_middle + drains_n.height() + gates_p.height() + 1.5
    ring_p = (x0 + 3.0, y_row_p - 1.5, y_row_p + row_p.height + 0.9)
    y_drains = ring_p[2] + 1.0

    right_n = draw_row(drawing, row_n, ring_n[0] + 0.3, y_row_n, gates_n, drains_n)
    right_p = draw_row(drawing, row_p, ring_p[0] + 0.3, y_row_p, gates_p, drains_p)
    draw_ring(drawing, "ptap", ring_n[0], ring_n[1], right_n, ring_n[2], gates_n, "vssa")
    draw_ring(drawing, "ntap", ring_p[0], ring_p[1], right_p, ring_p[2], gates_p, "vdda")

    gates_n.settle(y_gates)
    drains_n.settle(y_middle)
    gates_p.settle(y_middle + drains_n.height())
    drains_p.settle(y_drains)
    channels = [gates_n, drains_n, gates_p, drains_p]
    for channel in channels:
        draw_stubs(drawing, channel)
    top_edge = y_drains + drains_p.height()

    # every piece of a net: channel tracks, shields running the channel's length; a net seen in one
    # place only gets no trunk
    pieces = {}
    for channel in cap_channels + channels:
        reach = [x for _, x, _ in channel.stubs]
        for name in channel.nets:
            xs = [x for n, x, _ in channel.stubs if n == name] or reach
            if "#" in name:
                xs = reach
            pieces.setdefault(name.split("#")[0], []).append((channel.tracks[name], min(xs), max(xs)))
    trunked = {net for net, found in pieces.items() if len(found) > 1 or net in ports}

    # Trunk columns: vssa first, then each summing node with a ground column on its right, then the
    # rest packed, one column shared by nets whose spans do not meet. Other nets' tracks start right
    # of the summing nodes' columns and never cross them.
    spans = sorted((min(t for t, _, _ in pieces[net]), max(t for t, _, _ in pieces[net]), net) for net in trunked)
    column_of = {"vssa": 0}
    shields = []
    for low, high, net in spans:
        if net in summing:
            column_of[net] = 2 * len(shields) + 1
            shields.append((low, high))
    columns_end = [0.0] * (2 * len(shields) + 1)
    for low, high, net in spans:
        if net in summing or net == "vssa":
            continue
        for k, end in enumerate(columns_end):
            if k > 2 * len(shields) and end + 1.0 < low:
                columns_end[k] = high
                column_of[net] = k
                break
        else:
            column_of[net] = len(columns_end)
            columns_end.append(high)
    bus_left = x0 - len(columns_end) * PITCH - 1.0
    def trunk_x(net):
        return bus_left + 0.5 + column_of[net] * PITCH + PITCH / 2

    for net, found in pieces.items():
        for track, left, right in found:
            if net in trunked:
                left = trunk_x(net)
                drawing.square("Via3", left, track, 0.095)
            drawing.box("Metal3", left - 0.2, track - TRACK / 2, right + 0.2, track + TRACK / 2)
    for net in trunked:
        tracks = [t for t, _, _ in pieces[net]]
        x = trunk_x(net)
        drawing.box("Metal4", x - TRACK / 2, min(tracks) - 0.2, x + TRACK / 2, max(max(tracks) + 0.2, min(tracks) + 0.6))
        if net in ports:
            drawing.label("Metal4", net, x, min(tracks))

    # ground columns, tied at every vssa track they cross
    grounds = [t for t, _, _ in pieces["vssa"]]
    for k, (low, high) in enumerate(shields):
        x = bus_left + 0.5 + (2 * k + 2) * PITCH + PITCH / 2
        crossed = [t for t in grounds if low - 0.5 <= t <= high + 0.5]
        if crossed:
            drawing.box("Metal4", x - TRACK / 2, min(crossed) - 0.2, x + TRACK / 2, max(max(crossed) + 0.2, min(crossed) + 0.6))
            for t in crossed:
                drawing.square("Via3", x, t, 0.095)
    for net in ports:
        if net not in pieces:
            raise RuntimeError(f"the port {net} reaches no device")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    width = max(array_right, right_n, right_p) - bus_left
    print(f"residue_stage: {width:.1f} x {top_edge:.1f} um, {len(devices)} devices, {len(columns_end)} trunk columns")
    snapshot()


def snapshot():
    view = db.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 1200, 1200)


main()
