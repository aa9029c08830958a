# ----------------------------------------------------------------------------
# band_bank.py   layout of the 3-bit switched cap_cmim band bank
# ----------------------------------------------------------------------------

import kit


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# One row a bit, lowest bit first, and the fixed capacitors on top. Gate,
# bias and ground trunks run down the axis x = 0 on Metal3 to the lower edge.

BITS = [             # capacitor side, switch fingers, bias resistor w and l
    (2.42, 5,  0.5, 3.6),
    (3.43, 10, 1.0, 3.2),
    (4.88, 20, 1.0, 1.5),
]
FIXED     = 3.10     # fixed capacitor side
FINGER    = 2.0      # switch finger width
SPINE_IN  = 2.0      # inner edge of a switch spine
SPINE_W   = 0.8
MIM_IN    = 3.0      # inner edge of every capacitor
TRUNK     = 0.5      # trunk pitch
TRUNK_W   = 0.22
CHANNEL   = 2.1      # gate and resistor channel under a switch
TIE_TOP   = 1.03     # top of a tie's pSD above its origin
ROW_GAP   = 0.4
BOTTOM    = 0.6      # room below the lowest row for the port labels


def trunk_x(name, bit):
    return {"gnd": 0.0, "gate": TRUNK * (bit + 1), "bias": -TRUNK * (bit + 1)}[name]


# ----------------------------------------------------------------------------
# Switch
# ----------------------------------------------------------------------------
# The PCell's fingers are turned to run across the axis. Odd strips are the
# drain (left), even strips the source (right); the gate fingers are joined
# by a poly frame round the left, right and lower sides.

def draw_switch(top, layout, fingers, y0):
    cell = kit.pcell(layout, "nmos", w=f"{FINGER * fingers:g}u", l="0.13u", ng=fingers)
    trans = kit.place(top, cell, FINGER / 2, y0, rotation=90)
    strips = sorted(kit.shapes_of(layout, cell, "Metal1", trans), key=lambda box: box.bottom)
    gates = kit.shapes_of(layout, cell, "GatPoly", trans)
    active = kit.shapes_of(layout, cell, "Activ", trans)[0]

    # Strips to spines
    spines = {}
    for side, group in ((-1, strips[1::2]), (1, strips[0::2])):
        for strip in group:
            kit.rect(top, "Metal1", side * (SPINE_IN + 0.1), strip.bottom, side * (FINGER / 2 - 0.1), strip.top)
        bottom, top_edge = group[0].bottom, group[-1].top
        kit.stack(top, "Metal1", "Metal5", side * SPINE_IN, bottom, side * (SPINE_IN + SPINE_W), top_edge)
        spines[side] = (bottom, top_edge)

    # Gate frame and contact
    gate_top = max(gate.top for gate in gates)
    frame = FINGER / 2 + 0.4
    for side in (-1, 1):
        kit.rect(top, "GatPoly", side * (FINGER / 2 + 0.12), y0 - 0.5, side * frame, gate_top)
    kit.rect(top, "GatPoly", -frame, y0 - 0.5, frame, y0 - 0.2)
    kit.cut(top, "Cont", 0, y0 - 0.35)
    kit.rect(top, "Metal1", -0.15, y0 - 0.49, 0.15, y0 - 0.21)
    return active, spines


# ----------------------------------------------------------------------------
# Bit row
# ----------------------------------------------------------------------------

