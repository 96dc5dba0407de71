# Writes benches/mcrider.sp to standard output (make decks).
from colbench import *

SETTLE = 3.0
ta = 1.0
tend = ta + W1 + SETTLE
pins = {
    "we1": ("we1", [(ta, 1), (ta + W1, 0)], 0),
    "we0": ("we0", [], 0),
    "wlin": ("wl_in", [(ta + TWLI, 1), (ta + W1 - TWLO, 0)], 0),
    "d1": ("d1", [], 0),
    "d2": ("d2", [(ta - TDSET, 1), (ta + W1 + TDHOLD, 0)], 0),
    "rd": ("rd", [], 0),
    "pre": ("blpre_n", [], 1),
}

# row 0 from X to '1'; row 1 stores '0', the one half on SRC2 that stores 0;
# rows 2-15 store '1' (S2 = 1), so they do not ride on SRC2
states = ["X", "0"] + ["1"] * 14
RIDER = 1

L = ["* MARTA one-rider mismatch bench: a WRITE1 with one unselected half on the floated SRC"]
L.append(f"""* Every device draws its own mismatch. Row 0 goes from X to '1' in one
* WRITE1 (D2 = 1, WE1 {W1} ns at {ta} ns): SRC2 is released onto the write
* driver's weak foot, and row {RIDER}'s S2, which stores 0, is the only node
* that rides on it (rows 2-15 store '1'). Figures:
*   rider_flip: 1 when row {RIDER} no longer holds '0' {SETTLE:.0f} ns after WE1
*   rider_margin: the trip of a replica SkB inverter less the rider's peak
*     during the WRITE1; the replica draws its own mismatch, so the margin
*     is the trip of a typical-sized inverter of the same sample run, not of
*     the rider's own
*   write_fail: row 0 not at '1' at the end""")
L.append(fixture(pins, states))
L.append(trip_replica(tend))
L.append(f"""
.control
set num_threads=1
save vdd tm xcol.src2 xcol.xc0.s1 xcol.xc0.s2 xcol.xc{RIDER}.s1 xcol.xc{RIDER}.s2
tran 20p {tend:.2f}n 0 200p
let vd = vecmax(v(vdd))
let hv = 0.5*vd
meas tran tripv find v(tm) at={tend - 0.1:.2f}n
meas tran peak max v(xcol.xc{RIDER}.s2) from={ta:.2f}n to={tend - 0.1:.2f}n
meas tran srcpk max v(xcol.src2) from={ta:.2f}n to={tend - 0.1:.2f}n
meas tran r1 find v(xcol.xc{RIDER}.s1) at={tend - 0.05:.2f}n
meas tran r2 find v(xcol.xc{RIDER}.s2) at={tend - 0.05:.2f}n
meas tran w1 find v(xcol.xc0.s1) at={tend - 0.05:.2f}n
meas tran w2 find v(xcol.xc0.s2) at={tend - 0.05:.2f}n
let flip = (r1 lt hv) or (r2 gt hv)
let wf = (w1 gt hv) or (w2 lt hv)
let margin = tripv - peak
echo "rider_flip = $&flip"
echo "rider_peak = $&peak"
echo "src2_peak = $&srcpk"
echo "trip = $&tripv"
echo "rider_margin = $&margin"
echo "write_fail = $&wf"
.endc
.end""")
from deckio import emit
emit(L, "gen_mcrider.py")
