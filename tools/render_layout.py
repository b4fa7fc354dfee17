"""Render one cell of a GDS to a PNG with the kit's layer colours, in KLayout's batch mode.

    klayout -zz -rd gds=FILE -rd cell=NAME -rd out=PNG -rd width=PIXELS -r tools/render_layout.py
"""
import os

import pya

LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
layout = view.cellview(0).layout()
top = layout.cell(cell)
if top is None:
    raise RuntimeError(f"render_layout: no cell {cell} in {gds}")
view.select_cell(top.cell_index(), 0)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
box = top.dbbox()
w = int(width)
h = max(100, int(w * box.height() / box.width()))
view.save_image(out, w, h)
