import os

import pya

# run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS]
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# pins and fill only clutter a picture this small
for layer in view.each_layer():
    layer.visible = layer.source_datatype in (0, -1) and layer.source_layer in (1, 5, 8, 10, 14, 30, 31, 50)

view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = int(globals().get("width", 160))
view.save_image(png, width, int(width * box.height() / box.width()))
