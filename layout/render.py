# Resonator layout picture
import math
import os

import pya

ROOT = os.environ.get("ROOT", os.getcwd())
GDS = os.path.join(ROOT, "build", "layout", "resonator.gds")
PNG = os.path.join(ROOT, "docs", "layout_resonator.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 1000
SOLID = 0

# drawn layers, bottom to top; MIM above TopMetal1 so the capacitor arrays read at a glance
LAYERS = [("Activ", 1, 0), ("GatPoly", 5, 0), ("Metal1", 8, 0), ("Metal2", 10, 0), ("Metal3", 30, 0),
          ("Metal4", 50, 0), ("Metal5", 67, 0), ("TopMetal1", 126, 0), ("MIM", 36, 0)]

view = pya.LayoutView()
index = view.load_layout(GDS, True)
layout = view.cellview(index).layout()
top = layout.top_cell()
view.select_cell(top.cell_index(), index)
box = top.dbbox()
print("render: %s, cell %s, %.1f x %.1f um" % (GDS, top.name, box.width(), box.height()))

# take the kit's colours
view.load_layer_props(LYP)
colours = {}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    colours[(props.source_layer, props.source_datatype)] = (props.fill_color, props.frame_color)
    node.next()
missing = [name for name, layer, datatype in LAYERS if (layer, datatype) not in colours]
if missing:
    raise RuntimeError("no colour for %s in %s" % (", ".join(missing), LYP))

# solid fills, each layer painted over the ones before it
view.clear_layers()
for name, layer, datatype in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@%d" % (layer, datatype, index + 1)
    props.name = name
    props.fill_color, props.frame_color = colours[(layer, datatype)]
    props.dither_pattern = SOLID
    view.insert_layer(view.end_layers(), props)

# scale bar and cell name below the cell
step = 10 ** math.floor(math.log10(box.width() / 4))
bar = max(m * step for m in (1, 2, 5) if m * step <= box.width() / 4)
pixel = box.width() / (WIDTH - 50)
for start, end, text, style in (
        (box.left, box.left + bar, "%g \u00b5m" % bar, pya.Annotation.StyleRuler),
        (box.left + bar + 100 * pixel, box.left + bar + 100 * pixel, "cell %s" % top.name, pya.Annotation.StyleLine)):
    note = pya.Annotation()
    note.p1, note.p2 = pya.DPoint(start, box.bottom - 50 * pixel), pya.DPoint(end, box.bottom - 50 * pixel)
    note.style, note.fmt = style, text
    if style == pya.Annotation.StyleLine:
        note.main_xalign = pya.Annotation.AlignLeft
    view.insert_annotation(note)

# write the picture
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("default-font-size", "12")
view.max_hier()
frame = pya.DBox(box.left - 25 * pixel, box.bottom - 70 * pixel, box.right + 25 * pixel, box.top + 25 * pixel)
height = int(WIDTH * frame.height() / frame.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 2, 0, frame, False)
print("render: wrote %s (%d x %d, %d bytes)" % (PNG, WIDTH, height, os.path.getsize(PNG)))
