# Draws doc/figures/column_layout.png from build/gds/enabis_column.gds, turned on its side with the
# supplier at the left. Run from the project's root: klayout -zz -r doc/figures/column_layout.py
import os
import pya

root = os.getcwd()
gds = os.path.join(root, "build/gds/enabis_column.gds")
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.exists(gds):
    raise SystemExit(f"column_layout: {gds} is missing; run make layout first")

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
top.flatten(True)
top.transform(pya.DCplxTrans(1.0, -90.0, False, 0, 0))

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Only the layers that tell the floorplan
shown = {(64, 18), (64, 20), (65, 20), (66, 20), (67, 20), (69, 20), (70, 20), (89, 44), (71, 20)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

box = top.dbbox().enlarged(1.0)
view.zoom_box(box)
width = 1400
height = int(width * box.height() / box.width())
view.save_image(os.path.join(root, "doc/figures/column_layout.png"), width, height)
