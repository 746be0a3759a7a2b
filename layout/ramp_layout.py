#!/usr/bin/env python3
# ==============================================================================
# ramp_layout.py   ramp generator layout drawn through Magic
# ==============================================================================
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
MAGIC_RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

NETLISTS = [ROOT / "spice/ramp.spice"] + [ROOT / f"build/xschem/{cell}.spice" for cell in
                                          ("ramp_ref", "ramp_unit", "ramp_binary", "ramp_steer", "ramp_vcen")]

# ------------------------------------------------------------------------------
# Drawing rules and pitches, um
# ------------------------------------------------------------------------------

GRID        = 0.005
FINGER_MAX  = 12.0      # widest MOS finger
SEGMENT_MAX = 24.0      # longest straight rppd segment
CAP_SIDE    = 28.0      # cap_cmim piece height (the generator stops at 30)
ROW_WIDTH   = 240.0
LOGIC_WIDTH = 60.0
LOGIC_GAP   = 1.4
DEVICE_GAP  = 2.6       # clears NWell of unlike nets and the thick-oxide marker
CAP_GAP     = 4.0
CAP_PADS    = 3.6       # room for the plate connections above a cap_cmim row
CUT         = 0.21      # via1 to via4: one 0.19 cut
VIA_PAD     = 0.29      # metal around a cut, with the end-cap enclosure
PAD         = 0.26      # track and column width
TRACK_END   = 0.20
TRACK_LENGTH = 0.60     # Metal3 area rule
TRACK_PITCH = 1.2
STUB        = 0.20
CHANNEL_EDGE = 0.45
ROW_SPACE   = 0.5
COLUMN_PITCH = 0.56

# The restore pulse path (up, upb, tpb) is drawn first, next to the samplers' caps
LOGIC_FIRST = {"xsteer": ["xmi1p", "xmi1n", "xmdv1", "xrdl", "xmtp1", "xmtn1", "xmtp2", "xmtn2", "xmi2p", "xmi2n"]}

UNITS = 15
BINARY = 4
END_DUMMY = ("mos", "sg13_hv_nmos", 12.0, 5.0, 1)
DIFF_CONTACTS = ("ndiffc", "pdiffc", "hvndiffc", "hvpdiffc")


def units(value):
    return int(round(value / GRID))


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower())
    scale = {"": 1e6, "u": 1, "n": 1e-3, "p": 1e-6, "m": 1e3}[match[2][:1]]
    return float(match[1]) * scale


