# Writes benches/write.sp to standard output (make decks).
import sys
from colbench import *
W0=1.2
W1=9.0
TWLO=0.3; TWLI=0.1
t0=1.0; t1=t0+W0+2.5; t2=t1+W1+1.5; t3=t2+W0+2.5; tend=t3+W1+1.5
pins={
 "we0":("we0",[(t0,1),(t0+W0,0),(t2,1),(t2+W0,0)],0),
 "we1":("we1",[(t1,1),(t1+W1,0),(t3,1),(t3+W1,0)],0),
 "wlin":("wl_in",[(t0+TWLI,1),(t0+W0-TWLO,0),(t1+TWLI,1),(t1+W1-TWLO,0),(t2+TWLI,1),(t2+W0-TWLO,0),(t3+TWLI,1),(t3+W1-TWLO,0)],0),
 "d1":("d1",[(t1-0.5,1),(t1+W1+0.3,0)],0),
 "d2":("d2",[(t3-0.5,1),(t3+W1+0.3,0)],0),
 "rd":("rd",[],0),
 "pre":("blpre_n",[],1),
}
states=["1"]+["0"]*14+["X"]
L=["* MARTA write bench: WRITE0 and WRITE1 cycles on the critical column"]
L.append(f"""* Column data (second review, case 1): row 0 is selected and starts as '1';
* rows 1-14 store '0' (S1 = 1, S2 = 0), row 15 stores X (0, 0).
* Sequence: WRITE0 (row 0 to mask) at {t0} ns; WRITE1 with D1 = 1 (half 1, to
* '0') at {t1:.1f} ns; WRITE0 at {t2:.1f} ns; WRITE1 with D2 = 1 (half 2, to '1') at
* {t3:.1f} ns. Datasheet pulse widths: WE0 {W0} ns, WE1 {W1} ns; WL_IN rises {TWLI} ns
* after the mode pin and falls t_wlo = {TWLO} ns before it; D is set 0.5 ns before
* WE1 and held 0.3 ns after it.
* Cycle (DR-6): from the mode pin's rising edge to column ready: the selected
* cell's four nodes within 10% of their rails, WL, SRC1, SRC2, BL1, BL2 below
* 0.1 VDD, and held so to the next operation; no figure otherwise.
* DR-2: SRCk peak during each WRITE1, and the peak of the unselected cells'
* nodes that ride on it, against the DC trip of a replica SkB inverter.""")
L.append(fixture(pins,states))
L.append(trip_replica(tend))
sel="xcol.xc0"
riders=" ".join(f"v(xcol.xc{i}.s2)" for i in range(1,16))
L.append(f"""
.control
set num_threads=1
save vdd wl0 xcol.src1 xcol.src2 xcol.bl1 xcol.bl2 tm {sel}.s1 {sel}.s1b {sel}.s2 {sel}.s2b""" +
"".join(f" xcol.xc{i}.s1 xcol.xc{i}.s2" for i in range(1,16)) + f"""
tran 10p {tend:.2f}n 0 20p
meas tran tripv find v(tm) at={tend-0.1:.2f}n
let vd = vecmax(v(vdd))
let lo = 0.1*vd
let hi = 0.9*vd
let hv = 0.5*vd
let com = (v(wl0) gt lo) or (v(xcol.src1) gt lo) or (v(xcol.src2) gt lo) or (v(xcol.bl1) gt lo) or (v(xcol.bl2) gt lo)
let s1 = v({sel}.s1)
let s1b = v({sel}.s1b)
let s2 = v({sel}.s2)
let s2b = v({sel}.s2b)
let badm = com or (s1 gt lo) or (s1b lt hi) or (s2 gt lo) or (s2b lt hi)
let bad0 = com or (s1 lt hi) or (s1b gt lo) or (s2 gt lo) or (s2b lt hi)
let bad1 = com or (s1 gt lo) or (s1b lt hi) or (s2 lt hi) or (s2b gt lo)
let wa = (time ge {t0}e-9) and (time lt {t1:.3f}e-9)
let wb = (time ge {t1:.3f}e-9) and (time lt {t2:.3f}e-9)
let wc = (time ge {t2:.3f}e-9) and (time lt {t3:.3f}e-9)
let wd = (time ge {t3:.3f}e-9) and (time lt {tend-0.05:.3f}e-9)
let la = vecmax(badm * wa * time)
let lb = vecmax(bad0 * wb * time)
let lc = vecmax(badm * wc * time)
let ld = vecmax(bad1 * wd * time)
let oka = la lt {t1-0.5:.3f}e-9
let okb = lb lt {t2-0.5:.3f}e-9
let okc = lc lt {t3-0.5:.3f}e-9
let okd = ld lt {tend-0.5:.3f}e-9
let w0a = (la - {t0}e-9)*1e9
let w1a = (lb - {t1:.3f}e-9)*1e9
let w0b = (lc - {t2:.3f}e-9)*1e9
let w1b = (ld - {t3:.3f}e-9)*1e9
* flip: the written half's SkB falls through VDD/2
let fa = (v({sel}.s1b) lt hv) and wb
let fb = (v({sel}.s2b) lt hv) and wd
let tfa = (vecmin(time + (1 - fa)) - {t1:.3f}e-9)*1e9
let tfb = (vecmin(time + (1 - fb)) - {t3:.3f}e-9)*1e9
let srca = vecmax(v(xcol.src1) * wb)
let srcb = vecmax(v(xcol.src2) * wd)
* riders: row 15 (X) rides SRC1 in the half-1 WRITE1; rows 1-15 ride SRC2 in the half-2 one
let rda = vecmax(v(xcol.xc15.s1) * wb)
let rdb = 0""")
for i in range(1,16):
    L.append(f"let x = vecmax(v(xcol.xc{i}.s2) * wd)\nlet rdb = (rdb + x + abs(rdb - x))/2")
