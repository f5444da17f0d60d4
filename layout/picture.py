# Picture of the drawn core
# Run by klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Show devices and lower metals
# The buses on the top metals would hide them.
shown = {(1, 0), (5, 0), (31, 0), (14, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (128, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

view.zoom_fit()
view.save_image(png, 1400, 630)
print(f"picture: wrote {png} from {gds}")
