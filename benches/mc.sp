* MARTA mismatch bench: hold, write, column hold and read on the critical column
* Every device draws its own mismatch (signoff sets MC_MM_SWITCH and the seed).
* Column data (second review, case 1): row 0 selected, from mask; rows 1-14
* store '0', row 15 X. WRITE1 with D1 = 1 at 0.5 ns (row 0 to '0'; SRC1
* floats under row 15's S1), WRITE0 at 10.5 ns, WRITE1 with D2 = 1 at 13.7 ns
* (row 0 to '1'; SRC2 floats under rows 1-15), then a read of row 0: BLPRE_N
* low 23.9-25.4 ns, WL_IN 25.5-37.5 ns (BL1 reads 0, BL2 reads 1).
* Pulse widths as the write bench (WE0 1.2 ns, WE1 9.0 ns).
* Figures, each a count of failures in this run:
*   hold_fail: cells not at their stored state after 0.4 ns of idle
*   write_fail: row 0 not written (its four nodes past 25% of the rails, and
*     regenerating) by the end of each write slot; the cycle is the write bench's
*   column_hold_fail: rows 1-15 not at their stored state after the WRITE1s
*   read_fail: a Q1 or Q2 unlike row 0's stored bit at the strobe, or any cell
*     disturbed by the read
Vdd vdd 0 {vdd}
.include $ROOT/cells/marta_col.spice
* pins: PWL sources with 100 ps edges through 200 ohm into each pin
Vwe1 we1_s 0 pwl(0.000n 0 0.500n 0 0.600n {vdd} 9.500n {vdd} 9.600n 0 13.700n 0 13.800n {vdd} 22.700n {vdd} 22.800n 0)
Rwe1 we1_s we1 200
Vwe0 we0_s 0 pwl(0.000n 0 10.500n 0 10.600n {vdd} 11.700n {vdd} 11.800n 0)
Rwe0 we0_s we0 200
Vwlin wl_in_s 0 pwl(0.000n 0 0.600n 0 0.700n {vdd} 9.200n {vdd} 9.300n 0 10.600n 0 10.700n {vdd} 11.400n {vdd} 11.500n 0 13.800n 0 13.900n {vdd} 22.400n {vdd} 22.500n 0 25.500n 0 25.600n {vdd} 37.500n {vdd} 37.600n 0)
Rwlin wl_in_s wl_in 200
Vd1 d1_s 0 pwl(0.000n 0 0.100n 0 0.200n {vdd} 9.800n {vdd} 9.900n 0)
Rd1 d1_s d1 200
Vd2 d2_s 0 pwl(0.000n 0 13.200n 0 13.300n {vdd} 23.000n {vdd} 23.100n 0)
Rd2 d2_s d2 200
Vrd rd_s 0 pwl(0.000n 0 23.700n 0 23.800n {vdd} 37.800n {vdd} 37.900n 0)
Rrd rd_s rd 200
Vpre blpre_n_s 0 pwl(0.000n {vdd} 23.900n {vdd} 24.000n 0 25.400n 0 25.500n {vdd})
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
.ic v(xcol.xc0.s1)=0 v(xcol.xc0.s1b)={vdd} v(xcol.xc0.s2)=0 v(xcol.xc0.s2b)={vdd}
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

.control
set num_threads=1
save vdd q1 q2 xcol.xc0.s1b xcol.xc0.s2b xcol.xc0.s1 xcol.xc0.s2 xcol.xc1.s1 xcol.xc1.s2 xcol.xc2.s1 xcol.xc2.s2 xcol.xc3.s1 xcol.xc3.s2 xcol.xc4.s1 xcol.xc4.s2 xcol.xc5.s1 xcol.xc5.s2 xcol.xc6.s1 xcol.xc6.s2 xcol.xc7.s1 xcol.xc7.s2 xcol.xc8.s1 xcol.xc8.s2 xcol.xc9.s1 xcol.xc9.s2 xcol.xc10.s1 xcol.xc10.s2 xcol.xc11.s1 xcol.xc11.s2 xcol.xc12.s1 xcol.xc12.s2 xcol.xc13.s1 xcol.xc13.s2 xcol.xc14.s1 xcol.xc14.s2 xcol.xc15.s1 xcol.xc15.s2
tran 20p 38.60n 0 200p
let vd = vecmax(v(vdd))
let lo = 0.1*vd
let hi = 0.9*vd
let hv = 0.5*vd
let wl = 0.25*vd
let wh = 0.75*vd
let hf = 0
meas tran m1 find v(xcol.xc0.s1) at=0.400n
meas tran m2 find v(xcol.xc0.s2) at=0.400n
let hf = hf + ((m1 gt hv) or (m2 gt hv))
meas tran m3 find v(xcol.xc1.s1) at=0.400n
meas tran m4 find v(xcol.xc1.s2) at=0.400n
let hf = hf + ((m3 lt hv) or (m4 gt hv))
meas tran m5 find v(xcol.xc2.s1) at=0.400n
meas tran m6 find v(xcol.xc2.s2) at=0.400n
let hf = hf + ((m5 lt hv) or (m6 gt hv))
meas tran m7 find v(xcol.xc3.s1) at=0.400n
meas tran m8 find v(xcol.xc3.s2) at=0.400n
let hf = hf + ((m7 lt hv) or (m8 gt hv))
meas tran m9 find v(xcol.xc4.s1) at=0.400n
meas tran m10 find v(xcol.xc4.s2) at=0.400n
let hf = hf + ((m9 lt hv) or (m10 gt hv))
meas tran m11 find v(xcol.xc5.s1) at=0.400n
meas tran m12 find v(xcol.xc5.s2) at=0.400n
let hf = hf + ((m11 lt hv) or (m12 gt hv))
meas tran m13 find v(xcol.xc6.s1) at=0.400n
meas tran m14 find v(xcol.xc6.s2) at=0.400n
let hf = hf + ((m13 lt hv) or (m14 gt hv))
meas tran m15 find v(xcol.xc7.s1) at=0.400n
meas tran m16 find v(xcol.xc7.s2) at=0.400n
let hf = hf + ((m15 lt hv) or (m16 gt hv))
meas tran m17 find v(xcol.xc8.s1) at=0.400n
meas tran m18 find v(xcol.xc8.s2) at=0.400n
let hf = hf + ((m17 lt hv) or (m18 gt hv))
meas tran m19 find v(xcol.xc9.s1) at=0.400n
meas tran m20 find v(xcol.xc9.s2) at=0.400n
let hf = hf + ((m19 lt hv) or (m20 gt hv))
meas tran m21 find v(xcol.xc10.s1) at=0.400n
meas tran m22 find v(xcol.xc10.s2) at=0.400n
let hf = hf + ((m21 lt hv) or (m22 gt hv))
meas tran m23 find v(xcol.xc11.s1) at=0.400n
meas tran m24 find v(xcol.xc11.s2) at=0.400n
let hf = hf + ((m23 lt hv) or (m24 gt hv))
meas tran m25 find v(xcol.xc12.s1) at=0.400n
meas tran m26 find v(xcol.xc12.s2) at=0.400n
let hf = hf + ((m25 lt hv) or (m26 gt hv))
meas tran m27 find v(xcol.xc13.s1) at=0.400n
meas tran m28 find v(xcol.xc13.s2) at=0.400n
let hf = hf + ((m27 lt hv) or (m28 gt hv))
meas tran m29 find v(xcol.xc14.s1) at=0.400n
meas tran m30 find v(xcol.xc14.s2) at=0.400n
let hf = hf + ((m29 lt hv) or (m30 gt hv))
meas tran m31 find v(xcol.xc15.s1) at=0.400n
meas tran m32 find v(xcol.xc15.s2) at=0.400n
let hf = hf + ((m31 gt hv) or (m32 gt hv))
let wf = 0
meas tran m33 find v(xcol.xc0.s1) at=10.450n
meas tran m34 find v(xcol.xc0.s1b) at=10.450n
meas tran m35 find v(xcol.xc0.s2) at=10.450n
meas tran m36 find v(xcol.xc0.s2b) at=10.450n
let wf = wf + ((m33 lt wh) or (m34 gt wl) or (m35 gt wl) or (m36 lt wh))
meas tran m37 find v(xcol.xc0.s1) at=13.650n
meas tran m38 find v(xcol.xc0.s1b) at=13.650n
meas tran m39 find v(xcol.xc0.s2) at=13.650n
meas tran m40 find v(xcol.xc0.s2b) at=13.650n
let wf = wf + ((m37 gt wl) or (m38 lt wh) or (m39 gt wl) or (m40 lt wh))
meas tran m41 find v(xcol.xc0.s1) at=23.650n
meas tran m42 find v(xcol.xc0.s1b) at=23.650n
meas tran m43 find v(xcol.xc0.s2) at=23.650n
meas tran m44 find v(xcol.xc0.s2b) at=23.650n
let wf = wf + ((m41 gt wl) or (m42 lt wh) or (m43 lt wh) or (m44 gt wl))
let cf = 0
meas tran m45 find v(xcol.xc1.s1) at=10.450n
meas tran m46 find v(xcol.xc1.s2) at=10.450n
meas tran m47 find v(xcol.xc1.s1) at=23.650n
meas tran m48 find v(xcol.xc1.s2) at=23.650n
let cf = cf + (((m45 lt hv) or (m46 gt hv)) or ((m47 lt hv) or (m48 gt hv)))
meas tran m49 find v(xcol.xc2.s1) at=10.450n
meas tran m50 find v(xcol.xc2.s2) at=10.450n
meas tran m51 find v(xcol.xc2.s1) at=23.650n
meas tran m52 find v(xcol.xc2.s2) at=23.650n
let cf = cf + (((m49 lt hv) or (m50 gt hv)) or ((m51 lt hv) or (m52 gt hv)))
meas tran m53 find v(xcol.xc3.s1) at=10.450n
meas tran m54 find v(xcol.xc3.s2) at=10.450n
meas tran m55 find v(xcol.xc3.s1) at=23.650n
meas tran m56 find v(xcol.xc3.s2) at=23.650n
let cf = cf + (((m53 lt hv) or (m54 gt hv)) or ((m55 lt hv) or (m56 gt hv)))
meas tran m57 find v(xcol.xc4.s1) at=10.450n
meas tran m58 find v(xcol.xc4.s2) at=10.450n
meas tran m59 find v(xcol.xc4.s1) at=23.650n
meas tran m60 find v(xcol.xc4.s2) at=23.650n
let cf = cf + (((m57 lt hv) or (m58 gt hv)) or ((m59 lt hv) or (m60 gt hv)))
meas tran m61 find v(xcol.xc5.s1) at=10.450n
meas tran m62 find v(xcol.xc5.s2) at=10.450n
meas tran m63 find v(xcol.xc5.s1) at=23.650n
meas tran m64 find v(xcol.xc5.s2) at=23.650n
let cf = cf + (((m61 lt hv) or (m62 gt hv)) or ((m63 lt hv) or (m64 gt hv)))
meas tran m65 find v(xcol.xc6.s1) at=10.450n
meas tran m66 find v(xcol.xc6.s2) at=10.450n
meas tran m67 find v(xcol.xc6.s1) at=23.650n
meas tran m68 find v(xcol.xc6.s2) at=23.650n
let cf = cf + (((m65 lt hv) or (m66 gt hv)) or ((m67 lt hv) or (m68 gt hv)))
meas tran m69 find v(xcol.xc7.s1) at=10.450n
meas tran m70 find v(xcol.xc7.s2) at=10.450n
meas tran m71 find v(xcol.xc7.s1) at=23.650n
meas tran m72 find v(xcol.xc7.s2) at=23.650n
let cf = cf + (((m69 lt hv) or (m70 gt hv)) or ((m71 lt hv) or (m72 gt hv)))
meas tran m73 find v(xcol.xc8.s1) at=10.450n
meas tran m74 find v(xcol.xc8.s2) at=10.450n
meas tran m75 find v(xcol.xc8.s1) at=23.650n
meas tran m76 find v(xcol.xc8.s2) at=23.650n
let cf = cf + (((m73 lt hv) or (m74 gt hv)) or ((m75 lt hv) or (m76 gt hv)))
meas tran m77 find v(xcol.xc9.s1) at=10.450n
meas tran m78 find v(xcol.xc9.s2) at=10.450n
meas tran m79 find v(xcol.xc9.s1) at=23.650n
meas tran m80 find v(xcol.xc9.s2) at=23.650n
let cf = cf + (((m77 lt hv) or (m78 gt hv)) or ((m79 lt hv) or (m80 gt hv)))
meas tran m81 find v(xcol.xc10.s1) at=10.450n
meas tran m82 find v(xcol.xc10.s2) at=10.450n
meas tran m83 find v(xcol.xc10.s1) at=23.650n
meas tran m84 find v(xcol.xc10.s2) at=23.650n
let cf = cf + (((m81 lt hv) or (m82 gt hv)) or ((m83 lt hv) or (m84 gt hv)))
meas tran m85 find v(xcol.xc11.s1) at=10.450n
meas tran m86 find v(xcol.xc11.s2) at=10.450n
meas tran m87 find v(xcol.xc11.s1) at=23.650n
meas tran m88 find v(xcol.xc11.s2) at=23.650n
let cf = cf + (((m85 lt hv) or (m86 gt hv)) or ((m87 lt hv) or (m88 gt hv)))
meas tran m89 find v(xcol.xc12.s1) at=10.450n
meas tran m90 find v(xcol.xc12.s2) at=10.450n
meas tran m91 find v(xcol.xc12.s1) at=23.650n
meas tran m92 find v(xcol.xc12.s2) at=23.650n
let cf = cf + (((m89 lt hv) or (m90 gt hv)) or ((m91 lt hv) or (m92 gt hv)))
meas tran m93 find v(xcol.xc13.s1) at=10.450n
meas tran m94 find v(xcol.xc13.s2) at=10.450n
meas tran m95 find v(xcol.xc13.s1) at=23.650n
meas tran m96 find v(xcol.xc13.s2) at=23.650n
let cf = cf + (((m93 lt hv) or (m94 gt hv)) or ((m95 lt hv) or (m96 gt hv)))
meas tran m97 find v(xcol.xc14.s1) at=10.450n
meas tran m98 find v(xcol.xc14.s2) at=10.450n
meas tran m99 find v(xcol.xc14.s1) at=23.650n
meas tran m100 find v(xcol.xc14.s2) at=23.650n
let cf = cf + (((m97 lt hv) or (m98 gt hv)) or ((m99 lt hv) or (m100 gt hv)))
meas tran m101 find v(xcol.xc15.s1) at=10.450n
meas tran m102 find v(xcol.xc15.s2) at=10.450n
meas tran m103 find v(xcol.xc15.s1) at=23.650n
meas tran m104 find v(xcol.xc15.s2) at=23.650n
let cf = cf + (((m101 gt hv) or (m102 gt hv)) or ((m103 gt hv) or (m104 gt hv)))
meas tran m105 find v(q1) at=37.500n
meas tran m106 find v(q2) at=37.500n
meas tran m107 find v(xcol.xc0.s1) at=23.700n
meas tran m108 find v(xcol.xc0.s2) at=23.700n
meas tran m109 find v(xcol.xc0.s1) at=38.550n
meas tran m110 find v(xcol.xc0.s2) at=38.550n
* the read is judged against what row 0 holds at the end: Q must match it,
* and a node that was clearly set as the read began (beyond 25% of the
* rails) must not have changed; a late write is the write's failure only
let e1 = m109 gt hv
let e2 = m110 gt hv
let rf = ((m105 gt hv) ne e1) + ((m106 gt hv) ne e2)
let d1 = ((m107 gt wh) and (e1 eq 0)) or ((m107 lt wl) and (e1 eq 1))
let d2 = ((m108 gt wh) and (e2 eq 0)) or ((m108 lt wl) and (e2 eq 1))
let rf = rf + (d1 or d2)
meas tran m111 find v(xcol.xc1.s1) at=38.550n
meas tran m112 find v(xcol.xc1.s2) at=38.550n
let rf = rf + ((m111 lt hv) or (m112 gt hv))
meas tran m113 find v(xcol.xc2.s1) at=38.550n
meas tran m114 find v(xcol.xc2.s2) at=38.550n
let rf = rf + ((m113 lt hv) or (m114 gt hv))
meas tran m115 find v(xcol.xc3.s1) at=38.550n
meas tran m116 find v(xcol.xc3.s2) at=38.550n
let rf = rf + ((m115 lt hv) or (m116 gt hv))
meas tran m117 find v(xcol.xc4.s1) at=38.550n
meas tran m118 find v(xcol.xc4.s2) at=38.550n
let rf = rf + ((m117 lt hv) or (m118 gt hv))
meas tran m119 find v(xcol.xc5.s1) at=38.550n
meas tran m120 find v(xcol.xc5.s2) at=38.550n
let rf = rf + ((m119 lt hv) or (m120 gt hv))
meas tran m121 find v(xcol.xc6.s1) at=38.550n
meas tran m122 find v(xcol.xc6.s2) at=38.550n
let rf = rf + ((m121 lt hv) or (m122 gt hv))
meas tran m123 find v(xcol.xc7.s1) at=38.550n
meas tran m124 find v(xcol.xc7.s2) at=38.550n
let rf = rf + ((m123 lt hv) or (m124 gt hv))
meas tran m125 find v(xcol.xc8.s1) at=38.550n
meas tran m126 find v(xcol.xc8.s2) at=38.550n
let rf = rf + ((m125 lt hv) or (m126 gt hv))
meas tran m127 find v(xcol.xc9.s1) at=38.550n
meas tran m128 find v(xcol.xc9.s2) at=38.550n
let rf = rf + ((m127 lt hv) or (m128 gt hv))
meas tran m129 find v(xcol.xc10.s1) at=38.550n
meas tran m130 find v(xcol.xc10.s2) at=38.550n
let rf = rf + ((m129 lt hv) or (m130 gt hv))
meas tran m131 find v(xcol.xc11.s1) at=38.550n
meas tran m132 find v(xcol.xc11.s2) at=38.550n
let rf = rf + ((m131 lt hv) or (m132 gt hv))
meas tran m133 find v(xcol.xc12.s1) at=38.550n
meas tran m134 find v(xcol.xc12.s2) at=38.550n
let rf = rf + ((m133 lt hv) or (m134 gt hv))
meas tran m135 find v(xcol.xc13.s1) at=38.550n
meas tran m136 find v(xcol.xc13.s2) at=38.550n
let rf = rf + ((m135 lt hv) or (m136 gt hv))
meas tran m137 find v(xcol.xc14.s1) at=38.550n
meas tran m138 find v(xcol.xc14.s2) at=38.550n
let rf = rf + ((m137 lt hv) or (m138 gt hv))
meas tran m139 find v(xcol.xc15.s1) at=38.550n
meas tran m140 find v(xcol.xc15.s2) at=38.550n
let rf = rf + ((m139 gt hv) or (m140 gt hv))
echo "hold_fail = $&hf"
echo "write_fail = $&wf"
echo "column_hold_fail = $&cf"
echo "read_fail = $&rf"
.endc
.end
