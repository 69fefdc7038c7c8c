import sys

import klayout.db as db

GRID = 0.005

# SKY130 LAYERS
DIFF, TAP, POLY, LICON, LI, MCON = (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, NPC = (89, 44), (93, 44), (94, 20), (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16)}

# SAMPLING UNITS
# Each 2 pF capacitor of the schematic is two units of half its width, so netgen merges them back.
UNIT_W, UNIT_H = 15.75, 31.5
PLATE = 0.2                        # metal3 around capm
PLATE_GAP = 1.4                    # between bottom plates (capm.2b)
PITCH_X = UNIT_W + 2 * PLATE + PLATE_GAP
PITCH_Y = UNIT_H + 2 * PLATE + PLATE_GAP
CHANNEL = 41.1                     # between the two active rows

# CHANNEL HEIGHTS, from the top of row 0
GATE_Y0 = 3.0                      # first gate line
TAP_Y = 8.8
DEVICE_Y = 10.0                    # bottom of every switch's diffusion
TRACK_Y0 = 13.0
PITCH = 0.7                        # horizontal met1 lines
STEP = 1.3                         # switches in a row

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("alcove_array")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(
        db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, name, x0, y0, x1, y1):
    box(PIN[layer], x0, y0, x1, y1)
    top.shapes(layout.layer(*LABEL[layer])).insert(
        db.DText(name, db.DTrans(db.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))))


# VIAS
def stacked(cut, cut_size, lower, lower_size, upper, upper_size):
    def via(x, y):
        square(cut, x, y, cut_size)
        square(lower, x, y, lower_size)
        square(upper, x, y, upper_size)
    return via


via1 = stacked(VIA1, 0.15, MET1, 0.32, MET2, 0.32)
via2 = stacked(VIA2, 0.2, MET2, 0.37, MET3, 0.37)
via3 = stacked(VIA3, 0.2, MET3, 0.38, MET4, 0.33)


def contact(x, y):
    square(LICON, x, y, 0.17)


# ROUTING
# Every horizontal run is met1 and every vertical run met2, so any crossing is legal.
# A pin is a met2 run from its via to the track of its net, which is drawn at the end
# over the span of its pins.
tracks = {}                        # net: y
spans = {}                         # net: [x, ...]


def connect(net, x, y):
    track_y = tracks[net]
    box(MET2, x - 0.185, min(y, track_y) - 0.16, x + 0.185, max(y, track_y) + 0.16)
    via1(x, track_y)
    spans.setdefault(net, []).append(x)


def draw_tracks(reach):
    for net, xs in spans.items():
        x0, x1 = min(xs + reach.get(net, [])), max(xs + reach.get(net, []))
        box(MET1, x0 - 0.16, tracks[net] - 0.16, x1 + 0.16, tracks[net] + 0.16)


# MIM UNITS
def capacitor(x0, y0, width, height):
    box(CAPM, x0, y0, x0 + width, y0 + height)
    box(MET4, x0, y0, x0 + width, y0 + height)
    columns, rows = max(1, int((width - 0.5) / 2.0) + 1), max(1, int((height - 0.5) / 2.0) + 1)
    for i in range(columns):
        for j in range(rows):
            x = x0 + width / 2 + (i - (columns - 1) / 2) * 2.0
            y = y0 + height / 2 + (j - (rows - 1) / 2) * 2.0
            square(VIA3, x, y, 0.2)


def top_tab(x, edge_y, direction, side=1):
    # The top plate leaves through met4 onto a met3 island 1.4 um clear of the bottom plate.
    island_y = edge_y + direction * (PLATE + PLATE_GAP + 0.3)
    box(MET4, x - side * 0.85, edge_y - direction * 0.5, x - side * 0.35, island_y + direction * 0.2)
    box(MET3, x - side * 0.9, island_y - 0.3, x + side * 0.3, island_y + 0.3)
    via3(x - side * 0.6, island_y)
    via2(x, island_y)
    return island_y


def bottom_tab(x, edge_y, direction):
    box(MET3, x - 0.3, edge_y, x + 0.3, edge_y + direction * 1.0)
    via2(x, edge_y + direction * 0.7)
    return edge_y + direction * 0.7


