# Implant enclosure of the drawn blocks: the kit's rules nsd.5a and psd.5a
# (diffusion or tap enclosed by its nsdm or psdm by 0.125 um, except at an
# edge butted to diffusion or tap of the other implant). signoff's DRC of the
# drawn blocks does not report these two rules, so this own check stands in.
# usage: implant_enclosure.py GDS... ; exits 1 on a violation or a file that
# can't be read or holds no diffusion
import sys

import klayout.db as db

ENCLOSURE = 0.125  # um, nsd.5a and psd.5a
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
RULES = (("nsd.5a", "nsdm", "psdm"), ("psd.5a", "psdm", "nsdm"))


def check(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    difftap = (region("diff") + region("tap")).merged()
    implant = {name: region(name) for name in ("nsdm", "psdm")}
    failed = difftap.is_empty()
    if failed:
        print(f"{path}: no diffusion or tap")
    for rule, own, other in RULES:
        mine = difftap & implant[own]
        # the 0.125 um around each piece must be its own implant, or diffusion
        # or tap of the other implant butted to it
        grow = int(round(ENCLOSURE / layout.dbu))
        bad = (mine.sized(grow) - implant[own] - (difftap & implant[other])).merged()
        where = ", ".join(f"({p.bbox().center().x * layout.dbu:g}, "
                          f"{p.bbox().center().y * layout.dbu:g})" for p in bad.each())
        print(f"{top.name} {rule}: {mine.count()} pieces, {bad.count()} gaps in their enclosure"
              + (f", centred at {where}" if where else ""))
        failed |= not bad.is_empty()
    return failed


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: implant_enclosure.py GDS...")
    results = [check(path) for path in sys.argv[1:]]
    print("implant enclosure:", "violated" if any(results) else "met", "on", len(results), "blocks")
    sys.exit(1 if any(results) else 0)