def draw_bit(top, layout, bit, side_length, fingers, resistor_w, resistor_l, y0):
    active, spines = draw_switch(top, layout, fingers, y0)
    centre = kit.snap((active.bottom + active.top) / 2)

    # Capacitors
    # A bottom plate reaches 0.6 um past its MIM, over the outer part of the
    # spine.
    cap = kit.pcell(layout, "cmim", w=f"{side_length:g}u", l=f"{side_length:g}u")
    kit.place(top, cap, -MIM_IN - side_length, centre - side_length / 2)
    kit.place(top, cap, MIM_IN, centre - side_length / 2)

    # Gate to its trunk
    gate_y = y0 - 0.85
    gate_x = trunk_x("gate", bit)
    kit.rect(top, "Metal1", -0.15, gate_y - 0.15, 0.15, y0 - 0.21)
    kit.cut(top, "Via1", 0, gate_y)
    kit.rect(top, "Metal2", -0.15, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
    kit.cut(top, "Via2", gate_x, gate_y)
    kit.rect(top, "Metal3", gate_x - TRUNK_W / 2, 0, gate_x + TRUNK_W / 2, gate_y + 0.15)

    # Bias resistors
    # The PCell's first contact head faces the spine.
    resistor = kit.pcell(layout, "rhigh", w=f"{resistor_w:g}u", l=f"{resistor_l:g}u")
    bias_y = gate_y - 0.8
    heads = sorted(kit.shapes_of(layout, resistor, "Metal1"), key=lambda box: box.bottom)
    inner, outer = heads[0], heads[-1]
    head_x = -(SPINE_IN + 0.35)
    shift = head_x + (inner.bottom + inner.top) / 2
    outer_x = (outer.bottom + outer.top) / 2 - shift
    for side in (-1, 1):
        kit.place(top, resistor, -side * shift, bias_y - 0.25, rotation=90, mirror=side > 0)
        spine_bottom = spines[side][0]
        kit.rect(top, "Metal1", side * (SPINE_IN + 0.55), bias_y - 0.25, side * SPINE_IN, spine_bottom)
        kit.rect(top, "Metal1", side * (outer_x - 0.21), bias_y - 0.23, side * (outer_x + 0.21), bias_y + 0.23)
        kit.cut(top, "Via1", side * outer_x, bias_y)
    bias_x = trunk_x("bias", bit)
    kit.rect(top, "Metal2", -outer_x - 0.21, bias_y - 0.2, outer_x + 0.21, bias_y + 0.2)
    kit.cut(top, "Via2", bias_x, bias_y)
    kit.rect(top, "Metal3", bias_x - TRUNK_W / 2, 0, bias_x + TRUNK_W / 2, bias_y + 0.2)

    # Substrate tie on the axis
    tie_y = active.top + 0.4
    draw_tie(top, layout, tie_y, "Metal3")

    kit.label(top, "Metal3", f"gate{bit}", gate_x, 0.3)
    kit.label(top, "Metal3", f"bias{bit}", bias_x, 0.3)
    row_top = max(tie_y + TIE_TOP, centre + side_length / 2 + 0.6)
    return row_top, (centre - side_length / 2, centre + side_length / 2)


# A tie between the trunks gets a stack one via wide, which keeps 0.24 um of
# Metal3 to the trunks either side.
def draw_tie(top, layout, y, upper):
    tie = kit.pcell(layout, "ptap1", w="1u", l="1u")
    kit.place(top, tie, -0.5, y)
    width = 0.15 if upper == "Metal3" else 0.4
    kit.stack(top, "Metal1", upper, -width, y + 0.1, width, y + 0.9)


# ----------------------------------------------------------------------------
# Band bank
# ----------------------------------------------------------------------------

def draw_band_bank(layout):
    top = layout.create_cell("band_bank")

    # Bits, lowest first
    spans = []
    row_bottom = BOTTOM
    for bit, (side_length, fingers, resistor_w, resistor_l) in enumerate(BITS):
        y0 = kit.snap(row_bottom + CHANNEL)
        row_top, span = draw_bit(top, layout, bit, side_length, fingers, resistor_w, resistor_l, y0)
        spans.append(span)
        row_bottom = row_top + ROW_GAP

    # Fixed capacitors
    # Their bottom plates are ground: one Metal5 plate across the axis, tied
    # down to a substrate tie and the ground trunk.
    centre = kit.snap(row_bottom + FIXED / 2 + 0.6)
    cap = kit.pcell(layout, "cmim", w=f"{FIXED:g}u", l=f"{FIXED:g}u")
    kit.place(top, cap, -MIM_IN - FIXED, centre - FIXED / 2)
    kit.place(top, cap, MIM_IN, centre - FIXED / 2)
    kit.rect(top, "Metal5", -MIM_IN, centre - FIXED / 2, MIM_IN, centre + FIXED / 2)
    draw_tie(top, layout, centre - 0.5, "Metal5")
    spans.append((centre - FIXED / 2, centre + FIXED / 2))
    kit.rect(top, "Metal3", -TRUNK_W / 2, 0, TRUNK_W / 2, centre)
    kit.label(top, "Metal3", "gnd", 0, 0.3)

    # Tank buses
    # Each bus covers its side's top plates on TopMetal1. A TopMetal2 copy
    # would add little but side capacitance between c1 and c2.
    widest = max(bit[0] for bit in BITS)
    low, high = spans[0][0] - 0.05, spans[-1][1] + 0.05
    for side, port in ((-1, "c1"), (1, "c2")):
        inner = side * (MIM_IN - 0.05)
        outer = side * (MIM_IN + widest + 0.05)
        kit.rect(top, "TopMetal1", inner, low, outer, high)
        kit.label(top, "TopMetal1", port, (inner + outer) / 2, low + 1.0)
    return top
