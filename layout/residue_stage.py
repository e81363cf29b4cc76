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
TOP_PITCH = 1.0
BOTTOM_PITCH = 1.04
WIDE_PITCH = 1.3
SPINE_PITCH = 1.04
SHIELD = 1.64
SHIELD_SPACE = 1.2
ROW_SHIELD_SPACE = 3.0
REPLICAS = ("CPRE", "C2PRE", "C4PRE")
OUTPUTS = ["outp", "outn", "hop", "hon"]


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


def mirror(net):
    """The same net on the other side of the differential pair."""
    return net[:-1] + {"p": "n", "n": "p"}.get(net[-1], net[-1])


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

    def width(self):
        return 1.4 + sum(0.68 + device["l"] + 0.5 for device in self.devices) + 0.9


def draw_row(drawing, row, x0, y0, below, above, beside=None):
    """Devices side by side, drains and sources up to the channel above (or to the band beside it that
    carries their net), gates down to the one below."""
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
            (beside if beside and net in beside.nets else above).add(net, centre, top - 0.145)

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

def draw_capacitor(drawing, size, x, y, top_track=None, bottom_track=None, flip=False, drop=None):
    """A cap_cmim unit at (x, y), top plate out through a TopMetal1 tab and a stack in the gap on its
    right (left if flipped), bottom plate down from its middle to a Metal3 track under the unit or
    to a Metal2 track in the gap below it (drop). Returns the x of each stack."""
    drawing.place(drawing.pcell("cmim", w=length(size), l=length(size)), x, y)
    side = -1 if flip else 1
    edge = x if flip else x + size
    stack_x, bottom_x = edge + side * 1.26, x + size / 2

    # top plate: TopMetal1 tab, TopVia1 to a Metal5 island, down to Metal3
    if top_track is not None:
        t = top_track
        drawing.box("TopMetal1", edge - side * 1.0, t - 0.82, edge + side * 1.89, t + 0.82)
        drawing.box("Metal5", edge + side * 0.9, t - 0.36, edge + side * 1.62, t + 0.36)
        drawing.square("TopVia1", stack_x, t, 0.21)
        drawing.square("Via4", stack_x, t, 0.095)
        drawing.square("Metal4", stack_x, t, 0.26)
        drawing.square("Via3", stack_x, t, 0.095)

    # bottom plate
    if bottom_track is not None:
        drawing.square("Via4", bottom_x, bottom_track, 0.095)
        drawing.square("Metal4", bottom_x, bottom_track, 0.26)
        drawing.square("Via3", bottom_x, bottom_track, 0.095)
    if drop is not None:
        drawing.square("Via4", bottom_x, y - 0.3, 0.095)
        drawing.box("Metal4", bottom_x - 0.26, drop - 0.26, bottom_x + 0.26, y - 0.04)
        drawing.square("Via3", bottom_x, drop, 0.095)
        drawing.square("Metal3", bottom_x, drop, 0.2)
        drawing.square("Via2", bottom_x, drop, 0.095)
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


def draw_shield_stack(drawing, x, y, metal3=True):
    """Ground a TopMetal1 shield through a stack at (x, y), down to a Metal3 track or onto Metal4."""
    drawing.square("Metal5", x, y, 0.36)
    drawing.square("TopVia1", x, y, 0.21)
    drawing.square("Via4", x, y, 0.095)
    drawing.square("Metal4", x, y, 0.26)
    if metal3:
        drawing.square("Via3", x, y, 0.095)


def facing(grid, first, second):
    """A C_me unit and a replica unit side by side."""
    kinds = {grid.get(first, "-")[:-1], grid.get(second, "-")[:-1]}
    return "CME" in kinds and bool(kinds & set(REPLICAS))


