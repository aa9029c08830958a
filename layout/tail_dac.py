# ----------------------------------------------------------------------------
# tail_dac.py   layout of the 5-bit tail current DAC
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
# at most, and R has no track, because its drains join the gate line.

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
TRACK_W      = 0.40
TRACK_PITCH  = 0.61
STRIP_W      = 0.16
STRIP_OFFSET = 0.07
STRIP_VIA_W  = 0.21                 # strip widened where Via1 lands (V1.c 0.01)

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
GATE_LINES = ["vddl", "codeg4", "codeg3", "codeg2", "codeg1", "codeg0"]
BUS_WIDTH = {"F": 1.6, "4": 1.2, "3": 0.8, "2": 0.5, "1": 0.4, "0": 0.4}
TAIL_WIDTH = 4.0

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
    # the silicon's. A row's highest track clears the next row's risers by 0.21 um,
    # and its gate line clears the next row's gnd rail by 0.22 um (M1.e).
    most = max(len(row_nets) for row_nets in nets)
    gap = kit.snap(max((most - 1) * TRACK_PITCH + 0.21 - 0.15, 0.46 + 0.22 + 0.90))
    bottoms = [kit.snap(index * (UNIT_W + gap)) for index in range(len(rows))]
    return rows, nets, bottoms


def draw_array(sheet, x0):
    check_array()
    rows, nets, bottoms = array_rows()
    x_end = x0 + (len(rows[0]) - 1) * UNIT_PITCH + UNIT_L + 0.68
    tracks = {leg: [] for leg in LEG_ORDER}

    for index, (row, bottom) in enumerate(zip(rows, bottoms)):
        top = bottom + UNIT_W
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
            if mark == "R":
                strip_extend(sheet, unit, 1, top + 0.30)
                continue
            strip_vias(sheet, unit, 1, bottom + 0.15, top - 0.15)
            riser(sheet, unit.strip(1), bottom + 0.15, top - 0.15, track_of[mark])
            first.setdefault(mark, unit.strip(1) - 0.10)
        for leg, start in first.items():
            tracks[leg].append(track_of[leg] + (start,))

        # Gate line of an active row, joined to the gref bus on the left
        if "R" in row:
            sheet.rect("Metal1", x0 - 1.20, top + 0.20, x_end, top + 0.46)
            sheet.cuts("Via1", x0 - 1.20, top + 0.20, x0 - 0.40, top + 0.46, 0.05, 0.0)

        # gnd rail under the row's sources; the lowest one reaches the tap below
        rail_bottom = bottom - (1.00 if index == 0 else 0.90)
        sheet.rect("Metal1", x0 - 2.0, rail_bottom, x_end + 1.0, bottom - 0.20)
    return x_end, bottoms[-1] + UNIT_W, tracks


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
    x_gate = x + 0.60
    x_switch = x_gate + len(GATE_LINES) * 0.60 + 0.60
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
        x_line = x_gate + GATE_LINES.index(gate_net) * 0.60 + 0.15
        bar = gate_bar(sheet, [switch], 1, reach=[x_line])
        sheet.cuts("Via1", x_line - 0.15, bar[0], x_line + 0.15, bar[1], 0.05, 0.0)
        middle = (bar[0] + bar[1]) / 2
        for metal in ("Metal2", "Metal3"):
            sheet.rect(metal, x_line - 0.25, middle - 0.25, x_line + 0.25, middle + 0.25)
        sheet.cuts("Via2", x_line - 0.15, bar[0], x_line + 0.15, bar[1], 0.05, 0.0)
        sheet.cuts("Via3", x_line - 0.15, bar[0], x_line + 0.15, bar[1], 0.05, 0.0)
        line_top[gate_net] = middle + 0.25

    # Gate lines run down to the cell's lower edge
    for number, gate_net in enumerate(GATE_LINES):
        x_line = x_gate + number * 0.60 + 0.15
        sheet.rect("Metal4", x_line - 0.15, cell_bottom, x_line + 0.15, line_top[gate_net])
        sheet.label("Metal4", gate_net, x_line, cell_bottom + 0.3)

    # Leg buses, Metal2, joined to the array's Metal3 tracks
    for leg, (left, right) in bus_x.items():
        sheet.rect("Metal2", left, min(y for y, _ in spans[leg]), right, max(y for _, y in spans[leg]))

    # Tail bus, Metal4 under Metal5
    sheet.rect("Metal4", x_tail, cell_bottom, x_tail + TAIL_WIDTH, top)
    sheet.rect("Metal5", x_tail, cell_bottom, x_tail + TAIL_WIDTH, top)
    sheet.cuts("Via4", x_tail, cell_bottom, x_tail + TAIL_WIDTH, top, 0.05, 0.05)
    sheet.label("Metal5", "tail", x_tail + TAIL_WIDTH / 2, (cell_bottom + top) / 2)
    return bus_x


