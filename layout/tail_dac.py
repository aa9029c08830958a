# ----------------------------------------------------------------------------
# tail_dac.py   layout of the 6-bit tail current DAC
# ----------------------------------------------------------------------------

import math

import pya

import kit

LAYER = dict(kit.LAYER, NWell=(31, 0))

# ----------------------------------------------------------------------------
# Unit array map
# ----------------------------------------------------------------------------
# Seen from above, top row first. F is the fixed leg xleg_f, 0 to 4 the code
# legs xleg_0 to xleg_4, R the reference diode xdref and D a dummy with every
# terminal on gnd. Every row reads the same from either end, and the map the
# same upside down, so each leg's units are symmetric about both axes through
# the centre unit, the single unit of leg 0. Each row holds four tracked legs
# at most. R has no track: its drains join a dref line on Metal3 inside the
# row's own units, which leaves the gap between rows to the tracked legs.

ARRAY = [
    "DDDDDDDDDDDDDDDDD",
    "DF3RF4FRFRF4FR3FD",
    "DF4F2FRF4FRF2F4FD",
    "DFR4FRF3F3FRF4RFD",
    "DFRR14RR0RR41RRFD",
    "DFR4FRF3F3FRF4RFD",
    "DF4F2FRF4FRF2F4FD",
    "DF3RF4FRFRF4FR3FD",
    "DDDDDDDDDDDDDDDDD",
]

LEG_COUNT = {"F": 46, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "R": 28}
LEG_ORDER = "F43210"

# ----------------------------------------------------------------------------
# Dimensions, um
# ----------------------------------------------------------------------------

UNIT_W       = 2.1
UNIT_L       = 0.40
UNIT_PITCH   = UNIT_L + 0.90        # Activ space 0.22
GATE_PAD     = max(UNIT_L, 0.30)    # Cont 0.16 enclosed by 0.07
TRACK_W      = 0.37                 # Mn.e 0.24 space beside a line over 0.39
TRACK_PITCH  = 0.61
STRIP_W      = 0.16
STRIP_OFFSET = 0.07
STRIP_VIA_W  = 0.21                 # strip widened where Via1 lands (V1.c 0.01)
DREF_LINE    = (0.30, 1.20)         # dref line over a row's units, above its bottom
DREF_BUS_W   = 0.60

SWITCH_FINGER = 2.3
SWITCH_L      = 0.13
SWITCH_PITCH  = 4.2
SWITCH_BASE   = 1.2
SWITCHES = [            # bottom row first: leg, fingers, gate net
    ("F", 8, "vddl"),   # xsw_f in rows of eight fingers, parallel
    ("F", 8, "vddl"),
    ("F", 8, "vddl"),
    ("F", 8, "vddl"),
    ("F", 8, "vddl"),
    ("F", 6, "vddl"),
    ("4", 8, "codeg4"),
    ("4", 8, "codeg4"),
    ("3", 8, "codeg3"),
    ("2", 4, "codeg2"),
    ("1", 2, "codeg1"),
    ("0", 1, "codeg0"),
]
# Carry codeg5's line past the rows to xsw_range in the PMOS row, and vddl's
# on to the replica switch xsw_r, because neither switch sits in this column.
GATE_LINES = ["codeg5", "vddl", "codeg4", "codeg3", "codeg2", "codeg1", "codeg0"]
BUS_WIDTH = {"F": 1.6, "4": 1.2, "3": 0.8, "2": 0.5, "1": 0.4, "0": 0.4}
TAIL_WIDTH = 4.0

REPLICA_FINGERS = 14                # xsw_r in two mirrored rows
REPLICA_GAP     = 1.2               # dref rail between the rows

