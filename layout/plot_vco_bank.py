# Coquel band bank layout picture
#
# Run from the project's root after `make gds`:
#   $PYTHON_EXE layout/plot_vco_bank.py
import os
import sys

import pya

GDS = "build/gds/vco_bank.gds"
PNG = "doc/img/vco_bank_layout.png"
SIZE = (560, 820)

PDK_ROOT = os.environ.get("PDK_ROOT")
if not PDK_ROOT:
    sys.exit("plot_vco_bank.py: PDK_ROOT is not set")
LYP = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.exists(GDS):
    sys.exit(f"plot_vco_bank.py: no {GDS}; run make gds first")

# load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# hide the markers that cover the devices
hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (128, 0), (111, 0), (28, 0)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()

view.save_image(PNG, *SIZE)
print(f"plot_vco_bank.py: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
