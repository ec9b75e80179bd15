# ---------------------------------------------------------------------------
# plot.py: writes doc/plots/layout_cml_div2.png from the GDS
# ---------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 1000, 1000

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cml_div2.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/layout_cml_div2.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(target, WIDTH, HEIGHT)
print(f"plot: {target} from {source}")
