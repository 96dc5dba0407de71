# mlseg8 layout picture
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/mlseg8.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/mlseg8_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400
cell = sys.argv[4] if len(sys.argv) > 4 else None
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
if cell:
    view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
view.max_hier()
view.zoom_fit()

# hide the implants and wells that cover the devices
hidden = {(93, 44), (94, 20), (95, 20), (64, 20)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
    it.next()

# size the picture to the cell, with a small margin
box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
height = int(width * box.height() / box.width()) + 1
view.zoom_box(box)
view.save_image(png, width, height)
print(f"plot_layout: {png} written ({width} x {height} px)")
