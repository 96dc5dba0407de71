# pc_cell layout
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlseg8 import TEXT, close_ends, pc_cell, snap  # noqa: E402


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001

    # draw the segment's cell as the top cell itself
    top, g = pc_cell(layout, "pc_cell")
    half, height = g["half"], g["height"]

    # close both sides as the segment's ends are closed: in the array the
    # neighbours' wells and tap implants abut and cover them
    close_ends(layout, top, g, -half, half)

    def label(text, layer, x, y):
        top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, snap(x), snap(y)))

    # label the ports: half 1 left of the axis
    ymid = height / 2
    for half_no, side in ((1, -1), (2, 1)):
        label(f"BL{half_no}", "met2", side * g["u_bl"], ymid)
        label(f"SRC{half_no}", "met2", side * g["u_src"], ymid)
    label("SL", "met2", -g["u_sl"], ymid)
    label("SLB", "met2", g["u_sl"], ymid)
    label("WL", "met1", 0.0, g["y_wl"])
    label("ML", "met1", 0.0, g["y_ml"])
    label("VDD", "met1", 0.0, height)
    label("VSS", "met1", 0.0, 0.0)

    # name the storage nodes on their crossing tracks, so that the extracted
    # netlist keeps S1, S1B, S2 and S2B for the benches' probes
    for net, (x, y) in g["storage"].items():
        label(net, "met1", x, y)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"pc_cell: {g['width']:.3f} x {height:.3f} um, written to {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pc_cell.gds")
