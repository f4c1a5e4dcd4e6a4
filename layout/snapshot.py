# PNG of the core layout, run as: klayout -zz -r layout/snapshot.py -rd gds=GDS -rd png=PNG
import os
import pya

layer_props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
width = int(globals().get("width", 600))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layer_props)
# the device cells' own terminal labels would read as net names
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
