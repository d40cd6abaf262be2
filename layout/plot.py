import os
import sys
import pya

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/integrator1.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/integrator1_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
bbox = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
view.zoom_box(bbox)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, width, int(width * bbox.height() / bbox.width()))