def dummy(x0, y0, width, height, side):
    # Both plates on VSSA, so LVS drops the device; the ring or rung lies under the extension.
    capacitor(x0, y0, width, height)
    grow = {"left": (-1.4, 0, 0, 0), "right": (0, 0, 1.4, 0), "down": (0, -1.4, 0, 0), "up": (0, 0, 0, 1.4)}[side]
    box(MET3, x0 - PLATE + grow[0], y0 - PLATE + grow[1], x0 + width + PLATE + grow[2], y0 + height + PLATE + grow[3])
    along_x = side in ("up", "down")
    for offset in (-0.25, 0.25):
        if along_x:
            x = x0 + width * (0.5 + offset)
            y = y0 - 0.9 if side == "down" else y0 + height + 0.9
            box(MET4, x - 0.6, y0 + 0.5 if side == "down" else y0 + height - 0.5, x - 0.1, y + 0.2 * (1 if side == "up" else -1))
            via3(x - 0.35, y)
            via2(x + 0.35, y)
        else:
            y = y0 + height * (0.5 + offset)
            x = x0 - 0.9 if side == "left" else x0 + width + 0.9
            box(MET4, x0 + 0.5 if side == "left" else x0 + width - 0.5, y + 0.1, x + 0.2 * (1 if side == "right" else -1), y + 0.6)
            via3(x, y + 0.35)
            via2(x, y - 0.35)


# SWITCHES
def nfet(x, width, length, left, gate, right, y=DEVICE_Y, bridge=None):
    reach = length / 2 + 0.3
    box(DIFF, x - reach, y, x + reach, y + width)
    box(POLY, x - length / 2, y - 0.53, x + length / 2, y + width + 0.13)
    box(POLY, x - 0.165, y - 0.53, x + 0.165, y - 0.2)
    contact(x, y - 0.365)
    box(NPC, x - 0.185, y - 0.55, x + 0.185, y - 0.18)
    square(LI, x, y - 0.365, 0.33)
    square(MCON, x, y - 0.365, 0.17)
    via1(x, y - 0.365)
    count = int((width - 0.25) / 0.34) + 1
    first = y + width / 2 - (count - 1) * 0.17
    offset = length / 2 + 0.14
    for side, net in ((-1, left), (1, right)):
        cx = x + side * offset
        for i in range(count):
            contact(cx, first + i * 0.34)
        inner, outer = cx - side * 0.085, cx + side * 0.165
        box(LI, inner, first - 0.165, outer, first + (count - 1) * 0.34 + 0.165)
        if side == bridge:
            # li across to the neighbour's contacts on the same net, which spares this plate a drop
            reach_x = cx + side * (STEP - 2 * offset)
            box(LI, min(inner, reach_x + side * 0.085), first - 0.165, max(inner, reach_x + side * 0.085), first + 0.165)
            continue
        pad = first + (count - 1) * 0.34
        square(MCON, cx, pad, 0.17)
        via1(cx, pad)
        connect(net, cx, pad)
    connect(gate, x, y - 0.365)


def place(devices, start, step, reserved):
    # Switches go outward from start, skipping the columns where unit pins pass. A bridged
    # switch keeps its outer neighbour exactly one step away.
    x = start
    placed = []
    for i, device in enumerate(devices):
        if not (i and len(devices[i - 1]) > 4):
            span = [0, step] if len(device) > 4 else [0]
            while any(abs(x + offset - r) < 1.1 for offset in span for r in reserved):
                x += step * 0.1
        placed.append((snap(x), device))
        x += step
    return placed


