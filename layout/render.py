#!/usr/bin/env python3
# Picture of the drawn op amp for the documents, in the kit's layer colours

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/opamp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/opamp_layout.png"
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900

if not os.path.isfile(gds):
    raise SystemExit(f"no layout at {gds}")

# Only the layers a reader needs: wells, diffusion, poly, the metals and the
# MIM. The implant, marker and pin layers would hide the devices.
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (128, 0)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                   "klayout", "tech", "sg13g2.lyp"))
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    iterator.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(size * box.height() / box.width())
view.save_image(png, size, height)
print(f"{png}: {size} x {height} px")
