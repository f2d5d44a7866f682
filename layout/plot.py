import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

gds, png = sys.argv[1], sys.argv[2]
if not os.path.exists(gds):
    raise SystemExit(f"{gds} is missing; run make layout")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()

# The pin and text layers of the PCells clutter a small picture.
entry = view.begin_layers()
while not entry.at_end():
    properties = entry.current()
    if properties.source_datatype in (2, 25) or properties.source_layer in (63, 51, 52, 26):
        properties.visible = False
    entry.next()

bounds = view.active_cellview().cell.dbbox()
width = 1400
height = int(width * bounds.height() / bounds.width()) + 40
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
print(f"{png}: {width} x {height} px")