def snapped(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_netlists(paths):
    cells, current = {}, None
    for path in paths:
        lines = []
        for raw in path.read_text().lower().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw.strip() and not raw.startswith("*"):
                lines.append(raw)
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                current = cells[words[1]] = (words[2:], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] == "x":
                plain = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current[1].append((words[0], plain[:-1], plain[-1], values))
    return cells


def flatten(cells, name, prefix="", outer=None):
    ports, elements = cells[name]
    outer = outer or {port: port for port in ports}
    devices = []
    for element, nodes, model, values in elements:
        nets = [outer.get(node, prefix + node) for node in nodes]
        if model in cells:
            devices += flatten(cells, model, prefix + element + "/", dict(zip(cells[model][0], nets)))
        elif model.startswith("sg13_") or model in ("rppd", "cap_cmim"):
            devices.append((prefix + element, model, nets, values))
    return devices


# ------------------------------------------------------------------------------
# Drawn pieces
# ------------------------------------------------------------------------------

class Piece:
    def __init__(self, name, key, nets, group):
        self.name, self.key, self.nets, self.group = name, key, nets, group


def fingers(width):
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    while abs(width / count / GRID - round(width / count / GRID)) > 1e-6:
        count += 1
    return count


def pieces_of(device):
    name, model, nets, values = device
    group = name.split("/")[0]
    if model.startswith("sg13_"):
        width, length = number(values["w"]), number(values["l"])
        if re.fullmatch(r"x(u\d+|bin)/xmsrc\d?", name):
            group = "dac"
        if re.fullmatch(r"x(u\d+|bin)/xmsw\d?", name):
            group = "switch"
        count = fingers(width)
        return [Piece(name, ("mos", model, snapped(width / count), length, count), nets, group)]
    if model == "rppd":
        width, length = number(values["w"]), number(values["l"])
        count = max(1, math.ceil(length / SEGMENT_MAX - 1e-9))
        while abs(length / count / GRID - round(length / count / GRID)) > 1e-6:
            count += 1
        chain = [nets[0]] + [f"{name}#{index}" for index in range(1, count)] + [nets[1]]
        return [Piece(name, ("res", width, snapped(length / count), count), chain + [nets[2]], group)]
    area = number(values["w"]) * number(values["l"])
    side = min(number(values["l"]), CAP_SIDE)
    count = max(1, math.ceil(area / (side * CAP_SIDE) - 1e-9))
    width = round(area / count / side, 2)
    return [Piece(f"{name}.{index}", ("cap", width, side), nets, group) for index in range(count)]


def variant_tcl(key, instance):
    if key[0] == "mos":
        _, model, width, length, count = key
        return (f"magic::gencell sg13g2::{model} {instance} w {width:g} l {length:g} nf {count} guard 1 "
                "topc 1 botc 1 viasrc 0 viadrn 0 viagate 0")
    if key[0] == "res":
        _, width, length, count = key
        return f"magic::gencell sg13g2::rppd {instance} w {width:g} l {length:g} nx {count} guard 1 bar 0 vias 0"
    _, width, length = key
    return f"magic::gencell sg13g2::cap_cmim {instance} w {width:g} l {length:g}"


def run_magic(script, folder):
    path = folder / (script[0] + ".tcl")
    path.write_text(script[1] + "\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), path.name],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / (script[0] + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode:
        sys.exit(f"magic failed on {path}")
    return result.stdout


# ------------------------------------------------------------------------------
# Generated cells read back
# ------------------------------------------------------------------------------

class Cell:
    def __init__(self, path):
        text = path.read_text()
        self.name = path.stem
        self.timestamp = re.search(r"^timestamp (\d+)", text, re.M)[1]
        scale = re.search(r"^magscale (\d+) (\d+)", text, re.M)
        self.scale = 0.01 * int(scale[1]) / int(scale[2]) if scale else 0.01
        self.rects, layer = defaultdict(list), None
        self.labels = {}
        for line in text.splitlines():
            if line.startswith("<< "):
                layer = line[3:-3]
            elif line.startswith("rect ") and layer not in ("checkpaint", "labels"):
                self.rects[layer].append([int(word) * self.scale for word in line.split()[1:]])
            elif line.startswith("rlabel "):
                words = line.split()
                self.labels[words[7]] = (words[1], int(words[2]) * self.scale, int(words[3]) * self.scale)
        boxes = [rect for layer, rects in self.rects.items() for rect in rects]
        self.box = [min(r[0] for r in boxes), min(r[1] for r in boxes), max(r[2] for r in boxes), max(r[3] for r in boxes)]
        self.fixed = [float(word) * self.scale for word in re.search(r"FIXED_BBOX (.*)", text)[1].split()]

    def containing(self, layer, x, y):
        return next(r for r in self.rects[layer] if r[0] <= x <= r[2] and r[1] <= y <= r[3])

    def ring_foot(self):
        """Via on the lower end of the ring's left side, clear of the gate and diffusion pads"""
        layer = self.labels["B"][0]
        left = min((r for r in self.rects[layer] if r[3] - r[1] > r[2] - r[0]), key=lambda r: r[0])
        x, y = (left[0] + left[2]) / 2, left[1] + 0.145
        return x, y, (x - 0.105, left[1], x + 0.105, left[1] + 0.29)

    def terminals(self, key):
        """(terminal index, x, y, direction, Metal1 pad) of every wired point, and Metal1 bars, in own um"""
        points, bars = [], []
        if key[0] == "mos":
            strips = sorted(r for layer in DIFF_CONTACTS for r in self.rects[layer])
            for index, (x0, y0, x1, y1) in enumerate(strips):
                x = (x0 + x1) / 2
                if y1 - y0 >= 0.45:
                    y, pad = y1 - 0.145, (x - 0.145, y1 - 0.29, x + 0.145, y1)
                else:
                    # Short contacts get a wide pad for the Metal1 area rule
                    y, tall = (y0 + y1) / 2, max(0.21, min(0.29, y1 - y0))
                    wide = max(0.29, round(0.0905 / tall + 0.005, 2))
                    pad = (x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)
                points.append((0 if index % 2 == 0 else 2, x, y, "up", pad))
            gates = sorted(self.rects["polycont"], key=lambda r: (r[1], r[0]))
            middle = (self.box[1] + self.box[3]) / 2
            for row in ([g for g in gates if g[1] < middle], [g for g in gates if g[1] > middle]):
                x0, x1 = min(g[0] for g in row), max(g[2] for g in row)
                centre = (x0 + x1) / 2
                x0, x1 = min(x0, centre - 0.3), max(x1, centre + 0.3)
                bars.append((x0, row[0][1], x1, row[0][3]))
            low = [g for g in gates if g[1] < middle]
            gate = low[len(low) // 2]
            x, y = (gate[0] + gate[2]) / 2, (gate[1] + gate[3]) / 2
            points.append((1, x, y, "down", (x - 0.145, y - 0.105, x + 0.145, y + 0.105)))
            x, y, pad = self.ring_foot()
            points.append((3, x, y, "down", pad))
        elif key[0] == "res":
            for index in range(key[3]):
                for end, direction in (("R1", "up"), ("R2", "down")):
                    _, x, y = self.labels[f"{end}_{index}" if key[3] > 1 else end]
                    head = self.containing("polycont", x, y)
                    x, y = (head[0] + head[2]) / 2, (head[1] + head[3]) / 2
                    half = (head[2] - head[0]) / 2 + 0.05
                    # segment i runs from chain node i to i + 1, with ends alternating top and bottom
                    node = index + (end == "R1") if index % 2 == 0 else index + (end == "R2")
                    points.append((node, x, y, direction, (x - half, y - 0.105, x + half, y + 0.105)))
            x, y, pad = self.ring_foot()
            points.append((key[3] + 1, x, y, "down", pad))
        return points, bars


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def centroid_order():
    """Source slots from the centre outwards, so that every thermometer code is centred"""
    names = [f"xu{unit}" for unit in range(UNITS)] + [f"xbin{bit}" for bit in range(BINARY - 1, -1, -1)]
    slots = [None] * len(names)
    middle = len(names) // 2
    for index, name in enumerate(names):
        slots[middle + (index + 1) // 2 * (1 if index % 2 == 0 else -1)] = name
    return slots


def small(piece):
    if piece.key[0] == "mos":
        return "_lv_" in piece.key[1] or piece.key[2] * piece.key[4] <= 4 and piece.key[3] <= 0.5
    return piece.key[0] == "res" and piece.key[2] * piece.key[3] <= 10


def dac_rows(pieces, cells):
    by_name = {piece.name: piece for piece in pieces}
    order = centroid_order()
    source = lambda name: by_name.get(f"xbin/xmsrc{name[4:]}" if name.startswith("xbin") else f"{name}/xmsrc")
    switch = lambda name: by_name.get(f"xbin/xmsw{name[4:]}" if name.startswith("xbin") else f"{name}/xmsw")
    ends = lambda: Piece("dummy", END_DUMMY, ["vss"] * 4, "dummy")
    sources = [ends()] + [source(name) for name in order if source(name)] + [ends()]
    width = sum(cells[piece.key].box[2] - cells[piece.key].box[0] + DEVICE_GAP for piece in sources) - DEVICE_GAP
    strip = Piece("dummy", strip_dummy(width, cells), ["vss"] * 4, "dummy")
    return [[strip], sources, [Piece("dummy", strip.key, ["vss"] * 4, "dummy")],
            [switch(name) for name in order if switch(name)]]


def strip_dummy(width, cells):
    """A long-gate dummy above and below the source row, as wide as the row"""
    ring = cells[END_DUMMY].box[2] - cells[END_DUMMY].box[0] - END_DUMMY[3]
    return ("mos", "sg13_hv_nmos", 2.0, round(width - ring, 1), 1)


def packed(pieces, cells, width_limit, gap):
    rows, row, used = [], [], 0.0
    for piece in pieces:
        box = cells[piece.key].box
        wide = box[2] - box[0]
        if row and used + wide > width_limit:
            rows.append(row)
            row, used = [], 0.0
        row.append(piece)
        used += wide + gap
    return rows + ([row] if row else [])


# ------------------------------------------------------------------------------
# Layout database
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.paint = defaultdict(list)
        self.uses = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        self.paint[layer].append((units(min(x0, x1)), units(min(y0, y1)), units(max(x0, x1)), units(max(y0, y1))))

    def square(self, layers, x, y, size):
        for layer in layers:
            self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def mag(self, name):
        lines = ["magic", "tech ihp-sg13g2", "magscale 1 2", "timestamp 0"]
        for layer, rects in self.paint.items():
            lines.append(f"<< {layer} >>")
            lines += [f"rect {a} {b} {c} {d}" for a, b, c, d in rects]
        for cell, instance, x, y in self.uses:
            factor = round(cell.scale / GRID)
            fixed = [round(value / GRID) for value in cell.fixed]
            lines += [f"use {cell.name}  {instance}", f"timestamp {cell.timestamp}",
                      f"transform 1 0 {units(x)} 0 1 {units(y)}", "box " + " ".join(map(str, fixed))]
        lines.append("<< labels >>")
        for index, (layer, rect, text) in enumerate(self.labels, 1):
            lines += [f"rlabel {layer} {' '.join(str(units(v)) for v in rect)} 0 {text}", f"port {index} nsew"]
        return "\n".join(lines + ["<< end >>"]) + "\n"


# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

def resistor_blocks(source, target):
    """Magic leaves EXTBlock out of its GDS, so it is drawn here over each rppd strip and its heads."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    grow = round(0.18 / layout.dbu)
    close = round(0.16 / layout.dbu)
    block = (body + poly.interacting(body)).sized(grow).sized(close).sized(-close).merged()
    top.shapes(layout.layer(111, 0)).insert(block)
    layout.write(str(target))


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(str(png), round(1000 * box.width() / box.height()) + 20, 1020)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def generated(keys, out, tag="variants"):
    script = [f"load {tag} -force"]
    for index, key in enumerate(keys):
        script += [f"box {index * 60}um 0 {index * 60}um 0", variant_tcl(key, f"v{index}")]
    script.append("writeall force")
    run_magic((tag, "\n".join(script)), out)
    uses = dict(re.findall(r"^use (\S+)\s+v(\d+)$", (out / f"{tag}.mag").read_text(), re.M))
    (out / f"{tag}.mag").unlink()
    made = {int(index): Cell(out / f"{name}.mag") for name, index in uses.items()}
    return {key: made[index] for index, key in enumerate(keys)}


def main(out):
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.mag"):
        old.unlink()
    cells = read_netlists(NETLISTS)
    ports = cells["ramp"][0]
    pieces = [piece for device in flatten(cells, "ramp") for piece in pieces_of(device)]

    # Devices from the kit generators; the strip dummies take their length from the source row
    keys = {piece.key for piece in pieces} | {END_DUMMY}
    cells_by_key = generated(sorted(keys, key=str), out)
    rows = dac_rows(pieces, cells_by_key)
    strip = rows[0][0].key
    cells_by_key |= generated([strip], out, "strip")

    # Rows, from the reference at the bottom to the centre samplers at the top
    group = lambda name, kind: [piece for piece in pieces if piece.group == name and piece.key[0] == kind]
    stack = []
    for name in ("xref", "dac", "xsteer", "xvcen"):
        if name == "dac":
            stack += [("device", row) for row in rows]
            continue
        # Logic and its small delay resistors in short rows of their own, so that its nets stay short
        logic = [piece for piece in pieces if piece.group == name and small(piece)]
        stack += [("cap", row) for row in packed(group(name, "cap"), cells_by_key, ROW_WIDTH, CAP_GAP)]
        stack += [("device", row) for row in packed([piece for piece in group(name, "res") if piece not in logic],
                                                     cells_by_key, ROW_WIDTH, DEVICE_GAP)]
        stack += [("device", row) for row in packed([piece for piece in group(name, "mos") if piece not in logic],
                                                     cells_by_key, ROW_WIDTH, DEVICE_GAP)]
        lead = [piece for name_first in LOGIC_FIRST.get(name, []) for piece in logic if piece.name == f"{name}/{name_first}"]
        logic = lead + [piece for piece in logic if piece not in lead]
        stack += [("device", row) for row in packed(logic, cells_by_key, LOGIC_WIDTH, LOGIC_GAP)][::-1]
    rows = stack

    # x placement and the points that are wired
    stubs = []
    metal_bars = []
    placed = []         # (row, cell, piece, x of the cell's origin)
    drawing = Drawing()
    for number_of_row, (kind, row) in enumerate(rows):
        gap = CAP_GAP if kind == "cap" else DEVICE_GAP
        widths = [cells_by_key[piece.key].box[2] - cells_by_key[piece.key].box[0] for piece in row]
        x = 0.0
        for piece, wide in zip(row, widths):
            cell = cells_by_key[piece.key]
            origin = x - cell.box[0]
            placed.append((number_of_row, cell, piece, origin))
            x += wide + gap
    row_height = defaultdict(float)
    for number_of_row, cell, piece, origin in placed:
        pads = CAP_PADS if piece.key[0] == "cap" else 0.0
        row_height[number_of_row] = max(row_height[number_of_row], cell.box[3] - cell.box[1] + pads)

    for number_of_row, cell, piece, origin in placed:
        if piece.key[0] == "cap":
            # plate connections above the plate: Metal5 tab for the bottom, TopMetal1 and TopVia1 for the top
            x0, y0, x1, y1 = cell.fixed
            stubs.append((piece.nets[0], (x0 + x1) / 2 + origin, ("top", cell, y1, (y0 + y1) / 2), number_of_row, "up"))
            stubs.append((piece.nets[1], x0 + origin + 0.5, ("bottom", cell, y1), number_of_row, "up"))
            continue
        points, bars = cell.terminals(piece.key)
        for terminal, x, y, direction, pad in points:
            stubs.append((piece.nets[terminal], x + origin, (y, cell, pad, origin), number_of_row, direction))
        metal_bars.append((number_of_row, cell, origin, bars))

    # Channels: one below and one above every row
    channel_of = lambda row, direction: 2 * row + (direction == "up")
    net_channels = defaultdict(set)
    for net, x, y, row, direction in stubs:
        net_channels[net].add(channel_of(row, direction))
    xs = defaultdict(list)
    for net, x, y, row, direction in stubs:
        xs[net].append(x)

    # Metal4 columns between the channels of one net
    columns, taken = {}, []
    for net, x, y, row, direction in stubs:
        if isinstance(y[0], str):
            # the via stacks beside a cap_cmim block Metal4 across its row
            taken.append((x, 2 * row, 2 * row + 1))
    for net in sorted(net_channels, key=lambda net: -(max(net_channels[net]) - min(net_channels[net]))):
        low, high = min(net_channels[net]), max(net_channels[net])
        if low == high:
            continue
        middle_x = sorted(xs[net])[len(xs[net]) // 2]
        for step in range(4000):
            x = round((middle_x + (step + 1) // 2 * (1 if step % 2 else -1) * COLUMN_PITCH) / GRID) * GRID
            if all(abs(x - other) >= COLUMN_PITCH or low > top or high < bottom for other, bottom, top in taken):
                break
        columns[net] = x
        taken.append((x, low, high))

    # Tracks by the left-edge rule
    spans = defaultdict(dict)
    for net, x, y, row, direction in stubs:
        channel = channel_of(row, direction)
        low, high = spans[channel].get(net, (x, x))
        spans[channel][net] = (min(low, x), max(high, x))
    for net, x in columns.items():
        for channel in range(min(net_channels[net]), max(net_channels[net]) + 1):
            if channel in net_channels[net]:
                low, high = spans[channel][net]
                spans[channel][net] = (min(low, x), max(high, x))
    track_of, track_count = {}, defaultdict(int)
    for channel, nets in spans.items():
        ends = []
        for net, (low, high) in sorted(nets.items(), key=lambda item: item[1][0]):
            for index, end in enumerate(ends):
                if end + 2 * TRACK_END + 0.6 < low:
                    ends[index] = high
                    break
            else:
                index = len(ends)
                ends.append(high)
            track_of[channel, net] = index
        track_count[channel] = len(ends)

    # y of every row and channel
    channel_y, row_y, height = {}, {}, 0.0
    for number_of_row in range(len(rows)):
        for side in (0, 1):
            channel = 2 * number_of_row + side
            channel_y[channel] = height
            height += 2 * CHANNEL_EDGE + track_count[channel] * TRACK_PITCH
            if side == 0:
                row_y[number_of_row] = height + ROW_SPACE
                height += 2 * ROW_SPACE + row_height[number_of_row]
    track_y = lambda channel, net: channel_y[channel] + CHANNEL_EDGE + (track_of[channel, net] + 0.5) * TRACK_PITCH

    def base_of(row, cell):
        return row_y[row] - cell.box[1]

    # Devices
    for number_of_row, cell, piece, origin in placed:
        base = base_of(number_of_row, cell)
        instance = re.sub(r"[^\w]", "_", piece.name) + f"_{len(drawing.uses)}"
        drawing.uses.append((cell, instance, origin, base))

    # Stubs from every terminal to its track
    for net, x, y, row, direction in stubs:
        channel = channel_of(row, direction)
        level = track_y(channel, net)
        if isinstance(y[0], str):
            cell = y[1]
            base = base_of(row, cell)
            edge = base + y[2]
            if y[0] == "top":
                pad = edge + 2.4
                drawing.rect("metal6", x - 0.9, base + y[3], x + 0.9, pad + 0.7)
                drawing.square(["via5"], x, pad, 0.8)
                drawing.square(["metal5"], x, pad, 1.0)
            else:
                pad = edge + 0.8
                drawing.rect("metal5", x - 0.3, edge - 0.2, x + 0.3, pad + 0.3)
            drawing.square(["metal4", "metal3", "metal2"], x, pad, 0.4)
            drawing.square(["via4", "via3", "via2"], x, pad, CUT)
            point = pad
        else:
            local, cell, (x0, y0, x1, y1), origin = y
            base = base_of(row, cell)
            point = base + local
            drawing.rect("metal1", origin + x0, base + y0, origin + x1, base + y1)
            if direction == "down":
                # a flat Metal2 pad keeps clear of the diffusion pads above a gate
                drawing.rect("metal2", x - VIA_PAD / 2, point - CUT / 2, x + VIA_PAD / 2, point + CUT / 2)
            else:
                drawing.square(["metal2"], x, point, VIA_PAD)
            drawing.square(["via1"], x, point, CUT)
        drawing.rect("metal2", x - STUB / 2, point, x + STUB / 2, level)
        drawing.square(["metal2"], x, level, VIA_PAD)
        drawing.square(["via2"], x, level, CUT)
    for row, cell, origin, bars in metal_bars:
        base = base_of(row, cell)
        for x0, y0, x1, y1 in bars:
            drawing.rect("metal1", origin + x0, base + y0, origin + x1, base + y1)

    # Tracks, columns and port labels
    labelled = set()
    for (channel, net), index in track_of.items():
        low, high = spans[channel][net]
        level = track_y(channel, net)
        reach = max(TRACK_END, (TRACK_LENGTH - (high - low)) / 2)
        rect = (low - reach, level - PAD / 2, high + reach, level + PAD / 2)
        drawing.rect("metal3", *rect)
        if net in ports and net not in labelled:
            labelled.add(net)
            drawing.labels.append(("metal3", rect, net))
    for net, x in columns.items():
        levels = [track_y(channel, net) for channel in net_channels[net]]
        drawing.rect("metal4", x - PAD / 2, min(levels) - TRACK_END, x + PAD / 2, max(levels) + TRACK_END)
        for level in levels:
            drawing.square(["via3"], x, level, CUT)
    missing = [port for port in ports if port not in labelled]
    if missing:
        print("ports with nothing drawn: " + " ".join(missing))

    (out / "ramp.mag").write_text(drawing.mag("ramp"))
    run_magic(("write", "\n".join([
        "load ramp", "select top cell", "expand",
        "gds write ramp_magic.gds"])), out)
    resistor_blocks(out / "ramp_magic.gds", out / "ramp.gds")
    size = (max(c.box[2] + o for r, c, p, o in placed), height)
    count = sum(1 for r, c, p, o in placed if p.key[0] == "mos")
    print(f"ramp layout: {size[0]:.1f} x {size[1]:.1f} um, {count} MOS pieces, {len(placed)} pieces")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--png"]:
        picture(Path(sys.argv[2]), Path(sys.argv[3]))
    else:
        main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout")