def runs(numbers):
    """Consecutive numbers as (first, last) pairs."""
    found = []
    for number in sorted(numbers):
        if found and number == found[-1][1] + 1:
            found[-1] = (found[-1][0], number)
        else:
            found.append((number, number))
    return found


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

    # matched orders: input pair ABBA inside the tail, sinks and sources interleaved, and a CMFB
    # bank a row, so that no track of one bank runs under the other bank's plates
    def ordered(found, names):
        by_name = {d["name"].split("/")[-1]: d for d in found}
        chosen = [by_name.pop(name) for name in names if name in by_name]
        return chosen + sorted(by_name.values(), key=lambda d: d["name"])

    # The input pair and its tail go at the spine end of the PMOS row, the switches on summing nodes
    # at the spine end of the NMOS row, so that only their tracks reach the spine.
    pair = ["xmt1", "xmt2", "xmt3", "xmt4", "xmip1", "xmin1", "xmin2", "xmip2", "xmt5", "xmt6", "xmt7", "xmt8"]
    by_name = {d["name"].split("/")[-1]: d for d in ota_p}
    input_pair = [by_name[name] for name in pair if name in by_name]
    ota_p = ordered([d for d in ota_p if d not in input_pair],
                    ["xmpp1", "xmpn1", "xmpn2", "xmpp2", "xmpp3", "xmpn3", "xmpn4", "xmpp4", "xmpp5", "xmpn5",
                     "xmcpp", "xmcpn",
                     "xmbpt1", "xmbpt2", "xmbpt3", "xmbpi", "xmbpr", "xmbnr", "xmbni", "xmbnt3", "xmbnt2", "xmbnt1",
                     "xmlt1", "xmlt2", "xmlt3",
                     "xsapp", "xsbpp", "xsbnp", "xsanp", "xrapp", "xrbpp", "xrbnp", "xranp"])
    ota_n = ordered(ota_n, ["xmsp1", "xmsn1", "xmsn2", "xmsp2", "xmsp3", "xmsn3", "xmsn4", "xmsp4", "xmsp5", "xmsn5",
                            "xmsn6", "xmsp6", "xmsp7", "xmsn7", "xmsn8", "xmsp8", "xmsp9", "xmsn9",
                            "xmcnp", "xmcnn", "xmrf", "xmrs1", "xmrs2", "xmrs3",
                            "xmbpd", "xmbpo", "xmlp", "xmldt", "xmldb", "xmln", "xmbno", "xmbnd",
                            "xsapn", "xsbpn", "xsbnn", "xsann", "xsag", "xsbg", "xrapn", "xrbpn", "xrbnn", "xrann", "xrag", "xrbg"])
    cmfb_caps = ordered(cmfb_caps, ["xcap", "xcan", "xcbp", "xcbn"])
    summing = {d["nets"][0] for d in capacitors}

    # Plates and outputs get a wide pitch on the bus and a free track on each side in the channels.
    # They go p side first, then the nets of neither side, then the n side in reverse, so that the
    # two sides see mirror images of each other.
    loud = sorted({d["nets"][1] for d in capacitors} - summing) + [net for net in OUTPUTS if net in ports]
    loud += sorted({net for d in cmfb_caps for net in d["nets"]})
    p_loud = [net for net in loud if net.endswith("p")]
    loud = p_loud + [net for net in loud if net[-1] not in "pn"] + [mirror(net) for net in reversed(p_loud) if mirror(net) in loud]

    quiet_switches = [d for d in switches_n if summing & {d["nets"][0], d["nets"][2]}]
    row_n = Row("nmos", ota_n + [d for d in switches_n if d not in quiet_switches] + quiet_switches)
    row_p = Row("pmos", ota_p + switches_p + input_pair)

    # Capacitor array. A block connects both plates from its outer column, its top plate from the
    # lower unit, so that the tab of g lies in the gap inside the block rather than beside a replica
    # unit, and its bottom plate from the upper unit.
    grid, columns, rows, blocks = capacitor_grid(groups)
    unit_of = {}
    for group, members in groups.items():
        for device, position in zip(members, sorted(p for p, g in grid.items() if g == group)):
            unit_of[position] = device
    half = columns // 2
    silent = {cell for block in blocks for cell in block}
    top_only = {(block[0] if block[0][0] < half else block[1]) for block in blocks}
    bottom_only = {(block[2] if block[0][0] < half else block[3]) for block in blocks}

    # spine: summing trunks with a ground column between every two, p side mirrored by n side
    p_side = sorted((net for net in summing if net.endswith("p")), key=lambda net: (net == "gp", net))
    spine_nets = p_side + [mirror(net) for net in reversed(p_side)]
    spine_width = (2 * len(spine_nets) + 1) * SPINE_PITCH
    pitch_x = CAP + 3.6

    # Gaps where C_me faces a replica unit take a ground shield. A column gap is widened to fit one. A
    # row gap is wide enough, but it gets 3 um more, which takes the C2_pre and C4_pre bottom plates
    # away from x and brings the charge model's wiring line back to the centre of its window after
    # the shields.
    column_shields = {k: [j for j in range(rows) if facing(grid, (k, j), (k + 1, j))] for k in range(columns - 1)}
    column_shields = {k: found for k, found in column_shields.items() if found}
    row_shields = {j: [i for i in range(columns) if facing(grid, (i, j - 1), (i, j))] for j in range(1, rows)}
    row_shields = {j: found for j, found in row_shields.items() if found}

    def unit_x(i):
        widened = SHIELD_SPACE * sum(1 for k in column_shields if k < i)
        return 3.0 + (i + 1) * pitch_x + widened + (spine_width + 1.4 if i >= half else 0.0)

    spine_left = unit_x(half - 1) + CAP + 2.3
    spine_right = spine_left + spine_width
    spine_of = {net: spine_left + (2 * k + 1.5) * SPINE_PITCH for k, net in enumerate(spine_nets)}
    spine_grounds = [spine_left + (2 * k + 0.5) * SPINE_PITCH for k in range(len(spine_nets) + 1)]
    array_right = unit_x(columns) + CAP

    # every piece of a net: (layer, y, xs); trunks are added to xs once they are placed
    pieces = {}
    tabs = []

    def piece(net, layer, y, xs):
        entry = (layer, y, list(xs))
        pieces.setdefault(net.split("#")[0], []).append(entry)
        return entry

    y = 0.0

    # Rows of units: the summing tracks on Metal3 under the units, each running only from its unit
    # to the spine, and the bottom plates on Metal2 in the gap below the row. The right half's
    # tracks sit half a pitch above the left half's, so that the two can pass in the spine.
    row_y = {}
    for j in range(-1, rows + 1):
        units = []
        for i in range(-1, columns + 1):
            device = unit_of.get((i, j))
            top, bottom = device["nets"] if device else ["vssa#0", "vssa#0"]
            if (i, j) in silent:
                top = top if (i, j) in top_only else None
                bottom = bottom if (i, j) in bottom_only else None
            units.append((i, top, bottom))
        halves = [[u for u in units if u[0] < half], [u for u in units if u[0] >= half]]

        def nets_of(part, quiet):
            found = [net for _, top, bottom in part for net in (top, bottom) if net and not net.startswith("vssa")]
            return list(dict.fromkeys(net for net in found if (net in summing) == quiet))

        # g takes the lowest track, where its tab clears the bottom plate strap of the block
        quiet = [sorted(nets_of(halves[0], True), key=lambda net: net not in ("gp", "gn"))]
        right = nets_of(halves[1], True)
        quiet.append([mirror(net) for net in quiet[0] if mirror(net) in right] + [net for net in right if mirror(net) not in quiet[0]])
        moving = nets_of(halves[0], False)
        right = nets_of(halves[1], False)
        moving += [mirror(net) for net in moving if mirror(net) in right] + [net for net in right if mirror(net) not in moving]

        # gap below the row
        lanes = list(dict.fromkeys(moving))
        y += max(2.2, 2.0 + (len(lanes) - 1) * BOTTOM_PITCH) + (ROW_SHIELD_SPACE if j in row_shields else 0.0)
        row_y[j] = y
        gap_tracks = {net: y - 1.0 - k * BOTTOM_PITCH for k, net in enumerate(lanes)}
        for net, track in gap_tracks.items():
            piece(net, "Metal2", track, [])

        for side, (part, nets) in enumerate(zip(halves, quiet)):
            flip = side == 1
            tracks = {net: y + 1.0 + 0.5 * side + k * TOP_PITCH for k, net in enumerate(shielded(nets))}
            if max(tracks.values()) > y + CAP - 1.0:
                raise RuntimeError(f"row {j} needs {len(tracks)} tracks, more than fit under a unit")
            stubs = {}
            for i, top, bottom in part:
                local = tracks.get(bottom)
                stack_x, bottom_x = draw_capacitor(drawing, CAP, unit_x(i), y, tracks.get(top), local, flip, gap_tracks.get(bottom))
                if top is not None:
                    stubs.setdefault(top, []).append(stack_x)
                    tabs.append((stack_x, tracks[top]))
                if local is not None:
                    stubs.setdefault(bottom, []).append(bottom_x)
                elif bottom is not None:
                    gap = [entry for entry in pieces[bottom] if entry[1] == gap_tracks[bottom]][0]
                    gap[2].append(bottom_x)

            for net, track in tracks.items():
                if net.startswith("vssa"):
                    reach = [spine_right] if side == 0 else [spine_left, array_right]
                    piece(net, "Metal3", track, reach + stubs.get(net, []))
                else:
                    piece(net, "Metal3", track, stubs[net] + [spine_of[net]])
        y += CAP

    for block in blocks:
        i, j = block[0]
        draw_straps(drawing, CAP, unit_x(i), row_y[j], pitch_x, row_y[j + 1] - row_y[j])
    array_top = y

    # Ground shields on TopMetal1 between C_me and the replica units beside and above it. Top plates
    # couple across the row gaps as well as the column gaps, and a coupling from g to a replica plate
    # lets the main OTA's offset through predictive CDS. A column shield drops to the ground track at
    # the foot of its rows, a row shield onto the middle ground column of the spine.
    for k, found in column_shields.items():
        x = (unit_x(k) + CAP + unit_x(k + 1)) / 2
        side = 0 if k < half else 1
        for first, last in runs(found):
            low = max(row_y[first] - 1.0, row_y[first - 1] + CAP + SHIELD + 0.2)
            high = min(row_y[last] + CAP + 1.0, row_y[last + 1] - SHIELD - 0.2)
            if any(abs(tab_x - x) < 3.0 and low - 1.0 < tab_y < high + 1.0 for tab_x, tab_y in tabs):
                raise RuntimeError(f"a top plate tab sits in the shielded gap after column {k}")
            drawing.box("TopMetal1", x - SHIELD / 2, low, x + SHIELD / 2, high)
            draw_shield_stack(drawing, x, row_y[first] + 1.0 + 0.5 * side)
    middle = spine_grounds[len(spine_grounds) // 2]
    for j, found in row_shields.items():
        if row_y[j] - row_y[j - 1] - CAP < 3 * SHIELD + 0.8:
            raise RuntimeError(f"the row gap under row {j} is too narrow for a shield")
        y_shield = (row_y[j - 1] + CAP + row_y[j]) / 2
        left, right = unit_x(min(found)) - 1.0, unit_x(max(found)) + CAP + 1.0
        if not left < middle < right:
            raise RuntimeError(f"the shield under row {j} does not cross the spine")
        drawing.box("TopMetal1", left, y_shield - SHIELD / 2, right, y_shield + SHIELD / 2)
        draw_shield_stack(drawing, middle, y_shield, metal3=False)

    # transistor rows over the array, ending at the spine; gates go down, drains and sources up
    gates_n, drains_n, gates_p, drains_p = (Channel(name) for name in ("gates_n", "drains_n", "gates_p", "drains_p"))
    for row, gates, drains, tie in ((row_n, gates_n, drains_n, "vssa"), (row_p, gates_p, drains_p, "vdda")):
        gates.nets = [tie] + sorted({d["nets"][1] for d in row.devices} - {tie})
        drains.nets = sorted({n for d in row.devices for n in (d["nets"][0], d["nets"][2])})
        # In the drain channels the plate and output tracks lie nearest the row, so that the two
        # stubs of a switch run side by side only a short way.
        for channel in (gates, drains):
            present = [n for n in loud if n in channel.nets]
            spaced = [entry for k, net in enumerate(present) for entry in (f"-#{k}", net)] + (["-#end"] if present else [])
            plain = [n for n in channel.nets if n not in summing and n not in loud]
            quiet = shielded([n for n in channel.nets if n in summing])
            channel.nets = plain + spaced + quiet if channel is gates else spaced + quiet + plain

    # The summing tracks of the NMOS switches leave the drain channel for a band of their own just
    # over the switches, beside the channel's plate tracks. Otherwise the g and replica stubs of a
    # switch run side by side up the whole row and the plate tracks, and couple g to the replica plates.
    band_n = Channel("band_n")
    band_n.nets = [n for n in drains_n.nets if n in summing or n.startswith("vssa#")]
    drains_n.nets = [n for n in drains_n.nets if n not in band_n.nets]

    y_gates = array_top + 2.0
    y_row_n = y_gates + gates_n.height() + 1.5
    ring_n = (spine_left - 1.8 - row_n.width(), y_row_n - 1.5, y_row_n + row_n.height + 0.9)
    y_middle = ring_n[2] + 1.0
    y_row_p = y_middle + drains_n.height() + gates_p.height() + 1.5
    ring_p = (spine_left - 1.8 - row_p.width(), y_row_p - 1.5, y_row_p + row_p.height + 0.9)
    y_drains = ring_p[2] + 1.0

    # CMFB capacitors, two rows of two left of the bus under the far end of the transistor rows
    cmfb_x = min(ring_n[0], ring_p[0]) + 2.0
    for first in range(0, len(cmfb_caps), 2):
        pair_caps = cmfb_caps[first:first + 2]
        cmfb_y = array_top - CMFB_CAP - (first // 2) * (CMFB_CAP + 2.2)
        nets = list(dict.fromkeys(net for d in pair_caps for net in d["nets"]))
        tracks = {net: cmfb_y + 1.1 + k * PITCH for k, net in enumerate(nets)}
        stubs = []
        for k, device in enumerate(pair_caps):
            top, bottom = device["nets"]
            stack_x, bottom_x = draw_capacitor(drawing, CMFB_CAP, cmfb_x + k * (CMFB_CAP + 3.6), cmfb_y, tracks[top], tracks[bottom])
            stubs += [(top, stack_x), (bottom, bottom_x)]
        for net, track in tracks.items():
            piece(net, "Metal3", track, [x for n, x in stubs if n == net])

    right_n = draw_row(drawing, row_n, ring_n[0] + 0.3, y_row_n, gates_n, drains_n, band_n)
    right_p = draw_row(drawing, row_p, ring_p[0] + 0.3, y_row_p, gates_p, drains_p)
    draw_ring(drawing, "ptap", ring_n[0], ring_n[1], right_n, ring_n[2], gates_n, "vssa")
    draw_ring(drawing, "ntap", ring_p[0], ring_p[1], right_p, ring_p[2], gates_p, "vdda")

    gates_n.settle(y_gates)
    drains_n.settle(y_middle)
    gates_p.settle(y_middle + drains_n.height())
    drains_p.settle(y_drains)
    band_n.settle(y_row_n + max(d["w"] for d in quiet_switches) + 0.3)

    # The band shares its height with the channel's lowest tracks, which must end short of it.
    band_left = min(x for _, x, _ in band_n.stubs) - 0.6
    band_top = band_n.tracks[band_n.nets[-1]] + PITCH
    for net, track in drains_n.tracks.items():
        xs = [x for n, x, _ in drains_n.stubs if n == net]
        if xs and track < band_top and max(xs) + 0.8 > band_left:
            raise RuntimeError(f"the drain track of {net} runs into the summing band")

    # The band's shields end at its left edge, grounded by the spine's ground columns only.
    unbussed = []
    for channel in (gates_n, drains_n, gates_p, drains_p, band_n):
        draw_stubs(drawing, channel)
        for net in channel.nets:
            if net.startswith("-"):
                continue
            xs = [x for n, x, _ in channel.stubs if n == net]
            if net in summing:
                xs.append(spine_of[net])
            elif "#" in net and channel is band_n:
                xs = [band_left, spine_right]
            elif "#" in net:
                xs = [spine_right]
            entry = piece(net, "Metal3", channel.tracks[net], xs)
            if "#" in net and channel is band_n:
                unbussed.append(entry)
    top_edge = y_drains + drains_p.height()

    # Bus just left of the array: vssa, then the rest packed, one column shared by nets whose spans
    # do not meet, then the plates and outputs on a wide pitch, nearest the array.
    trunked = {net for net, found in pieces.items() if net not in summing and (len(found) > 1 or net in ports)}
    spans = sorted((min(entry[1] for entry in pieces[net]), max(entry[1] for entry in pieces[net]), net) for net in trunked)
    wide = [net for net in loud if net in trunked]
    column_of = {"vssa": 0}
    columns_end = [0.0]
    for low, high, net in spans:
        if net in column_of or net in wide:
            continue
        for k, end in enumerate(columns_end):
            if k > 0 and end + 1.0 < low:
                columns_end[k] = high
                column_of[net] = k
                break
        else:
            column_of[net] = len(columns_end)
            columns_end.append(high)
    packed = len(columns_end)
    for k, net in enumerate(wide):
        column_of[net] = packed + k
    bus_left = -packed * PITCH - len(wide) * WIDE_PITCH - 1.0

    def bus_x(column):
        if column < packed:
            return bus_left + 0.5 + (column + 0.5) * PITCH
        return bus_left + 0.5 + packed * PITCH + (column - packed + 0.5) * WIDE_PITCH

    # tracks, with a via at their trunk
    for net, found in pieces.items():
        for entry in found:
            layer, track, xs = entry
            if net in trunked and not any(entry is local for local in unbussed):
                xs.append(bus_x(column_of[net]))
            left, right = min(xs), max(xs)
            # a stub that lands next to its trunk still needs the least metal area
            if right - left < 0.2:
                left, right = (left + right) / 2 - 0.1, (left + right) / 2 + 0.1
            drawing.box(layer, left - 0.2, track - TRACK / 2, right + 0.2, track + TRACK / 2)
            for x in xs:
                if (net in trunked and x == bus_x(column_of[net])) or (net in summing and x == spine_of[net]):
                    drawing.square("Via3", x, track, 0.095)
                    if layer == "Metal2":
                        drawing.square("Metal3", x, track, 0.2)
                        drawing.square("Via2", x, track, 0.095)

    # trunks
    for net in trunked | summing:
        tracks = [track for _, track, _ in pieces[net]]
        x = spine_of[net] if net in summing else bus_x(column_of[net])
        drawing.box("Metal4", x - TRACK / 2, min(tracks) - 0.2, x + TRACK / 2, max(max(tracks) + 0.2, min(tracks) + 0.6))
        if net in ports:
            drawing.label("Metal4", net, x, min(tracks))

    # spine ground columns, tied at every vssa Metal3 track they cross
    grounds = [(track, min(xs), max(xs)) for layer, track, xs in pieces["vssa"] if layer == "Metal3"]
    quiet_tracks = [track for net in summing for _, track, _ in pieces[net]]
    low, high = min(quiet_tracks), max(quiet_tracks)
    for x in spine_grounds:
        crossed = [t for t, left, right in grounds if low - 0.5 <= t <= high + 0.5 and left - 0.2 <= x <= right + 0.2]
        if crossed:
            drawing.box("Metal4", x - TRACK / 2, min(crossed) - 0.2, x + TRACK / 2, max(max(crossed) + 0.2, min(crossed) + 0.6))
            for t in crossed:
                drawing.square("Via3", x, t, 0.095)
    if cmfb_x + 2 * (CMFB_CAP + 3.6) > bus_left:
        raise RuntimeError("the CMFB capacitors run into the bus")
    for net in ports:
        if net not in pieces:
            raise RuntimeError(f"the port {net} reaches no device")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    width = max(array_right, right_n, right_p, spine_right) - min(bus_left, ring_n[0], ring_p[0])
    print(f"residue_stage: {width:.1f} x {top_edge:.1f} um, {len(devices)} devices, {packed + len(wide)} bus columns")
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