L.append("""
let nend = length(time) - 1
let hold = 1""")
for i in range(1,15):
    L.append(f"let hold = hold and (v(xcol.xc{i}.s1)[nend] gt hv) and (v(xcol.xc{i}.s2)[nend] lt hv)")
L.append("let hold = hold and (v(xcol.xc15.s1)[nend] lt hv) and (v(xcol.xc15.s2)[nend] lt hv)")
L.append("""
""")
L.append("""let wok = oka and okb and okc and okd
echo "write_ok = $&wok"
echo "column_hold_ok = $&hold"
echo "w0a_ns = $&w0a"
echo "w1a_ns = $&w1a"
echo "w0b_ns = $&w0b"
echo "w1b_ns = $&w1b"
* DR-6: no figure when the cell is not written and held: the rows then read
* 'not measured' and fail
if wok and hold
  let w0 = w0a
  if w0b gt w0a
    let w0 = w0b
  end
  let w1 = w1a
  if w1b gt w1a
    let w1 = w1b
  end
  echo "write0_ns = $&w0"
  echo "write1_ns = $&w1"
else
  echo "no write figures: the cell was not written and held (write_ok = $&wok, column_hold_ok = $&hold)"
end
echo "flip1_ns = $&tfa"
echo "flip2_ns = $&tfb"
echo "src1_peak = $&srca"
echo "src2_peak = $&srcb"
echo "rider1_peak = $&rda"
echo "rider2_peak = $&rdb"
echo "trip = $&tripv"
let m1 = tripv - srca
let m2 = tripv - srcb
let r1 = tripv - rda
let r2 = tripv - rdb
echo "src1_margin = $&m1"
echo "src2_margin = $&m2"
echo "rider1_margin = $&r1"
echo "rider2_margin = $&r2"
.endc
.end""")
from deckio import emit
emit(L, "gen_write.py")
