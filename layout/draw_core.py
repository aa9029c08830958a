# ----------------------------------------------------------------------------
# draw_core.py   GDS of the drawn core cells and their picture
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pya

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import kit
from band_bank import draw_band_bank
from core_pair import draw_core_pair

GDS_DIR  = ROOT / "build" / "layout"
PICTURE  = ROOT / "doc" / "core_layout.png"
LAYERS   = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"
GAP      = 5.0      # um between cells in the picture


def write_gds(layout, top):
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(top.cell_index())
    path = GDS_DIR / f"{top.name}.gds"
    layout.write(str(path), options)
    print(f"wrote {path.relative_to(ROOT)}")


def write_picture(layout, tops):
    view_cell = layout.create_cell("core_view")
    x = 0.0
    for top in tops:
        box = top.dbbox()
        kit.place(view_cell, top, x - box.left, -box.center().y)
        x += box.width() + GAP

    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = view_cell
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PICTURE), 1200, 420)
    print(f"wrote {PICTURE.relative_to(ROOT)}")


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

GDS_DIR.mkdir(parents=True, exist_ok=True)
layout = kit.new_layout()
tops = [draw_core_pair(layout), draw_band_bank(layout)]

# Tail DAC
# Its script is drawn apart; the core is still written while it is missing.
if (HERE / "tail_dac.py").is_file():
    from tail_dac import draw_tail_dac
    tops.append(draw_tail_dac(layout))
else:
    print("skipped tail_dac: layout/tail_dac.py is missing")

for top in tops:
    write_gds(layout, top)
write_picture(layout, tops)
