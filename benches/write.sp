* MARTA write bench: WRITE0 and WRITE1 cycles on the critical column
* Column data (second review, case 1): row 0 is selected and starts as '1';
* rows 1-14 store '0' (S1 = 1, S2 = 0), row 15 stores X (0, 0).
* Sequence: WRITE0 (row 0 to mask) at 1.0 ns; WRITE1 with D1 = 1 (half 1, to
* '0') at 4.7 ns; WRITE0 at 15.2 ns; WRITE1 with D2 = 1 (half 2, to '1') at
* 18.9 ns. Datasheet pulse widths: WE0 1.2 ns, WE1 9.0 ns; WL_IN rises 0.1 ns
* after the mode pin and falls t_wlo = 0.3 ns before it; D is set 0.5 ns before
* WE1 and held 0.3 ns after it.
* Cycle (DR-6): from the mode pin's rising edge to column ready: the selected
* cell's four nodes within 10% of their rails, WL, SRC1, SRC2, BL1, BL2 below
* 0.1 VDD, and held so to the next operation; no figure otherwise.
* DR-2: SRCk peak during each WRITE1, and the peak of the unselected cells'
* nodes that ride on it, against the DC trip of a replica SkB inverter.
Vdd vdd 0 {vdd}
.include $ROOT/cells/marta_col.spice
* pins: PWL sources with 100 ps edges through 200 ohm into each pin
Vwe0 we0_s 0 pwl(0.000n 0 1.000n 0 1.100n {vdd} 2.200n {vdd} 2.300n 0 15.200n 0 15.300n {vdd} 16.400n {vdd} 16.500n 0)
Rwe0 we0_s we0 200
Vwe1 we1_s 0 pwl(0.000n 0 4.700n 0 4.800n {vdd} 13.700n {vdd} 13.800n 0 18.900n 0 19.000n {vdd} 27.900n {vdd} 28.000n 0)
Rwe1 we1_s we1 200
Vwlin wl_in_s 0 pwl(0.000n 0 1.100n 0 1.200n {vdd} 1.900n {vdd} 2.000n 0 4.800n 0 4.900n {vdd} 13.400n {vdd} 13.500n 0 15.300n 0 15.400n {vdd} 16.100n {vdd} 16.200n 0 19.000n 0 19.100n {vdd} 27.600n {vdd} 27.700n 0)
Rwlin wl_in_s wl_in 200
Vd1 d1_s 0 pwl(0.000n 0 4.200n 0 4.300n {vdd} 14.000n {vdd} 14.100n 0)
Rd1 d1_s d1 200
Vd2 d2_s 0 pwl(0.000n 0 18.400n 0 18.500n {vdd} 28.200n {vdd} 28.300n 0)
Rd2 d2_s d2 200
Vrd rd_s 0 pwl(0.000n 0)
Rrd rd_s rd 200
Vpre blpre_n_s 0 pwl(0.000n {vdd})
Rpre blpre_n_s blpre_n 200
* the selected row's wordline driver
XWLD wl_in rd we0 we1 wl0 vdd 0 wl_driver
* row load of every wordline: the other 15 cells' 30 access gates
* (W 0.84, L 0.15: 1.06 fF of channel at 8.4 fF/um2 plus 0.4 fF of overlap,
* about 1.5 fF each) = 45 fF, plus 96 um x 0.2 fF/um of wire = 19 fF
CWL0 wl0 0 64f
CWL1 wl1 0 64f
CWL2 wl2 0 64f
CWL3 wl3 0 64f
CWL4 wl4 0 64f
CWL5 wl5 0 64f
CWL6 wl6 0 64f
CWL7 wl7 0 64f
CWL8 wl8 0 64f
CWL9 wl9 0 64f
CWL10 wl10 0 64f
CWL11 wl11 0 64f
CWL12 wl12 0 64f
CWL13 wl13 0 64f
CWL14 wl14 0 64f
CWL15 wl15 0 64f
* unselected rows: the idle wl_driver's output pull-down (W 2, L 0.15, on)
XPD1 wl1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2 wl2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD3 wl3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD4 wl4 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD5 wl5 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD6 wl6 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD7 wl7 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD8 wl8 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD9 wl9 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD10 wl10 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD11 wl11 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD12 wl12 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD13 wl13 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD14 wl14 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD15 wl15 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matchlines: held at VDD by the idle ml_sense precharge (PRE_N low). With
* SL = SLB = 0 no matchline moves, so one PMOS (16 x 1 um) stands in for the
* 16 precharge devices and one node for the 16 matchlines; 16 x 96 um x
* 0.2 fF/um of wire
XMLP ml 0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
CML ml 0 307f
* searchlines at 0: the idle sl_driver output NMOS of this column
XSLN sl vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLBN slb vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* next stage of Q1, Q2: the tester's input buffer, a minimum inverter each
XNPq1 nq1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNNq1 nq1 q1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNPq2 nq2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNNq2 nq2 q2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCOL we0 we1 rd d1 d2 blpre_n q1 q2 sl slb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 ml ml ml ml ml ml ml ml ml ml ml ml ml ml ml ml vdd 0 marta_col
* stored states: row 0 (selected) and the column's other cells
.ic v(xcol.xc0.s1)=0 v(xcol.xc0.s1b)={vdd} v(xcol.xc0.s2)={vdd} v(xcol.xc0.s2b)=0
.ic v(xcol.xc1.s1)={vdd} v(xcol.xc1.s1b)=0 v(xcol.xc1.s2)=0 v(xcol.xc1.s2b)={vdd}
.ic v(xcol.xc2.s1)={vdd} v(xcol.xc2.s1b)=0 v(xcol.xc2.s2)=0 v(xcol.xc2.s2b)={vdd}
.ic v(xcol.xc3.s1)={vdd} v(xcol.xc3.s1b)=0 v(xcol.xc3.s2)=0 v(xcol.xc3.s2b)={vdd}
.ic v(xcol.xc4.s1)={vdd} v(xcol.xc4.s1b)=0 v(xcol.xc4.s2)=0 v(xcol.xc4.s2b)={vdd}
.ic v(xcol.xc5.s1)={vdd} v(xcol.xc5.s1b)=0 v(xcol.xc5.s2)=0 v(xcol.xc5.s2b)={vdd}
.ic v(xcol.xc6.s1)={vdd} v(xcol.xc6.s1b)=0 v(xcol.xc6.s2)=0 v(xcol.xc6.s2b)={vdd}
.ic v(xcol.xc7.s1)={vdd} v(xcol.xc7.s1b)=0 v(xcol.xc7.s2)=0 v(xcol.xc7.s2b)={vdd}
.ic v(xcol.xc8.s1)={vdd} v(xcol.xc8.s1b)=0 v(xcol.xc8.s2)=0 v(xcol.xc8.s2b)={vdd}
.ic v(xcol.xc9.s1)={vdd} v(xcol.xc9.s1b)=0 v(xcol.xc9.s2)=0 v(xcol.xc9.s2b)={vdd}
.ic v(xcol.xc10.s1)={vdd} v(xcol.xc10.s1b)=0 v(xcol.xc10.s2)=0 v(xcol.xc10.s2b)={vdd}
.ic v(xcol.xc11.s1)={vdd} v(xcol.xc11.s1b)=0 v(xcol.xc11.s2)=0 v(xcol.xc11.s2b)={vdd}
.ic v(xcol.xc12.s1)={vdd} v(xcol.xc12.s1b)=0 v(xcol.xc12.s2)=0 v(xcol.xc12.s2b)={vdd}
.ic v(xcol.xc13.s1)={vdd} v(xcol.xc13.s1b)=0 v(xcol.xc13.s2)=0 v(xcol.xc13.s2b)={vdd}
.ic v(xcol.xc14.s1)={vdd} v(xcol.xc14.s1b)=0 v(xcol.xc14.s2)=0 v(xcol.xc14.s2b)={vdd}
.ic v(xcol.xc15.s1)=0 v(xcol.xc15.s1b)={vdd} v(xcol.xc15.s2)=0 v(xcol.xc15.s2b)={vdd}
* replica of the cells' SkB inverter (pull-up 0.42/1.0, pull-down 0.84/0.5),
* input shorted to output: it settles at its switching threshold, the DC
* trip at this corner (a measurement fixture, not in the column)
XTP tm tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTN tm tm 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
set num_threads=1
save vdd wl0 xcol.src1 xcol.src2 xcol.bl1 xcol.bl2 tm xcol.xc0.s1 xcol.xc0.s1b xcol.xc0.s2 xcol.xc0.s2b xcol.xc1.s1 xcol.xc1.s2 xcol.xc2.s1 xcol.xc2.s2 xcol.xc3.s1 xcol.xc3.s2 xcol.xc4.s1 xcol.xc4.s2 xcol.xc5.s1 xcol.xc5.s2 xcol.xc6.s1 xcol.xc6.s2 xcol.xc7.s1 xcol.xc7.s2 xcol.xc8.s1 xcol.xc8.s2 xcol.xc9.s1 xcol.xc9.s2 xcol.xc10.s1 xcol.xc10.s2 xcol.xc11.s1 xcol.xc11.s2 xcol.xc12.s1 xcol.xc12.s2 xcol.xc13.s1 xcol.xc13.s2 xcol.xc14.s1 xcol.xc14.s2 xcol.xc15.s1 xcol.xc15.s2
tran 10p 29.40n 0 20p
meas tran tripv find v(tm) at=29.30n
let vd = vecmax(v(vdd))
let lo = 0.1*vd
let hi = 0.9*vd
let hv = 0.5*vd
let com = (v(wl0) gt lo) or (v(xcol.src1) gt lo) or (v(xcol.src2) gt lo) or (v(xcol.bl1) gt lo) or (v(xcol.bl2) gt lo)
let s1 = v(xcol.xc0.s1)
let s1b = v(xcol.xc0.s1b)
let s2 = v(xcol.xc0.s2)
let s2b = v(xcol.xc0.s2b)
let badm = com or (s1 gt lo) or (s1b lt hi) or (s2 gt lo) or (s2b lt hi)
let bad0 = com or (s1 lt hi) or (s1b gt lo) or (s2 gt lo) or (s2b lt hi)
let bad1 = com or (s1 gt lo) or (s1b lt hi) or (s2 lt hi) or (s2b gt lo)
let wa = (time ge 1.0e-9) and (time lt 4.700e-9)
let wb = (time ge 4.700e-9) and (time lt 15.200e-9)
let wc = (time ge 15.200e-9) and (time lt 18.900e-9)
let wd = (time ge 18.900e-9) and (time lt 29.350e-9)
let la = vecmax(badm * wa * time)
let lb = vecmax(bad0 * wb * time)
let lc = vecmax(badm * wc * time)
let ld = vecmax(bad1 * wd * time)
let oka = la lt 4.200e-9
let okb = lb lt 14.700e-9
let okc = lc lt 18.400e-9
let okd = ld lt 28.900e-9
let w0a = (la - 1.0e-9)*1e9
let w1a = (lb - 4.700e-9)*1e9
let w0b = (lc - 15.200e-9)*1e9
let w1b = (ld - 18.900e-9)*1e9
* flip: the written half's SkB falls through VDD/2
let fa = (v(xcol.xc0.s1b) lt hv) and wb
let fb = (v(xcol.xc0.s2b) lt hv) and wd
let tfa = (vecmin(time + (1 - fa)) - 4.700e-9)*1e9
let tfb = (vecmin(time + (1 - fb)) - 18.900e-9)*1e9
let srca = vecmax(v(xcol.src1) * wb)
let srcb = vecmax(v(xcol.src2) * wd)
* riders: row 15 (X) rides SRC1 in the half-1 WRITE1; rows 1-15 ride SRC2 in the half-2 one
let rda = vecmax(v(xcol.xc15.s1) * wb)
let rdb = 0
let x = vecmax(v(xcol.xc1.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2
let x = vecmax(v(xcol.xc2.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2
let x = vecmax(v(xcol.xc3.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2
let x = vecmax(v(xcol.xc4.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2
let x = vecmax(v(xcol.xc5.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2
let x = vecmax(v(xcol.xc6.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2
let x = vecmax(v(xcol.xc7.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2
let x = vecmax(v(xcol.xc8.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2
let x = vecmax(v(xcol.xc9.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2
let x = vecmax(v(xcol.xc10.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2
let x = vecmax(v(xcol.xc11.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2
let x = vecmax(v(xcol.xc12.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2
let x = vecmax(v(xcol.xc13.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2
let x = vecmax(v(xcol.xc14.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2
let x = vecmax(v(xcol.xc15.s2) * wd)
let rdb = (rdb + x + abs(rdb - x))/2

let nend = length(time) - 1
let hold = 1
let hold = hold and (v(xcol.xc1.s1)[nend] gt hv) and (v(xcol.xc1.s2)[nend] lt hv)
let hold = hold and (v(xcol.xc2.s1)[nend] gt hv) and (v(xcol.xc2.s2)[nend] lt hv)
let hold = hold and (v(xcol.xc3.s1)[nend] gt hv) and (v(xcol.xc3.s2)[nend] lt hv)
let hold = hold and (v(xcol.xc4.s1)[nend] gt hv) and (v(xcol.xc4.s2)[nend] lt hv)
let hold = hold and (v(xcol.xc5.s1)[nend] gt hv) and (v(xcol.xc5.s2)[nend] lt hv)
let hold = hold and (v(xcol.xc6.s1)[nend] gt hv) and (v(xcol.xc6.s2)[nend] lt hv)
let hold = hold and (v(xcol.xc7.s1)[nend] gt hv) and (v(xcol.xc7.s2)[nend] lt hv)
let hold = hold and (v(xcol.xc8.s1)[nend] gt hv) and (v(xcol.xc8.s2)[nend] lt hv)
let hold = hold and (v(xcol.xc9.s1)[nend] gt hv) and (v(xcol.xc9.s2)[nend] lt hv)
let hold = hold and (v(xcol.xc10.s1)[nend] gt hv) and (v(xcol.xc10.s2)[nend] lt hv)
let hold = hold and (v(xcol.xc11.s1)[nend] gt hv) and (v(xcol.xc11.s2)[nend] lt hv)
let hold = hold and (v(xcol.xc12.s1)[nend] gt hv) and (v(xcol.xc12.s2)[nend] lt hv)
let hold = hold and (v(xcol.xc13.s1)[nend] gt hv) and (v(xcol.xc13.s2)[nend] lt hv)
let hold = hold and (v(xcol.xc14.s1)[nend] gt hv) and (v(xcol.xc14.s2)[nend] lt hv)
let hold = hold and (v(xcol.xc15.s1)[nend] lt hv) and (v(xcol.xc15.s2)[nend] lt hv)


let wok = oka and okb and okc and okd
echo "write_ok = $&wok"
echo "column_hold_ok = $&hold"
echo "w0a_ns = $&w0a"
echo "w1a_ns = $&w1a"
echo "w0b_ns = $&w0b"
echo "w1b_ns = $&w1b"
if wok
  let w0 = w0a
  if w0b gt w0a
    let w0 = w0b
  end
  let w1 = w1a
  if w1b gt w1a
    let w1 = w1b
  end
else
  let w0 = 1000
  let w1 = 1000
end
if hold eq 0
  let w1 = 1000
end
echo "write0_ns = $&w0"
echo "write1_ns = $&w1"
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
.end
