# render.py -- a PNG of the drawn resonator core, offscreen (KLayout LayoutView), for the datasheet.
# Run after layout/resonator.py: klayout -zz -r layout/render.py (make layout).
import os
import pya

ROOT = os.environ.get("ROOT", os.getcwd())
GDS = os.path.join(ROOT, "build", "layout", "resonator.gds")
PNG = os.path.join(ROOT, "docs", "layout_resonator.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

lv = pya.LayoutView()
lv.load_layout(GDS, True)
lv.load_layer_props(LYP)
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "false")
# only the drawn layers that tell the floor plan (wells, active, poly, metals, MIM)
keep = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (128, 0)}
it = lv.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in keep
    it.next()
lv.zoom_fit()
bb = lv.active_cellview().cell.dbbox()
h = 1000
w = int(h * bb.width() / bb.height()) + 1
lv.save_image(PNG, w, h)
print("wrote %s (%d x %d)" % (PNG, w, h))
