# OTRA layout picture
import os
import sys

import klayout.lay as lay

GDS = "build/gds/paltra_otra.gds"
PNG = "doc/paltra_otra_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.exists(GDS):
    sys.exit(f"error: {GDS} is missing, run the layout script first")

print(f"generating {PNG} from {GDS}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, 1000)
print(f"wrote {PNG}: {os.path.getsize(PNG) // 1024} kB")
