import os
import sys
import pya

root = os.getcwd()
gds = os.path.join(root, "build/layout/attenuator.gds")
if not os.path.isfile(gds):
    print("render: build/layout/attenuator.gds is missing; make it with make build/layout/attenuator.gds",
          file=sys.stderr, flush=True)
    sys.exit(1)

view = pya.LayoutView()
index = view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

top = view.cellview(index).cell
box = top.dbbox()
if top.name != "attenuator" or box.empty():
    print("render: build/layout/attenuator.gds holds no drawn attenuator cell", file=sys.stderr, flush=True)
    sys.exit(1)

# title, as the label of a ruler above the cell
title = pya.Annotation()
title.fmt = "attenuator layout, %.2f x %.2f um" % (box.width(), box.height())
above = box.top + 0.03 * box.height()
title.p1 = pya.DPoint(box.left, above)
title.p2 = pya.DPoint(box.right, above)
title.style = pya.Annotation.StyleLine
title.outline = pya.Annotation.OutlineDiag
title.main_position = pya.Annotation.PositionCenter
view.insert_annotation(title)
view.zoom_box(pya.DBox(box.left, box.bottom, box.right, above + 0.03 * box.height()))

image = os.path.join(root, "build/plots-work/attenuator_layout.png")
os.makedirs(os.path.dirname(image), exist_ok=True)
view.save_image(image, 800, 1160)
os.replace(image, os.path.join(root, "doc/plots/attenuator_layout.png"))
print("render: doc/plots/attenuator_layout.png")
