# klayout -b -r layout/render.py: doc/plots/attenuator_layout.png from build/layout/attenuator.gds
import os
import pya

root = os.getcwd()
view = pya.LayoutView()
view.load_layout(os.path.join(root, "build/layout/attenuator.gds"), True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc/plots/attenuator_layout.png"), 800, 1160)
