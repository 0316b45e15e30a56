# core layout picture
#
# Run with: klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

import os

import klayout.db as db
import klayout.lay as lay

gds_path = globals().get("gds", "build/layout/core.gds")
png_path = globals().get("png", "doc/core_layout.png")
layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Draw only the layers that show the floorplan
shown = {"1/0", "5/0", "8/0", "10/0", "30/0", "50/0", "67/0", "33/0"}

print(f"plot: reading {gds_path}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds_path, True)
view.load_layer_props(layer_properties)
view.max_hier()

# hide the other layers
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    source = f"{properties.source_layer}/{properties.source_datatype}"
    properties.visible = source in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(png_path, 900, 900)
print(f"plot: wrote {png_path} ({os.path.getsize(png_path)} bytes)")