# Channel tracks between the reference row and the PMOS row, bottom first
REF_TRACKS = ["bandg0", "bandg1", "bandg2", "iref", "pnb", "nbias", "pmir", "gref"]
PORT_TRACKS = ["bandg0", "bandg1", "bandg2", "iref", "nbias"]


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Sheet:
    def __init__(self, top):
        self.top = top
        self.layout = top.layout()
        self.variants = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(kit.snap(min(x1, x2)), kit.snap(min(y1, y2)),
                       kit.snap(max(x1, x2)), kit.snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(box)

    def cuts(self, layer, x1, y1, x2, y2, margin_x, margin_y):
        """Centred array of cuts inside a box, kept margin_x and margin_y from its edges."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        size, space, wide = (0.16, 0.18, 0.20) if layer == "Cont" else (0.19, 0.22, 0.29)
        limit = 4 if layer == "Cont" else 3

        def fit(span, margin, gap):
            return math.floor((span - 2 * margin - size) / (size + gap) + 1e-6) + 1

        count = [fit(x2 - x1, margin_x, space), fit(y2 - y1, margin_y, space)]
        if min(count) < 1:
            raise ValueError(f"no room for {layer} in ({x1}, {y1}, {x2}, {y2})")
        space_x = space
        if min(count) > limit:
            space_x = wide
            count[0] = fit(x2 - x1, margin_x, wide)
        pitch_x, pitch_y = size + space_x, size + space

        # Half-grid corners round down, so that a cut keeps its size on the 5 nm grid.
        left = kit.snap((x1 + x2 - count[0] * pitch_x + space_x) / 2 - 0.0024)
        bottom = kit.snap((y1 + y2 - count[1] * pitch_y + space) / 2 - 0.0024)
        for column in range(count[0]):
            for row in range(count[1]):
                x, y = left + column * pitch_x, bottom + row * pitch_y
                self.rect(layer, x, y, x + size, y + size)

    def device(self, kind, w, l, ng, x, y):
        key = (kind, w, l, ng)
        if key not in self.variants:
            self.variants[key] = kit.pcell(self.layout, kind, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=ng)
        kit.place(self.top, self.variants[key], x, y)
        return Finger(w / ng, l, ng, x, y)

    def tap(self, kind, x, y, width, height):
        cell = kit.pcell(self.layout, kind, w=f"{width:.3f}u", l=f"{height:.3f}u")
        kit.place(self.top, cell, x, y)

    def label(self, metal, name, x, y):
        kit.label(self.top, metal, name, x, y)


class Finger:
    """Geometry of a MOS PCell placed unrotated: strips S D S ..., gates between."""

    def __init__(self, finger, l, ng, x, y):
        self.finger, self.l, self.ng = finger, l, ng
        self.x, self.bottom, self.top = x, y, y + finger
        self.pitch = l + 0.38
        self.right = x + 0.30 + ng * self.pitch

    def strip(self, index):
        return self.x + STRIP_OFFSET + STRIP_W / 2 + index * self.pitch

    def gate(self, index):
        left = self.x + 0.34 + index * self.pitch
        return left, left + self.l


def strip_extend(sheet, device, index, y):
    centre = device.strip(index)
    edge = device.top if y > device.top else device.bottom
    sheet.rect("Metal1", centre - STRIP_W / 2, edge, centre + STRIP_W / 2, y)


def strip_vias(sheet, device, index, y1, y2):
    centre = device.strip(index)
    sheet.rect("Metal1", centre - STRIP_VIA_W / 2, y1, centre + STRIP_VIA_W / 2, y2)
    sheet.cuts("Via1", centre - STRIP_VIA_W / 2, y1, centre + STRIP_VIA_W / 2, y2, 0.01, 0.05)


def gate_bar(sheet, devices, side, reach=()):
    """Contacted poly bar over the gate ends, side +1 above and -1 below, under a Metal1 bar reaching every x in reach."""
    first, last = devices[0], devices[-1]
    left = first.gate(0)[0]
    right = last.gate(last.ng - 1)[1]
    if right - left < 0.30:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    if side > 0:
        edge = max(device.top for device in devices)
    else:
        edge = min(device.bottom for device in devices)
    for device in devices:
        device_edge = device.top if side > 0 else device.bottom
        if device_edge != edge:
            for index in range(device.ng):
                gate_left, gate_right = device.gate(index)
                sheet.rect("GatPoly", gate_left, device_edge + side * 0.18, gate_right, edge + side * 0.18)
    sheet.rect("GatPoly", left, edge + side * 0.18, right, edge + side * 0.48)
    sheet.cuts("Cont", left, edge + side * 0.25, right, edge + side * 0.41, 0.07, 0.0)
    bar_left = min([left] + [x - 0.15 for x in reach])
    bar_right = max([right] + [x + 0.15 for x in reach])
    y1, y2 = sorted((edge + side * 0.20, edge + side * 0.46))
    sheet.rect("Metal1", bar_left, y1, bar_right, y2)
    return y1, y2


def riser(sheet, x, y1, y2, track, width=0.20):
    low, high = min(y1, track[0]), max(y2, track[1])
    sheet.rect("Metal2", x - width / 2, low, x + width / 2, high)
    sheet.cuts("Via2", x - width / 2, track[0], x + width / 2, track[1], (width - 0.19) / 2, 0.05)


def bar_via(sheet, x, bar):
    sheet.cuts("Via1", x - 0.15, bar[0], x + 0.15, bar[1], 0.05, 0.0)


# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------

def check_array():
    rows = [row[1:-1] for row in ARRAY[1:-1]]
    size_y, size_x = len(rows), len(rows[0])
    for leg, count in LEG_COUNT.items():
        places = [(column - size_x // 2, size_y // 2 - row)
                  for row, text in enumerate(rows) for column, mark in enumerate(text) if mark == leg]
        if len(places) != count:
            raise ValueError(f"leg {leg} has {len(places)} units, not {count}")
        if sum(x for x, _ in places) or sum(y for _, y in places):
            raise ValueError(f"leg {leg} is off the array's centre")


def array_rows():
    rows = list(reversed(ARRAY))
    nets = [[leg for leg in LEG_ORDER if leg in row] for row in rows]

    # Every row faces its gates up at one pitch, so that the map's centroids are
    # the silicon's. A row's highest track clears the next row's risers by at
    # least 0.21 um, and its gate line clears the next row's gnd rail by 0.22 um
    # (M1.e).
    most = max(len(row_nets) for row_nets in nets)
    gap = kit.snap(max((most - 1) * TRACK_PITCH + 0.21 - 0.15, 0.46 + 0.22 + 0.90))
    bottoms = [kit.snap(index * (UNIT_W + gap)) for index in range(len(rows))]
    return rows, nets, bottoms


def draw_array(sheet, x0):
    check_array()
    rows, nets, bottoms = array_rows()
    x_end = x0 + (len(rows[0]) - 1) * UNIT_PITCH + UNIT_L + 0.68
    tracks = {leg: [] for leg in LEG_ORDER}
    dref = []

    for index, (row, bottom) in enumerate(zip(rows, bottoms)):
        top = bottom + UNIT_W
        dref_line = (bottom + DREF_LINE[0], bottom + DREF_LINE[1])
        track_of = {}
        for number, leg in enumerate(nets[index]):
            centre = top - 0.20 + number * TRACK_PITCH
            track_of[leg] = (centre - TRACK_W / 2, centre + TRACK_W / 2)
        first = {}

        for column, mark in enumerate(row):
            x = x0 + column * UNIT_PITCH
            unit = sheet.device("nmos", UNIT_W, UNIT_L, 1, x, bottom)
            gate_left, gate_right = unit.gate(0)
            middle = (gate_left + gate_right) / 2
            strip_extend(sheet, unit, 0, bottom - 0.30)
            if mark == "D":
                strip_extend(sheet, unit, 1, bottom - 0.30)
                sheet.rect("GatPoly", middle - GATE_PAD / 2, bottom - 0.18, middle + GATE_PAD / 2, bottom - 0.70)
                sheet.rect("Cont", middle - 0.08, bottom - 0.47, middle + 0.08, bottom - 0.63)
                continue
            sheet.rect("GatPoly", middle - GATE_PAD / 2, top + 0.18, middle + GATE_PAD / 2, top + 0.48)
            sheet.rect("Cont", middle - 0.08, top + 0.25, middle + 0.08, top + 0.41)
            strip_vias(sheet, unit, 1, bottom + 0.15, top - 0.15)
            riser(sheet, unit.strip(1), bottom + 0.15, top - 0.15, dref_line if mark == "R" else track_of[mark])
            first.setdefault(mark, unit.strip(1) - 0.10)
        for leg, start in first.items():
            if leg == "R":
                dref.append(dref_line + (start,))
            else:
                tracks[leg].append(track_of[leg] + (start,))

        # Gate line of an active row, joined to the gref bus on the left
        if "R" in row:
            sheet.rect("Metal1", x0 - 1.20, top + 0.20, x_end, top + 0.46)
            sheet.cuts("Via1", x0 - 1.20, top + 0.20, x0 - 0.40, top + 0.46, 0.05, 0.0)

        # gnd rail under the row's sources; the lowest one reaches the tap below
        rail_bottom = bottom - (1.00 if index == 0 else 0.90)
        sheet.rect("Metal1", x0 - 2.0, rail_bottom, x_end + 1.0, bottom - 0.20)
    return x_end, bottoms[-1] + UNIT_W, tracks, dref


def draw_taps(sheet, x0, x_end, top_edge):
    bottom, top = -1.9, top_edge + 1.5
    sheet.tap("ptap1", x0 - 2.5, bottom, 1.0, top - bottom)
    sheet.tap("ptap1", x_end + 0.5, bottom, 1.0, top - bottom)
    sheet.tap("ptap1", x0 - 1.1, bottom, x_end - x0 + 1.2, 1.0)
    sheet.tap("ptap1", x0 - 1.1, top - 1.0, x_end - x0 + 1.2, 1.0)
    for y in (bottom, top - 1.0):
        sheet.rect("Metal1", x0 - 1.6, y + 0.08, x0 - 0.9, y + 0.92)
        sheet.rect("Metal1", x_end - 0.1, y + 0.08, x_end + 0.6, y + 0.92)
    sheet.label("Metal1", "gnd", x0 - 2.0, (bottom + top) / 2)
    return bottom, top


# ----------------------------------------------------------------------------
# Series switches and tail
# ----------------------------------------------------------------------------

def draw_switches(sheet, x_bus, tracks, cell_bottom):
    bus_x = {}
    x = x_bus
    for leg in LEG_ORDER:
        bus_x[leg] = (x, x + BUS_WIDTH[leg])
        x += BUS_WIDTH[leg] + 0.30
    x_gate = x
    x_switch = x_gate + len(GATE_LINES) * 0.60 + 0.60
    lines = {net: x_gate + number * 0.60 + 0.15 for number, net in enumerate(GATE_LINES)}
    x_tail = x_switch + max(0.30 + fingers * (SWITCH_L + 0.38) for _, fingers, _ in SWITCHES) + 1.0
    top = SWITCH_BASE + (len(SWITCHES) - 1) * SWITCH_PITCH + SWITCH_FINGER + 0.9
    spans = {leg: [(low, high) for low, high, _ in tracks[leg]] for leg in LEG_ORDER}
    line_top = {}

    for number, (leg, fingers, gate_net) in enumerate(SWITCHES):
        bottom = SWITCH_BASE + number * SWITCH_PITCH
        switch = sheet.device("nmos", fingers * SWITCH_FINGER, SWITCH_L, fingers, x_switch, bottom)
        band = (bottom + 0.20, bottom + SWITCH_FINGER - 0.20)

        # Leg side: even strips down to a rail that runs to the leg's bus
        rail = (bottom - 1.20, bottom - 0.20)
        for index in range(0, fingers + 1, 2):
            strip_extend(sheet, switch, index, bottom - 0.30)
        sheet.rect("Metal1", bus_x[leg][0], rail[0], switch.strip(fingers - fingers % 2) + 0.08, rail[1])
        sheet.cuts("Via1", bus_x[leg][0], rail[0], bus_x[leg][1], rail[1], 0.05, 0.05)
        spans[leg].append(rail)

        # Tail side: odd strips up through Metal2 and Metal3 straps to the tail bus
        for index in range(1, fingers + 1, 2):
            strip_vias(sheet, switch, index, *band)
        sheet.rect("Metal2", x_switch, band[0], x_tail + TAIL_WIDTH, band[1])
        sheet.rect("Metal3", x_switch, band[0], x_tail + TAIL_WIDTH, band[1])
        for index in range(0, fingers + 1, 2):
            centre = switch.strip(index)
            sheet.cuts("Via2", centre - 0.15, band[0], centre + 0.15, band[1], 0.05, 0.05)
        sheet.cuts("Via2", x_tail, band[0], x_tail + TAIL_WIDTH, band[1], 0.05, 0.05)
        sheet.cuts("Via3", x_tail, band[0], x_tail + TAIL_WIDTH, band[1], 0.05, 0.05)

        # Gate: Metal1 bar to a stack on the gate net's Metal4 line
        x_line = lines[gate_net]
        bar = gate_bar(sheet, [switch], 1, reach=[x_line])
        sheet.cuts("Via1", x_line - 0.15, bar[0], x_line + 0.15, bar[1], 0.05, 0.0)
        middle = (bar[0] + bar[1]) / 2
        for metal in ("Metal2", "Metal3"):
            sheet.rect(metal, x_line - 0.25, middle - 0.25, x_line + 0.25, middle + 0.25)
        sheet.cuts("Via2", x_line - 0.15, bar[0], x_line + 0.15, bar[1], 0.05, 0.0)
        sheet.cuts("Via3", x_line - 0.15, bar[0], x_line + 0.15, bar[1], 0.05, 0.0)
        line_top[gate_net] = middle + 0.25

    # Leg buses, Metal2, joined to the array's Metal3 tracks
    for leg, (left, right) in bus_x.items():
        sheet.rect("Metal2", left, min(y for y, _ in spans[leg]), right, max(y for _, y in spans[leg]))

    # Tail bus, Metal4 under Metal5
    sheet.rect("Metal4", x_tail, cell_bottom, x_tail + TAIL_WIDTH, top)
    sheet.rect("Metal5", x_tail, cell_bottom, x_tail + TAIL_WIDTH, top)
    sheet.cuts("Via4", x_tail, cell_bottom, x_tail + TAIL_WIDTH, top, 0.05, 0.05)
    sheet.label("Metal5", "tail", x_tail + TAIL_WIDTH / 2, (cell_bottom + top) / 2)
    return bus_x, lines, line_top


def draw_gate_lines(sheet, lines, line_top, cell_bottom):
    """Metal4 gate lines from their highest stack down to the cell's lower edge, labelled there."""
    for gate_net in GATE_LINES:
        x_line = lines[gate_net]
        sheet.rect("Metal4", x_line - 0.15, cell_bottom, x_line + 0.15, line_top[gate_net])
        sheet.label("Metal4", gate_net, x_line, cell_bottom + 0.3)


# ----------------------------------------------------------------------------
# Reference, band legs, mirror, range leg and detector bias
# ----------------------------------------------------------------------------
# The NMOS row lies above the array and the PMOS row above the channel
# tracks. The replica switch xsw_r lies right of the NMOS row, under the
# channel, and the range leg xpout_r and its switch right of xpout.

REF_NMOS = [                # name, w, l, fingers, as in the schematic
    ("xnbias",    2.0,   0.5,   1),
    ("xleg_nb",   1.0,   0.25,  1),
    ("xnref",     1.0,   0.25,  1),
    ("xleg_base", 2.2,   0.25,  1),
    ("xleg_b0",   0.39,  0.25,  1),
    ("xsw_b0",    2.0,   0.13,  1),
    ("xleg_b1",   0.78,  0.25,  1),
    ("xsw_b1",    2.0,   0.13,  1),
    ("xleg_b2",   1.56,  0.25,  1),
    ("xsw_b2",    4.0,   0.13,  2),
]
REF_PMOS = [                # name, w, l, fingers, gap to the next
    ("xpnb_out",  4.0,   0.3,   1,   0.6),
    ("xpnb",      4.0,   0.3,   1,   1.2),
    ("xpmir",     16.0,  0.2,   4,   0.6),
    ("xpout",     51.2,  0.2,   16,  0.6),
    ("xpout_r",   37.2,  0.2,   12,  0.6),
    ("xsw_range", 20.0,  0.13,  10,  0.0),
]
PMOS_START = -1.7           # from x0, NWell on the cell's left edge


def draw_reference(sheet, x0, y_nmos, x_left, rail_end, gref_bus, dref_x, lines):
    tallest = max(w / fingers for _, w, _, fingers in REF_NMOS)
    track_bottom = y_nmos + tallest + 0.80      # above the tallest leg's gate bar
    track = {}
    for number, net in enumerate(REF_TRACKS):
        low = track_bottom + number * TRACK_PITCH
        track[net] = (low, low + (1.0 if net == "gref" else TRACK_W))
    reach = {net: [] for net in REF_TRACKS}
    line_top = {}

    def up(x, y, net, width=0.20):
        riser(sheet, x, y, y, track[net], width)
        reach[net].append(x)

    # NMOS row: sources on the gnd rail below, gates up
    x = x0 + 0.3
    placed = {}
    for name, w, l, fingers in REF_NMOS:
        placed[name] = sheet.device("nmos", w, l, fingers, x, y_nmos)
        x = placed[name].right + 0.9
    sheet.rect("Metal1", x0 - 2.0, y_nmos - 0.80, max(x, rail_end), y_nmos - 0.20)

    # Keep the low band under the top of the narrowest band leg (0.39 um), whose
    # gate bar lies 0.2 um above it, so that the widened strips clear the bar.
    low_band = (y_nmos + 0.05, y_nmos + 0.39)
    high_band = (y_nmos + 1.0, y_nmos + 1.85)

    for name in ("xnbias", "xleg_nb", "xnref", "xleg_base", "xleg_b0", "xleg_b1", "xleg_b2"):
        device = placed[name]
        strip_extend(sheet, device, 0, y_nmos - 0.30)
        diode = name in ("xnbias", "xnref")
        bar = gate_bar(sheet, [device], 1, reach=[device.strip(0), device.strip(1)] if diode else [device.strip(0)])
        if diode:
            strip_extend(sheet, device, 1, device.top + 0.30)
            bar_via(sheet, device.strip(0), bar)
            up(device.strip(0), bar[0] - 0.05, "nbias" if name == "xnbias" else "iref")
            continue
        bar_via(sheet, device.strip(0), bar)
        up(device.strip(0), bar[0] - 0.05, "iref")
        if name == "xleg_nb":
            strip_vias(sheet, device, 1, device.bottom + 0.15, device.top - 0.15)
            up(device.strip(1), device.bottom + 0.15, "pnb")
        elif name == "xleg_base":
            strip_vias(sheet, device, 1, device.bottom + 0.15, device.top - 0.15)
            up(device.strip(1), device.bottom + 0.15, "pmir")
        else:
            # Widen the drain strip to 0.30 um over the band, because the strip
            # of the 0.39 um leg would otherwise fall under Metal1's least area.
            strip_vias(sheet, device, 1, *low_band)
            sheet.rect("Metal1", device.strip(1) - 0.15, low_band[0], device.strip(1) + 0.15, low_band[1])

    for bit in range(3):
        leg, switch = placed[f"xleg_b{bit}"], placed[f"xsw_b{bit}"]
        ends = [0, 2] if switch.ng == 2 else [0]
        for index in ends:
            strip_vias(sheet, switch, index, *low_band)
        sheet.rect("Metal2", leg.strip(1) - 0.105, low_band[0], switch.strip(ends[-1]) + 0.105, low_band[1])
        strip_vias(sheet, switch, 1, *high_band)
        up(switch.strip(1), high_band[0], "pmir")
        bar = gate_bar(sheet, [switch], 1, reach=[switch.strip(0)])
        bar_via(sheet, switch.strip(0), bar)
        up(switch.strip(0), bar[0] - 0.05, f"bandg{bit}")

    # Replica switch xsw_r: two rows mirrored about a dref rail, gates outward
    pitch = SWITCH_L + 0.38
    x_replica = dref_x - STRIP_OFFSET - STRIP_W / 2 - 2 * pitch       # dref stack on strip 2
    size = (REPLICA_FINGERS * SWITCH_FINGER, SWITCH_L, REPLICA_FINGERS)
    lower = sheet.device("nmos", *size, x_replica, y_nmos + 0.58)     # bar clear of the gnd rail
    upper = sheet.device("nmos", *size, x_replica, lower.top + REPLICA_GAP)
    rail = (lower.top + 0.20, upper.bottom - 0.20)
    for index in range(0, REPLICA_FINGERS + 1, 2):
        strip_extend(sheet, lower, index, rail[0] + 0.10)
        strip_extend(sheet, upper, index, rail[1] - 0.10)
    sheet.rect("Metal1", lower.strip(0) - 0.08, rail[0], lower.strip(REPLICA_FINGERS) + 0.08, rail[1])
    for metal in ("Metal2", "Metal3"):
        sheet.rect(metal, dref_x - 0.15, rail[0], dref_x + 0.15, rail[1])
    for cut in ("Via1", "Via2", "Via3"):
        sheet.cuts(cut, dref_x - 0.15, rail[0], dref_x + 0.15, rail[1], 0.05, 0.05)

    # Replica drains: odd strips to Metal2 bands, risers through the rail to gref
    for device in (lower, upper):
        band = (device.bottom + 0.20, device.top - 0.20)
        for index in range(1, REPLICA_FINGERS, 2):
            strip_vias(sheet, device, index, *band)
        sheet.rect("Metal2", device.strip(1) - 0.105, band[0], device.strip(REPLICA_FINGERS - 1) + 0.105, band[1])
    for index in range(5, REPLICA_FINGERS, 2):                         # clear of the dref stack
        up(lower.strip(index), lower.bottom + 0.20, "gref")

    # Replica gates: bars joined on the right. Cross to vddl's line on Metal3,
    # because codeg5's Metal4 line lies between.
    x_join = lower.right + 0.43
    bars = [gate_bar(sheet, [lower], -1, reach=[x_join]), gate_bar(sheet, [upper], 1, reach=[x_join])]
    sheet.rect("Metal1", x_join - 0.13, bars[0][0], x_join + 0.13, bars[1][1])
    middle = (rail[0] + rail[1]) / 2
    for metal in ("Metal1", "Metal2"):
        sheet.rect(metal, x_join - 0.25, middle - 0.25, x_join + 0.25, middle + 0.25)
    sheet.rect("Metal3", x_join - 0.25, middle - 0.25, lines["vddl"] + 0.15, middle + 0.25)
    for cut in ("Via1", "Via2"):
        sheet.cuts(cut, x_join - 0.15, middle - 0.15, x_join + 0.15, middle + 0.15, 0.0, 0.0)
    sheet.cuts("Via3", lines["vddl"] - 0.15, middle - 0.15, lines["vddl"] + 0.15, middle + 0.15, 0.0, 0.0)
    line_top["vddl"] = middle + 0.25

    # PMOS row: gates down towards the channel, sources up to vcc
    y_pmos = track["gref"][1] + 0.85
    x = x0 + PMOS_START
    pmos = {}
    for name, w, l, fingers, gap in REF_PMOS:
        pmos[name] = sheet.device("pmos", w, l, fingers, x, y_pmos)
        x = pmos[name].right + gap
    vcc_rail = (y_pmos + 4.20, y_pmos + 5.00)
    for name, device in pmos.items():
        if name != "xsw_range":
            for index in range(0, device.ng + 1, 2):
                strip_extend(sheet, device, index, vcc_rail[0] + 0.10)

    # Drain band stacked to a Metal4 riser down to a track
    def down(x, band, net, width=0.30):
        sheet.rect("Metal2", x - 0.105, band[0], x + 0.105, band[1])
        sheet.rect("Metal3", x - width / 2, band[0], x + width / 2, band[1])
        sheet.cuts("Via2", x - 0.105, band[0], x + 0.105, band[1], 0.01, 0.05)
        sheet.cuts("Via3", x - width / 2, band[0], x + width / 2, band[1], 0.05, 0.05)
        sheet.rect("Metal4", x - width / 2, track[net][0], x + width / 2, band[1])
        sheet.cuts("Via3", x - width / 2, track[net][0], x + width / 2, track[net][1], 0.05, 0.05)
        reach[net].append(x)

    def gate_stack(bar, x):
        middle = (bar[0] + bar[1]) / 2
        sheet.cuts("Via1", x - 0.15, bar[0], x + 0.15, bar[1], 0.05, 0.0)
        for metal in ("Metal2", "Metal3"):
            sheet.rect(metal, x - 0.25, middle - 0.25, x + 0.25, middle + 0.25)
        sheet.cuts("Via2", x - 0.15, bar[0], x + 0.15, bar[1], 0.05, 0.0)
        sheet.cuts("Via3", x - 0.15, bar[0], x + 0.15, bar[1], 0.05, 0.0)
        return middle

    def gate_down(devices, x, net, drain=None):
        bar = gate_bar(sheet, devices, -1, reach=[x] if drain is None else [x, drain])
        middle = gate_stack(bar, x)
        sheet.rect("Metal4", x - 0.15, track[net][0], x + 0.15, middle + 0.25)
        sheet.cuts("Via3", x - 0.15, track[net][0], x + 0.15, track[net][1], 0.05, 0.05)
        reach[net].append(x)

    # Detector bias pair, gates joined; xpnb is the diode
    out, diode = pmos["xpnb_out"], pmos["xpnb"]
    strip_extend(sheet, diode, 1, diode.bottom - 0.30)
    gate_down([out, diode], diode.strip(0), "pnb", drain=diode.strip(1))
    band = (out.bottom + 0.30, out.top - 0.30)
    strip_vias(sheet, out, 1, *band)
    down(out.strip(1), band, "nbias")

    # Mirror, output and range leg, gates joined; xpmir is the diode
    mirror, output, ranged = pmos["xpmir"], pmos["xpout"], pmos["xpout_r"]
    for index in range(1, mirror.ng + 1, 2):
        strip_extend(sheet, mirror, index, mirror.bottom - 0.30)
    gate_down([mirror, output, ranged], mirror.strip(2), "pmir")
    band = (output.bottom + 0.30, output.top - 0.30)
    for index in range(1, output.ng + 1, 2):
        strip_vias(sheet, output, index, *band)
    sheet.rect("Metal2", output.strip(1) - 0.105, band[0], output.strip(output.ng - 1) + 0.105, band[1])
    sheet.rect("Metal3", output.strip(1) - 0.105, band[0], output.strip(output.ng - 1) + 0.105, band[1])
    for index in range(2, output.ng, 2):
        centre = output.strip(index)
        sheet.cuts("Via2", centre - 0.15, band[0], centre + 0.15, band[1], 0.05, 0.05)
    for index in range(1, output.ng + 1, 2):
        centre = output.strip(index)
        sheet.rect("Metal4", centre - 0.20, track["gref"][0], centre + 0.20, band[1])
        sheet.cuts("Via3", centre - 0.20, band[0], centre + 0.20, band[1], 0.05, 0.05)
        sheet.cuts("Via3", centre - 0.20, track["gref"][0], centre + 0.20, track["gref"][1], 0.05, 0.05)
        reach["gref"].append(centre)

    # prange: range leg drains on a Metal2 band, on over the switch's even strips
    switch = pmos["xsw_range"]
    band = (ranged.bottom + 0.30, ranged.top - 0.30)
    source_band = (switch.bottom + 1.15, switch.bottom + 1.85)
    drain_band = (switch.bottom + 0.15, switch.bottom + 0.85)
    for index in range(1, ranged.ng + 1, 2):
        strip_vias(sheet, ranged, index, *band)
    sheet.rect("Metal2", ranged.strip(1) - 0.105, band[0], ranged.strip(ranged.ng) + 0.105, band[1])
    for index in range(0, switch.ng + 1, 2):
        strip_vias(sheet, switch, index, *source_band)
    sheet.rect("Metal2", ranged.strip(ranged.ng), source_band[0], switch.strip(switch.ng) + 0.105, source_band[1])

    # Range switch: odd strips down to the gref track, gate to codeg5's line
    for index in range(1, switch.ng, 2):
        strip_vias(sheet, switch, index, *drain_band)
        down(switch.strip(index), drain_band, "gref")
    x_stack = switch.right
    bar = gate_bar(sheet, [switch], -1, reach=[x_stack])
    middle = gate_stack(bar, x_stack)
    sheet.rect("Metal4", x_stack - 0.25, middle - 0.25, lines["codeg5"] + 0.15, middle + 0.25)
    line_top["codeg5"] = middle + 0.25

    # vcc rail over an ntap1 strip, all PMOS in one NWell
    left, right = pmos["xpnb_out"].x, switch.right
    sheet.rect("Metal1", left - 0.2, vcc_rail[0], right + 0.2, vcc_rail[1])
    sheet.rect("Metal2", left - 0.2, vcc_rail[0], right + 0.2, vcc_rail[1])
    sheet.cuts("Via1", left - 0.2, vcc_rail[0], right + 0.2, vcc_rail[1], 0.05, 0.05)
    sheet.tap("ntap1", left - 0.2, vcc_rail[1] - 0.2, right - left + 0.4, 1.0)
    sheet.rect("pSD", left - 0.18, y_pmos - 0.30, right + 0.18, y_pmos + 4.30)
    sheet.rect("NWell", left - 0.8, y_pmos - 0.80, right + 0.8, vcc_rail[1] + 1.2)
    sheet.label("Metal1", "vcc", (left + right) / 2, (vcc_rail[0] + vcc_rail[1]) / 2)

    # Channel tracks; ports run to the cell's left edge, gref to the array's bus
    for net in REF_TRACKS:
        low, high = track[net]
        xs = reach[net]
        start = min(xs) - 0.2
        if net in PORT_TRACKS:
            start = x_left
        if net == "gref":
            start = gref_bus[0]
            sheet.rect("Metal2", gref_bus[0], gref_bus[2], gref_bus[1], high)
            sheet.cuts("Via2", gref_bus[0], low, gref_bus[1], high, 0.05, 0.05)
        sheet.rect("Metal3", start, low, max(xs) + 0.2, high)
        if net in PORT_TRACKS or net == "gref":
            sheet.label("Metal3", net, start + 0.3, (low + high) / 2)
    return line_top, rail[1]


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw_tail_dac(layout):
    top = layout.create_cell("tail_dac")
    sheet = Sheet(top)
    x0 = 3.0

    x_end, top_edge, tracks, dref = draw_array(sheet, x0)
    bottom, tap_top = draw_taps(sheet, x0, x_end, top_edge)
    bus_x, lines, line_top = draw_switches(sheet, x_end + 2.0, tracks, bottom)

    # Array tracks run right to their leg's bus
    for leg in LEG_ORDER:
        left, bus_right = bus_x[leg]
        for low, high, start in tracks[leg]:
            sheet.rect("Metal3", start, low, bus_right, high)
            sheet.cuts("Via2", left, low, bus_right, high, 0.05, 0.05)

    # dref lines run right to a Metal4 bus over the right dummy column
    dref_bus = (x_end - 0.58 - DREF_BUS_W / 2, x_end - 0.58 + DREF_BUS_W / 2)
    for low, high, start in dref:
        sheet.rect("Metal3", start, low, dref_bus[1], high)
        sheet.cuts("Via3", dref_bus[0], low, dref_bus[1], high, 0.05, 0.05)

    # gref bus on the array's left, Metal2
    rows, _, bottoms = array_rows()
    gate_rows = [bottom + UNIT_W + 0.20 for row, bottom in zip(rows, bottoms) if "R" in row]
    gref_bus = (x0 - 1.20, x0 - 0.40, min(gate_rows))
    reference_tops, dref_top = draw_reference(sheet, x0, tap_top + 0.6, x0 - 2.5, x_end + 1.0, gref_bus,
                                              sum(dref_bus) / 2, lines)

    # dref bus up to the replica switch's rail; gate lines up to their stacks
    sheet.rect("Metal4", dref_bus[0], min(low for low, _, _ in dref), dref_bus[1], dref_top)
    line_top.update(reference_tops)
    draw_gate_lines(sheet, lines, line_top, bottom)

    # Origin at the lower left corner
    box = top.dbbox()
    top.transform(pya.DTrans(-box.left, -box.bottom))
    return top
