# Picture of the OTA layout for the docs, with the Python that has the klayout module
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kabenv_ota.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/kabenv_ota_layout.png"

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# The busy lower layers stay; the implants and markers only grey the picture.
hidden = ("nsdm", "psdm", "npc", "hvtp", "lvtn", "areaid", "boundary", "pr", "prbndry", "cfom", "text", "label", "pin")
for layer in view.each_layer():
    name = layer.name.lower()
    if any(word in name for word in hidden):
        layer.visible = False

view.save_image(png, 900, 660)
