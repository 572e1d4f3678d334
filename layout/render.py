# Generates doc/lo_cp_layout.png from build/lo_cp.gds: $PYTHON_EXE layout/render.py
import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "lo_cp.gds")
png = os.path.join(root, "doc", "lo_cp_layout.png")
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(gds):
    sys.exit("render: build/lo_cp.gds is missing, run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, colours, True)
view.max_hier()
view.zoom_fit()

# The metal3 sheet and the dense via3 field of the capacitor are left out and
# the layers above drawn in outline, so that the devices under it show
entry = view.begin_layers()
while not entry.at_end():
    properties = entry.current()
    if properties.source_layer in (70, 71, 72, 75, 89, 235):
        outline = properties.dup()
        outline.dither_pattern = 1
        outline.visible = properties.source_layer != 70
        view.set_layer_properties(entry, outline)
    entry.next()

view.save_image(png, 520, 1300)
print(f"wrote {png}")
