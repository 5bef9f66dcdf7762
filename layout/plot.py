# Comparator layout plot
#
# Generates doc/comparator_layout.png from build/layout/haztrip_comparator.gds.
# Run it with $PYTHON_EXE, which has the klayout module: make layout-plot

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "haztrip_comparator.gds")
PNG = os.path.join(ROOT, "doc", "comparator_layout.png")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Layers shown, drawn from the bottom up
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (66, 44), (125, 44)}

if not os.path.exists(GDS):
    sys.exit(f"plot: {GDS} is missing, run make layout first")

print(f"plot: reading {GDS}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)

# hide everything but diffusion, poly, local interconnect and the first three metals
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(node, props)
    node.next()

view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1100, 780)
print(f"plot: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
