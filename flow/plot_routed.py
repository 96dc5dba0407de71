# Routed sequencer picture
import os
import sys

import klayout.lay as lay

gds = sys.argv[1]
png = sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the routed layout with the kit's colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# Show only the routing metals, so that the wiring is not hidden by the cells
metals = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in metals
    it.next()

# Size the picture to the die
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width()) + 1
view.zoom_box(box)
view.save_image(png, width, height)
print(f"plot_routed: {png} written ({width} x {height} px)")
