#!/usr/bin/env python3
import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/auroraring_core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/auroraring_core.png"

# layers drawn, bottom to top
LAYERS = [
    ((31, 0), 0xc8c8ff, "NWell"),
    ((1, 0), 0x30a030, "Activ"),
    ((14, 0), 0xe0c040, "pSD"),
    ((5, 0), 0xd03030, "GatPoly"),
    ((8, 0), 0x3060e0, "Metal1"),
    ((10, 0), 0xa040c0, "Metal2"),
    ((30, 0), 0x20b0b0, "Metal3"),
    ((50, 0), 0xe07020, "Metal4"),
]

view = lay.LayoutView()
view.load_layout(source, True)
view.max_hier()
for (layer, datatype), colour, name in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(target, 1200, 225)