def tap_row(x0, x1, y):
    box(TAP, x0, y - 0.205, x1, y + 0.205)
    box(PSDM, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    box(LI, x0, y - 0.165, x1, y + 0.165)
    box(MET1, x0, y - 0.16, x1, y + 0.16)
    x = x0 + 0.3
    while x < x1 - 0.3:
        contact(x, y)
        square(MCON, x, y, 0.17)
        x += 1.0


# NETS OF ONE STAGE, as in alcove_array_stage: (W, left, gate, right[, bridged])
# Left is the outer side. Each bottom-plate reset sits just inside the sampling switch of its
# plate and reaches it in li, so the plate gains no drop of its own.
def stage_switches(path, stage):
    top_in, bot_in, out = ("INP", "INN", "XP") if path == "P" else ("INN", "INP", "XN")
    pc = "p" if path == "P" else "n"
    name = path + stage
    s, p, h, v = "S" + stage, "P" + stage, "H" + stage, "V" + stage
    devices = []
    for k in (1, 2, 3):
        devices.append((1.0, top_in, s, f"{name}.t{k}"))
        devices.append((0.42, f"{name}.b{k}", v, "VCM", "bridged"))
        devices.append((1.0, bot_in, s, f"{name}.b{k}"))
    devices += [(2.0, top_in, h, f"{name}.b1"), (2.0, f"{name}.t1", h, f"{name}.b2"),
                (2.0, f"{name}.t2", h, f"{name}.b3"), (2.0, f"{name}.t3", h, out),
                (0.5, "pc2" + pc, p, f"{name}.b2"), (0.5, "pc3" + pc, p, f"{name}.b3")]
    return devices


# MAIN ARRAY
# Row 0 holds the P units left of the axis and the N units right of it; every unit's partner
# sits at the point reflection through the centre, so each capacitor has its centroid there.
# Columns 0 to 5 carry A1 B1 B2 A2 A3 B3, which evens out the wire on stages A and B.
COLUMN_CAPS = [("A", 1), ("B", 1), ("B", 2), ("A", 2), ("A", 3), ("B", 3)]

# Each stage's lines run in stack order, so neighbours are either one capacitor or shorted in
# hold. Stages pair up b1 to b1 (PA with NB, PB with NA), because those two plates sit on the
# same pin in every phase and their coupling draws no charge.
# The precharge nets jump when DP rises in the last cycle of a hold. Their lines lie low in the
# channel, between VSSA shields, so that their drops are short and every wire of theirs crosses
# INP and INN alike. The inputs lie between two shields and the outputs between two more.
# VCM takes the charge of the bottom plates when they are reset. It runs under the lowest
# shield, where its drops are short, and again over the inputs' upper shield, so INP and INN
# each have one VCM line at the same distance. The two lines are joined outside the ring.
main_tracks = ["VCM", "shield0", "INP", "INN", "shield1", "VCM.upper", "pc2", "pc3", "shield2", "X"]
stack = [f"{plate}{k}" for k in (1, 2, 3) for plate in "bt"]
for pair in (("PA", "NB"), ("PB", "NA")):
    main_tracks.append("shield" + pair[0])
    main_tracks += [f"{pair[0]}.{line}" for line in reversed(stack)]
    main_tracks += [f"{pair[1]}.{line}" for line in stack]
main_tracks.append("shield3")
merged = {"pc2p": "pc2", "pc2n": "pc2", "pc3p": "pc3", "pc3n": "pc3", "XP": "X", "XN": "X"}
for i, net in enumerate(main_tracks):
    tracks[net] = TRACK_Y0 + i * PITCH
for net, shared in merged.items():
    tracks[net] = tracks[shared]
gate_names = ["SA", "PA", "HA", "SB", "PB", "HB", "VA", "VB"]
for i, net in enumerate(gate_names):
    tracks[net] = GATE_Y0 + i * PITCH
assert tracks[main_tracks[-1]] + 0.16 < CHANNEL - 2.2


def column_x(column):
    return (column - 5.5) * PITCH_X


def row_y(row):
    return [-UNIT_H - PITCH_Y, -UNIT_H, CHANNEL, CHANNEL + PITCH_Y][row + 1]


reserved = []
for column in range(-1, 13):
    for row in (-1, 0, 1, 2):
        x0, y0 = column_x(column) - UNIT_W / 2, row_y(row)
        if column in (-1, 12):
            dummy(x0, y0, UNIT_W, UNIT_H, "left" if column < 0 else "right")
            continue
        if row in (-1, 2):
            dummy(x0, y0, UNIT_W, UNIT_H, "down" if row < 0 else "up")
            continue
        capacitor(x0, y0, UNIT_W, UNIT_H)
        box(MET3, x0 - PLATE, y0 - PLATE, x0 + UNIT_W + PLATE, y0 + UNIT_H + PLATE)
        left_half = column < 6
        index = column if left_half else 11 - column
        stage, k = COLUMN_CAPS[index]
        path = "P" if left_half == (row == 0) else "N"
        mirror = 1 if left_half else -1
        middle = column_x(column)
        xb = middle + mirror * (-UNIT_W / 2 + (2.0 if row == 0 else 4.0))
        xt = middle + mirror * (UNIT_W / 2 - (2.5 if row == 0 else 4.5))
        edge, direction = (0.0, 1) if row == 0 else (CHANNEL, -1)
        connect(f"{path}{stage}.b{k}", xb, bottom_tab(xb, edge + direction * PLATE, direction))
        connect(f"{path}{stage}.t{k}", xt, top_tab(xt, edge, direction, mirror))
        reserved += [xb, xt]

p_devices = stage_switches("P", "A") + stage_switches("P", "B")
n_devices = stage_switches("N", "A") + stage_switches("N", "B")
placed = place(p_devices, -0.8, -STEP, reserved)
for (x, (width, left, gate, right, *bridged)), (_, n_left, _, n_right, *_) in zip(placed, n_devices):
    nfet(x, width, 0.3, left, gate, right, bridge=-1 if bridged else None)
    nfet(-x, width, 0.3, n_right, gate, n_left, bridge=1 if bridged else None)
row_reach = abs(placed[-1][0]) + 1.0
box(NSDM, -row_reach, DEVICE_Y - 0.125, row_reach, DEVICE_Y + 2.125)

RING = column_x(12) + UNIT_W / 2 + PLATE + 0.7     # centre of the ring's sides
EDGE = RING + 4.0                                  # port ends, outside the side routes
tap_row(-RING, RING, TAP_Y)
via1(-RING, TAP_Y)
via1(RING, TAP_Y)
main_reach = {net: [-EDGE, EDGE] for net in ["INP", "INN", "VCM", "VCM.upper"] + gate_names}
main_reach.update({"pc2p": [-RING - 1.5], "pc3p": [-RING - 2.5], "XP": [-EDGE],
                   "pc2n": [RING + 1.5], "pc3n": [RING + 2.5], "XN": [EDGE]})
for sign in (-1, 1):
    box(MET2, sign * (RING + 3.5) - 0.185, tracks["VCM"] - 0.16, sign * (RING + 3.5) + 0.185, tracks["VCM.upper"] + 0.16)
    for net in ("VCM", "VCM.upper"):
        via1(sign * (RING + 3.5), tracks[net])
        spans.setdefault(net, []).append(sign * (RING + 3.5))
for net in main_tracks:
    if net.startswith("shield"):
        spans[net] = [-RING, RING]
        via1(-RING, tracks[net])
        via1(RING, tracks[net])
draw_tracks(main_reach)
spans.clear()

# PRECHARGE GROUPS
# Every unit is single, so the P and N units sit in mirror pairs about the axis: the bank
# largest innermost, then C_PC3, then a dummy of C_PC3's size. Every bottom plate is VSSA on
# one shared met3 plate.
BANK = [1.58, 2.3, 3.31, 4.75]
PC3 = 7.6                          # side of C_PC3, as in alcove_array_precharge
GAP = 1.5
side_x = {"pc2p": -RING - 1.5, "pc3p": -RING - 2.5, "pc2n": RING + 1.5, "pc3n": RING + 2.5}
channel_y = dict(tracks)
strip_top = row_y(-1) - PLATE - 1.4 - 2.6
strip_base = strip_top - max(BANK + [PC3])

tracks.clear()
strip_tracks = [("PCP", "PCN"), ("pc2p", "pc2n"), ("pc3p", "pc3n")] + [(f"k{i}p", f"k{i}n") for i in range(4)]
for i, nets in enumerate(strip_tracks):
    for net in nets:
        tracks[net] = strip_base - 3.0 - i * PITCH
strip_device_y = min(tracks.values()) - 1.3
strip_gates = ["DP", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]
for i, net in enumerate(strip_gates):
    tracks[net] = strip_device_y - 2.0 - i * PITCH

units = []
edge = -GAP / 2
for net, size in [(f"k{i}p", BANK[i]) for i in (3, 2, 1, 0)] + [("pc3p", PC3), (None, PC3)]:
    units.append((net, edge - size, size))
    edge -= size + GAP
mirror_net = {None: None}
strip_reserved = []
for net, x0, size in units:
    for side, name, left in ((1, net, x0), (-1, mirror_net.get(net, (net or "")[:-1] + "n"), -x0 - size)):
        capacitor(left, strip_base, size, size)
        if name is None:
            tie = left - 0.5 if side > 0 else left + size + 0.5
            box(MET4, tie - side * 0.3, strip_base + 1.0, tie + side * size / 2, strip_base + 1.6)
            via3(tie, strip_base + 1.3)
            continue
        xt = left + size / 2
        connect(name, xt, top_tab(xt, strip_base, -1, side))
        strip_reserved.append(xt)
strip_left = units[-1][1]
box(MET3, strip_left - 1.2, strip_base - PLATE, -strip_left + 1.2, strip_top + PLATE + 1.2)

precharge = [(0.42, "pc2p", f"TRIM{i}", f"k{i}p") for i in range(4)]
precharge += [(0.5, "PCP", "DP", "pc2p"), (0.5, "PCP", "DP", "pc3p")]
to_n = {"pc2p": "pc2n", "pc3p": "pc3n", "PCP": "PCN"}
for x, (width, left, gate, right) in place(precharge, -0.8, -STEP, strip_reserved):
    nfet(x, width, 0.3, left, gate, right, strip_device_y)
    nfet(-x, width, 0.3, to_n.get(right, right[:-1] + "n"), gate, to_n.get(left, left[:-1] + "n"), strip_device_y)
    strip_reach_x = abs(x) + 1.0
box(NSDM, -strip_reach_x, strip_device_y - 0.125, strip_reach_x, strip_device_y + 0.625)
tap_row(-RING, RING, strip_device_y - 1.2)
via1(-RING, strip_device_y - 1.2)
via1(RING, strip_device_y - 1.2)
strip_reach = {net: [-EDGE] for net in ["PCP"] + strip_gates}
strip_reach["PCN"] = [EDGE]
strip_reach.update({net: [x] for net, x in side_x.items()})
draw_tracks(strip_reach)

# SIDE ROUTES from the precharge groups up to the channel
for net, x in side_x.items():
    box(MET2, x - 0.185, tracks[net] - 0.16, x + 0.185, channel_y[net] + 0.16)
    via1(x, tracks[net])
    via1(x, channel_y[net])

# VSSA RING: met2 under the dummies' plate extensions, and a rung above the precharge plate
ring_top = row_y(2) + UNIT_H + PLATE + 0.7
ring_bottom = tracks["TRIM3"] - 1.0
for sign in (-1, 1):
    box(MET2, sign * (RING - 0.5), ring_bottom - 0.5, sign * (RING + 0.5), ring_top + 0.5)
box(MET2, -RING - 0.5, ring_top - 0.5, RING + 0.5, ring_top + 0.5)
box(MET2, -RING - 0.5, ring_bottom - 0.5, RING + 0.5, ring_bottom + 0.5)
rung = row_y(-1) - PLATE - 0.7
box(MET2, -RING - 0.5, strip_top + PLATE + 0.4, RING + 0.5, rung + 0.5)
x = strip_left + 0.5
while x < -strip_left:
    via2(x, strip_top + PLATE + 0.7)
    x += 4.0

# PORTS
ports = {"INP": -1, "INN": -1, "XP": -1, "XN": 1, "SA": -1, "PA": -1, "HA": -1, "SB": -1, "PB": -1, "HB": -1}
ports.update({"VCM": -1, "VA": -1, "VB": -1})
ports.update({"PCP": -1, "PCN": 1, "DP": -1, "TRIM0": -1, "TRIM1": -1, "TRIM2": -1, "TRIM3": -1})
for net, side in ports.items():
    y = tracks.get(net, channel_y.get(net))
    label(MET1, net, side * EDGE - 0.16, y - 0.16, side * EDGE + 0.16, y + 0.16)
label(MET2, "VSSA", -RING - 0.5, ring_top - 0.5, -RING + 0.5, ring_top + 0.5)

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/alcove_array.gds")
