# Makes doc/plots/layout.png from the drawn core (make layout_plot).
import os
import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
view = pya.LayoutView()
view.load_layout("build/layout/lna_core.gds", True)
view.load_layer_props(f"{PDK}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image("doc/plots/layout.png", 1100, 850)
