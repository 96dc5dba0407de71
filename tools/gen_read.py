# Writes benches/read.sp to standard output (make decks); with the argument
# "hold", benches/rdhold.sp: the same read held for 1 us (second review, case 2:
# a slow tester clock must not let a precharged '1' bitline droop).
import sys
from colbench import *
HOLD = sys.argv[1:] == ["hold"]
TR = 1000.0 if HOLD else 12.0
TMAX = "1n" if HOLD else "50p"
TPRE=2.0
tr=0.5; tp=1.0; tw=tp+TPRE+0.1; twf=tw+TR; trf=twf+0.3; tend=trf+1.5
pins={
 "rd":("rd",[(tr,1),(trf,0)],0),
 "pre":("blpre_n",[(tp,0),(tp+TPRE,1)],1),
 "wlin":("wl_in",[(tw,1),(twf,0)],0),
 "we0":("we0",[],0),"we1":("we1",[],0),"d1":("d1",[],0),"d2":("d2",[],0),
}
states=["1"]+["0"]*14+["X"]
L=["* MARTA read-hold bench: one read of row 0 held for 1 us, the bitline keeper against the column's leakage" if HOLD
   else "* MARTA read bench: tester read-back of one word on the critical column"]
L.append(f"""* Row 0 stores '1' (S1 = 0, S2 = 1): BL1 reads a 0, BL2 a 1 against the
* leakage of rows 1-15, which all store S2 = 0 (rows 1-14 '0', row 15 X).
* Pins: RD rises at {tr} ns (bitlines released); BLPRE_N low {tp}-{tp+TPRE} ns
* (precharge); WL_IN {tw:.1f}-{twf:.1f} ns (read level, DR-4); RD falls t_wlo = 0.3 ns
* after WL_IN. Q is strobed as WL_IN falls.
* access_ns: from BLPRE_N falling (start of the read cycle at the pins) to
* Q1 below 0.1 VDD (the 0 read); Q2 must stay above 0.9 VDD from the end of
* the precharge to the strobe (the 1 read). read_ok also needs every cell of
* the column undisturbed at the end.
* DR-4: the read level of WL0 at the strobe against the constant-current
* threshold (0.1 uA x W/L, Vds 0.1 V) of a replica access device; the bump of
* the '0' node being read against the DC trip of a replica SkB inverter.
* read margins against the trip of a replica read inverter, with the BL1-BL2
* coupling of the extracted cells: margin1_v, BL2's lowest level while it
* reads '1' beside BL1's '0' read, over the trip; margin0_v, the trip over
* BL1's level at the strobe; margin_v the smaller.""")
L.append(fixture(pins,states))
L.append(trip_replica(tend))
L.append(f"""* replica of bl_read's read inverter (its XRP and XRN sizes), input shorted
* to output: the read trip at this corner (a measurement fixture)
XRTP rtm rtm vdd vdd {cell_device('XRP', 'bl_read')}
XRTN rtm rtm 0 0 {cell_device('XRN', 'bl_read')}""")
L.append(f"""* replica access device for the threshold (a measurement fixture): its gate
* ramps 0 to 1.6 V over the run, slow enough to be a DC sweep
Vag ag 0 pwl(0 0 {tend:.2f}n 1.6)
Vad ad 0 0.1
XAR ad ag 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26""")
cells=" ".join(f"xcol.xc{i}.s1 xcol.xc{i}.s2" for i in range(16))
L.append(f"""
.control
set num_threads=1
save vdd wl0 q1 q2 ag i(vad) tm rtm xcol.bl1 xcol.bl2 {cells}
tran 10p {tend:.2f}n 0 {TMAX}
meas tran tvta when i(vad)=-5.6e-7
meas tran vta find v(ag) when i(vad)=-5.6e-7
let vd = vecmax(v(vdd))
let lo = 0.1*vd
let hi = 0.9*vd
let hv = 0.5*vd
meas tran wlr find v(wl0) at={twf-0.05:.3f}n
meas tran q1s find v(q1) at={twf:.3f}n
meas tran q2min min v(q2) from={tp+TPRE+0.5:.3f}n to={twf:.3f}n
meas tran bump max v(xcol.xc0.s1) from={tw:.3f}n to={twf:.3f}n
meas tran tripv find v(tm) at={tend-0.1:.2f}n
meas tran blmin1 min v(xcol.bl2) from={tw:.3f}n to={twf:.3f}n
meas tran bl0s find v(xcol.bl1) at={twf:.3f}n
meas tran rtrip find v(rtm) at={tend-0.1:.2f}n
let f0 = (v(q1) lt lo) and (time gt {tw:.3f}e-9)
let tq = (vecmin(time + (1 - f0)) - {tp}e-9)*1e9
let nend = length(time) - 1
let und = (v(xcol.xc0.s1)[nend] lt hv) and (v(xcol.xc0.s2)[nend] gt hv)""")
for i in range(1,15):
    L.append(f"let und = und and (v(xcol.xc{i}.s1)[nend] gt hv) and (v(xcol.xc{i}.s2)[nend] lt hv)")
L.append("let und = und and (v(xcol.xc15.s1)[nend] lt hv) and (v(xcol.xc15.s2)[nend] lt hv)")
L.append("""let rok = und and (q1s lt lo) and (q2min gt hi)
let od = wlr - vta
echo "read_ok = $&rok"
echo "cells_undisturbed = $&und"
echo "wl_read = $&wlr"
echo "vt_access = $&vta"
echo "overdrive = $&od"
echo "q2_min = $&q2min"
let dm = tripv - bump
echo "read_bump = $&bump"
echo "read_disturb_margin = $&dm"
echo "bl2_min = $&blmin1"
let mg1 = blmin1 - rtrip
let mg0 = rtrip - bl0s
let mg = (mg1 + mg0 - abs(mg1 - mg0))/2
echo "read_trip = $&rtrip"
echo "bl1_strobe = $&bl0s"
echo "margin1_v = $&mg1"
echo "margin0_v = $&mg0"
echo "margin_v = $&mg"
if rok
  let acc = tq
else
  let acc = 1000
end
echo "access_ns = $&acc"
.endc
.end""")
from deckio import emit
emit(L, "gen_read.py")
