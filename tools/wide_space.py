# ----------------------------------------------------------------------------
# wide_space.py   space beside wide metal lines, drawn cells
# ----------------------------------------------------------------------------

import json
import os
import sys

import pya

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
# Each rule sets a space between lines over a run when at least one of them
# is wider than a width. The kit's deck checks these rules between a metal and
# its own wide part with shielding, so the wide line's own edge hides its
# neighbour and no space is reported. This check runs them without shielding.
# Values come from the kit's rule table at run time.

RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

RULES = [               # name, layer, key in the rule table
    ("M1.e",   (8, 0),   "M1_e"),
    ("M1.f",   (8, 0),   "M1_f"),
    ("M2.e",   (10, 0),  "Mn_e"),
    ("M2.f",   (10, 0),  "Mn_f"),
    ("M3.e",   (30, 0),  "Mn_e"),
    ("M3.f",   (30, 0),  "Mn_f"),
    ("M4.e",   (50, 0),  "Mn_e"),
    ("M4.f",   (50, 0),  "Mn_f"),
    ("M5.e",   (67, 0),  "Mn_e"),
    ("M5.f",   (67, 0),  "Mn_f"),
    ("TM2.bR", (134, 0), "TM2_bR"),
]

SHOWN = 3               # places printed a rule


def rule_values(path):
    with open(path) as handle:
        table = json.load(handle)["drc_rules"]
    values = {}
    for name, layer, key in RULES:
        missing = [part for part in (key, key + "_w", key + "_cr") if part not in table]
        if missing:
            raise KeyError(f"{name}: {', '.join(missing)} not in {path}")
        values[name] = (table[key], table[key + "_w"], table[key + "_cr"])
    return values


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def violations(layout, cell, layer, space, width, run):
    """Places, in um, where a line beside a part wider than width is under space over run."""
    dbu = layout.dbu
    index = layout.find_layer(*layer)
    if index is None:
        return []
    metal = pya.Region(cell.begin_shapes_rec(index)).merged()

    # Wide part: what survives shrinking by half the width and growing back
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    pairs = metal.separation_check(wide, round(space / dbu), metrics=pya.Region.Projection,
                                   min_projection=round(run / dbu) + 1, shielded=False)

    # A pair of wide lines is found from both sides, so keep one marker a place.
    places = set()
    for pair in pairs.each():
        box = pair.bbox()
        places.add(((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu))
    return sorted(places, key=lambda place: (place[1], place[0]))


def check(path, values):
    layout = pya.Layout()
    layout.read(path)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, not one")
    cell = layout.cell(tops[0])

    found = 0
    for name, layer, _ in RULES:
        space, width, run = values[name]
        places = violations(layout, cell, layer, space, width, run)
        if places:
            found += len(places)
            shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:SHOWN])
            more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
            print(f"FAIL  {cell.name}/{name}: {len(places)} under {space} um beside a line "
                  f"wider than {width} um over more than {run} um, at {shown}{more}")
    if not found:
        print(f"PASS  {cell.name}: {len(RULES)} wide-line space rules")
    return found


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(paths):
    if not paths:
        print("usage: wide_space.py CELL.gds ...", file=sys.stderr)
        return 2
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 2
    values = rule_values(os.path.join(kit, RULE_TABLE))

    found = 0
    for path in paths:
        if not os.path.isfile(path):
            print(f"missing layout: {path}", file=sys.stderr)
            return 2
        found += check(path, values)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
