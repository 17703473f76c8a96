import os

import klayout.db as db
import klayout.lay as lay

# Only the layers that show the floorplan are drawn, so the picture stays small (see mk/layout.mk).

SHOWN = {
    (1, 0): 0x00c000,    # Activ
    (5, 0): 0xd00000,    # GatPoly
    (31, 0): 0x90b0ff,   # NWell
    (8, 0): 0x3060ff,    # Metal1
    (10, 0): 0xb0b0b0,   # Metal2
    (30, 0): 0xff4040,   # Metal3
    (50, 0): 0xe0c000,   # Metal4
    (67, 0): 0xff80ff,   # Metal5
}
PIXELS_PER_UM = 14

layout = db.Layout()
layout.read(gds)
box = layout.top_cell().dbbox()
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.clear_layers()
for (number, datatype), color in SHOWN.items():
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.fill_color = color
    properties.frame_color = color
    properties.dither_pattern = 0 if number in (1, 31) else 1
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM))
print(f"{png}: {os.path.getsize(png) // 1024} kB")
