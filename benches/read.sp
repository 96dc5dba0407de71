* MARTA read bench: tester read-back of one word on the critical column
* Row 0 stores '1' (S1 = 0, S2 = 1): BL1 reads a 0, BL2 a 1 against the
* leakage of rows 1-15, which all store S2 = 0 (rows 1-14 '0', row 15 X).
* Pins: RD rises at 0.5 ns (bitlines released); BLPRE_N low 1.0-3.0 ns
* (precharge); WL_IN 3.1-15.1 ns (read level, DR-4); RD falls t_wlo = 0.3 ns
* after WL_IN. Q is strobed as WL_IN falls.
* access_ns: from BLPRE_N falling (start of the read cycle at the pins) to
* Q1 below 0.1 VDD (the 0 read); Q2 must stay above 0.9 VDD from the end of
* the precharge to the strobe (the 1 read). read_ok also needs every cell of
* the column undisturbed at the end.
* DR-4: the read level of WL0 at the strobe against the constant-current
* threshold (0.1 uA x W/L, Vds 0.1 V) of a replica access device; the bump of
* the '0' node being read against the DC trip of a replica SkB inverter.
Vdd vdd 0 {vdd}
.include $ROOT/cells/marta_col.spice
* pins: PWL sources with 100 ps edges through 200 ohm into each pin
Vrd rd_s 0 pwl(0.000n 0 0.500n 0 0.600n {vdd} 15.400n {vdd} 15.500n 0)
Rrd rd_s rd 200
Vpre blpre_n_s 0 pwl(0.000n {vdd} 1.000n {vdd} 1.100n 0 3.000n 0 3.100n {vdd})
Rpre blpre_n_s blpre_n 200
Vwlin wl_in_s 0 pwl(0.000n 0 3.100n 0 3.200n {vdd} 15.100n {vdd} 15.200n 0)
Rwlin wl_in_s wl_in 200
Vwe0 we0_s 0 pwl(0.000n 0)
Rwe0 we0_s we0 200
Vwe1 we1_s 0 pwl(0.000n 0)
Rwe1 we1_s we1 200
Vd1 d1_s 0 pwl(0.000n 0)
Rd1 d1_s d1 200
Vd2 d2_s 0 pwl(0.000n 0)
Rd2 d2_s d2 200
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
* replica access device for the threshold (a measurement fixture): its gate
* ramps 0 to 1.6 V over the run, slow enough to be a DC sweep
Vag ag 0 pwl(0 0 16.90n 1.6)
Vad ad 0 0.1
XAR ad ag 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
set num_threads=1
save vdd wl0 q1 q2 ag i(vad) tm xcol.bl1 xcol.bl2 xcol.xc0.s1 xcol.xc0.s2 xcol.xc1.s1 xcol.xc1.s2 xcol.xc2.s1 xcol.xc2.s2 xcol.xc3.s1 xcol.xc3.s2 xcol.xc4.s1 xcol.xc4.s2 xcol.xc5.s1 xcol.xc5.s2 xcol.xc6.s1 xcol.xc6.s2 xcol.xc7.s1 xcol.xc7.s2 xcol.xc8.s1 xcol.xc8.s2 xcol.xc9.s1 xcol.xc9.s2 xcol.xc10.s1 xcol.xc10.s2 xcol.xc11.s1 xcol.xc11.s2 xcol.xc12.s1 xcol.xc12.s2 xcol.xc13.s1 xcol.xc13.s2 xcol.xc14.s1 xcol.xc14.s2 xcol.xc15.s1 xcol.xc15.s2
tran 10p 16.90n 0 50p
meas tran tvta when i(vad)=-5.6e-7
meas tran vta find v(ag) when i(vad)=-5.6e-7
let vd = vecmax(v(vdd))
let lo = 0.1*vd
let hi = 0.9*vd
let hv = 0.5*vd
meas tran wlr find v(wl0) at=15.050n
meas tran q1s find v(q1) at=15.100n
meas tran q2min min v(q2) from=3.500n to=15.100n
meas tran bump max v(xcol.xc0.s1) from=3.100n to=15.100n
meas tran tripv find v(tm) at=16.80n
meas tran blmin1 min v(xcol.bl2) from=3.100n to=15.100n
let f0 = (v(q1) lt lo) and (time gt 3.100e-9)
let tq = (vecmin(time + (1 - f0)) - 1.0e-9)*1e9
let nend = length(time) - 1
let und = (v(xcol.xc0.s1)[nend] lt hv) and (v(xcol.xc0.s2)[nend] gt hv)
let und = und and (v(xcol.xc1.s1)[nend] gt hv) and (v(xcol.xc1.s2)[nend] lt hv)
let und = und and (v(xcol.xc2.s1)[nend] gt hv) and (v(xcol.xc2.s2)[nend] lt hv)
let und = und and (v(xcol.xc3.s1)[nend] gt hv) and (v(xcol.xc3.s2)[nend] lt hv)
let und = und and (v(xcol.xc4.s1)[nend] gt hv) and (v(xcol.xc4.s2)[nend] lt hv)
let und = und and (v(xcol.xc5.s1)[nend] gt hv) and (v(xcol.xc5.s2)[nend] lt hv)
let und = und and (v(xcol.xc6.s1)[nend] gt hv) and (v(xcol.xc6.s2)[nend] lt hv)
let und = und and (v(xcol.xc7.s1)[nend] gt hv) and (v(xcol.xc7.s2)[nend] lt hv)
let und = und and (v(xcol.xc8.s1)[nend] gt hv) and (v(xcol.xc8.s2)[nend] lt hv)
let und = und and (v(xcol.xc9.s1)[nend] gt hv) and (v(xcol.xc9.s2)[nend] lt hv)
let und = und and (v(xcol.xc10.s1)[nend] gt hv) and (v(xcol.xc10.s2)[nend] lt hv)
let und = und and (v(xcol.xc11.s1)[nend] gt hv) and (v(xcol.xc11.s2)[nend] lt hv)
let und = und and (v(xcol.xc12.s1)[nend] gt hv) and (v(xcol.xc12.s2)[nend] lt hv)
let und = und and (v(xcol.xc13.s1)[nend] gt hv) and (v(xcol.xc13.s2)[nend] lt hv)
let und = und and (v(xcol.xc14.s1)[nend] gt hv) and (v(xcol.xc14.s2)[nend] lt hv)
let und = und and (v(xcol.xc15.s1)[nend] lt hv) and (v(xcol.xc15.s2)[nend] lt hv)
let rok = und and (q1s lt lo) and (q2min gt hi)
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
if rok
  let acc = tq
else
  let acc = 1000
end
echo "access_ns = $&acc"
.endc
.end
