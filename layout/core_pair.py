# ----------------------------------------------------------------------------
# core_pair.py   layout of the npn13G2 cross-coupled pair
# ----------------------------------------------------------------------------

import kit


EDGE = 3.4     # lower end of the tail bus, just past the substrate ring's pSD
RING = 0.5     # width of the PCell's substrate ring
LIFT = 0.9     # collector stack above the collector bar
DROP = 0.45    # base stack below the base bar


def draw_core_pair(layout):
    top = layout.create_cell("core_pair")

    # Pair
    # Q2 sits right of the axis and Q1 is its mirror image; their substrate
    # rings coincide on the axis.
    npn = kit.pcell(layout, "npn13G2", Nx=4)
    ring = max(kit.shapes_of(layout, npn, "Activ"), key=lambda box: box.area())
    emitter = kit.shapes_of(layout, npn, "Metal2")[0]
    metal1 = kit.shapes_of(layout, npn, "Metal1")
    collector = max(metal1, key=lambda box: box.top)
    base = min(metal1, key=lambda box: box.bottom)
    offset = -ring.left - RING / 2
    kit.place(top, npn, -offset, 0, rotation=180, mirror=True)
    kit.place(top, npn, offset, 0)

    # Collector and base runs
    # Both are narrow stacks along the PCell's bars and stand off from the
    # emitter bar, which keeps their capacitance to the substrate and the tail
    # low. The collector widens only on Metal5 and TopMetal1.
    for side, collector_port, base_port in ((-1, "c1", "b1"), (1, "c2", "b2")):
        x1, x2 = sorted((side * (offset + emitter.left), side * (offset + emitter.right)))
        low = collector.bottom + LIFT
        kit.rect(top, "Metal1", x1, collector.bottom, x2, low + 0.7)
        kit.stack(top, "Metal1", "Metal5", x1, low, x2, low + 0.7)
        kit.stack(top, "Metal5", "TopMetal1", x1, low, x2, low + 1.7)
        kit.label(top, "TopMetal1", collector_port, (x1 + x2) / 2, low + 0.85)

        x1, x2 = sorted((side * (offset + base.left), side * (offset + base.right)))
        high = base.top - DROP
        kit.rect(top, "Metal1", x1, high - 0.6, x2, base.top)
        kit.stack(top, "Metal1", "Metal3", x1, high - 0.6, x2, high)
        kit.label(top, "Metal3", base_port, (x1 + x2) / 2, high - 0.3)

    # Tail bus
    # The emitter bars join across the axis and leave downwards.
    joint = offset + emitter.left + 0.025
    kit.rect(top, "Metal2", -joint, emitter.bottom, joint, emitter.top)
    kit.rect(top, "Metal2", -1.0, -EDGE, 1.0, emitter.bottom)
    kit.label(top, "Metal2", "tail", 0, -EDGE + 0.5)

    # Substrate tie
    # The tie overlaps the rings' top edge, so the rings get contacts too; an
    # npn's substrate tie needs 0.2 um of pSD round its Activ (npnG2.c).
    tie = kit.pcell(layout, "ptap1", w="1u", l="1u")
    tie_y = ring.top - RING
    kit.place(top, tie, -0.5, tie_y)
    kit.rect(top, "pSD", -0.7, tie_y - 0.2, 0.7, tie_y + 1.2)
    kit.label(top, "Metal1", "gnd", 0, tie_y + 0.5)
    return top