# ----------------------------------------------------------------------------
# Reference, band legs, mirror and detector bias
# ----------------------------------------------------------------------------

def draw_reference(sheet, x0, y_nmos, x_left, rail_end, gref_bus):
    track_bottom = y_nmos + 3.50
    track = {}
    for number, net in enumerate(REF_TRACKS):
        low = track_bottom + number * TRACK_PITCH
        track[net] = (low, low + (1.0 if net == "gref" else TRACK_W))
    reach = {net: [] for net in REF_TRACKS}

    def up(x, y, net, width=0.20):
        riser(sheet, x, y, y, track[net], width)
        reach[net].append(x)

    # NMOS row: sources on the gnd rail below, gates up
    x = x0 + 0.3
    placed = {}
    for name, w, l in [("xnbias", 2.0, 0.5), ("xleg_nb", 1.0, 0.25), ("xnref", 1.0, 0.25),
                       ("xleg_base", 2.68, 0.25), ("xleg_b0", 0.525, 0.25), ("xsw_b0", 2.0, 0.13),
                       ("xleg_b1", 1.05, 0.25), ("xsw_b1", 2.0, 0.13), ("xleg_b2", 2.1, 0.25),
                       ("xsw_b2", 4.0, 0.13)]:
        fingers = 2 if name == "xsw_b2" else 1
        placed[name] = sheet.device("nmos", w, l, fingers, x, y_nmos)
        x = placed[name].right + 0.9
    sheet.rect("Metal1", x0 - 2.0, y_nmos - 0.80, max(x, rail_end), y_nmos - 0.20)
    low_band = (y_nmos + 0.15, y_nmos + 0.535)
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
            strip_vias(sheet, device, 1, *low_band)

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

    # PMOS row: gates down towards the channel, sources up to vcc
    y_pmos = track["gref"][1] + 0.85
    x = x0 + 0.3
    pmos = {}
    for name, w, l, fingers, gap in [("xpnb_out", 4.0, 0.3, 1, 0.6), ("xpnb", 4.0, 0.3, 1, 1.2),
                                     ("xpmir", 16.0, 0.2, 4, 0.6), ("xpout", 51.2, 0.2, 16, 0.0)]:
        pmos[name] = sheet.device("pmos", w, l, fingers, x, y_pmos)
        x = pmos[name].right + gap
    vcc_rail = (y_pmos + 4.20, y_pmos + 5.00)
    for device in pmos.values():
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

    def gate_down(devices, x, net, drain=None):
        bar = gate_bar(sheet, devices, -1, reach=[x] if drain is None else [x, drain])
        middle = (bar[0] + bar[1]) / 2
        sheet.cuts("Via1", x - 0.15, bar[0], x + 0.15, bar[1], 0.05, 0.0)
        for metal in ("Metal2", "Metal3"):
            sheet.rect(metal, x - 0.25, middle - 0.25, x + 0.25, middle + 0.25)
        sheet.cuts("Via2", x - 0.15, bar[0], x + 0.15, bar[1], 0.05, 0.0)
        sheet.cuts("Via3", x - 0.15, bar[0], x + 0.15, bar[1], 0.05, 0.0)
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

    # Mirror, gates joined; xpmir is the diode
    mirror, output = pmos["xpmir"], pmos["xpout"]
    for index in range(1, mirror.ng + 1, 2):
        strip_extend(sheet, mirror, index, mirror.bottom - 0.30)
    gate_down([mirror, output], mirror.strip(2), "pmir")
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

    # vcc rail over an ntap1 strip, all PMOS in one NWell
    left, right = pmos["xpnb_out"].x, pmos["xpout"].right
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


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw_tail_dac(layout):
    top = layout.create_cell("tail_dac")
    sheet = Sheet(top)
    x0 = 3.0

    x_end, top_edge, tracks = draw_array(sheet, x0)
    bottom, tap_top = draw_taps(sheet, x0, x_end, top_edge)
    bus_x = draw_switches(sheet, x_end + 2.0, tracks, bottom)

    # Array tracks run right to their leg's bus
    for leg in LEG_ORDER:
        left, bus_right = bus_x[leg]
        for low, high, start in tracks[leg]:
            sheet.rect("Metal3", start, low, bus_right, high)
            sheet.cuts("Via2", left, low, bus_right, high, 0.05, 0.05)

    # gref bus on the array's left, Metal2
    rows, _, bottoms = array_rows()
    gate_rows = [bottom + UNIT_W + 0.20 for row, bottom in zip(rows, bottoms) if "R" in row]
    gref_bus = (x0 - 1.20, x0 - 0.40, min(gate_rows))
    draw_reference(sheet, x0, tap_top + 0.6, x0 - 2.5, x_end + 1.0, gref_bus)

    # Origin at the lower left corner
    box = top.dbbox()
    top.transform(pya.DTrans(-box.left, -box.bottom))
    return top
