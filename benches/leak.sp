MARTA leak: idle leakage per ternary cell, DR-5 sense amplifier current, 6T ratio
* Idle as the architecture defines it: PRE_N low (ML held at VDD by the
* ml_sense precharge), SL = SLB = 0 (mask), WL = 0, bitlines held at 0,
* SRC grounded; every pin through its driver's 200 ohm.
* Words (rows of one 16-column array, sharing the column lines):
*   A: all 0    B: all 1    C: all X (mask)
*   D: one specified symbol (0 in column 0) and 15 X, through its own
*      ml_sense like the others (DR-5): its SA must draw no crowbar current
* Each word's cells have their own VDD ammeter (VMx) and its matchline its
* own ammeter between ml_sense and ML (VLx); the sense amplifier's supply has
* its own (VSx), so I(VSx) - I(VLx) is the SA's own current.
* cell_na: (cell VDD current + matchline precharge current) / 16, worst of
* words A, B, C (mask first, DR-9).
* ratio_6t: single cells, each with its own ml_sense, with the bitlines held
* at 0 or at VDD; each cell type takes the level of its least mean leakage
* over the three states (the source paper's Table 3 choice); the ratio is
* the mean over the states of pc_cell over tcam6t_ref at those levels.
* States are set by .ic (held for the operating point, then released) and
* checked at the end of the transient; currents are averaged over its last
* 40 ns. A state error sets cell_na to 1e3 and ratio_6t to 1e3.
* Estimated wire loads: ML and WL 16 cells x 6.0 um = 96 um x 0.2 fF/um =
* 19 fF; column lines 16 cells x 4.5 um = 72 um x 0.2 fF/um = 14 fF.

Vdd vdd 0 {vdd}
* idle level of every held-low pin, and PRE_N (PWL, held low)
Vlo lo 0 pwl(0 0 1u 0)
Vpre pre 0 pwl(0 0 1u 0)
RPRE pre pre_n 200
* output load of each MATCH: the encoder input, about 10 fF
* ---- word A ----
VMa vdd vdd_a 0
VSa vdd vdds_a 0
VLa mls_a ml_a 0
XSa pre_n mls_a match_a vdds_a 0 ml_sense
CMTa match_a 0 10f
* ML wire: 96 um x 0.2 fF/um
CMLa ml_a 0 19f
* WL held low by its wordline driver; wire 96 um x 0.2 fF/um
RWLa lo wl_a 200
CWLa wl_a 0 19f
* ---- word B ----
VMb vdd vdd_b 0
VSb vdd vdds_b 0
VLb mls_b ml_b 0
XSb pre_n mls_b match_b vdds_b 0 ml_sense
CMTb match_b 0 10f
* ML wire: 96 um x 0.2 fF/um
CMLb ml_b 0 19f
* WL held low by its wordline driver; wire 96 um x 0.2 fF/um
RWLb lo wl_b 200
CWLb wl_b 0 19f
* ---- word C ----
VMc vdd vdd_c 0
VSc vdd vdds_c 0
VLc mls_c ml_c 0
XSc pre_n mls_c match_c vdds_c 0 ml_sense
CMTc match_c 0 10f
* ML wire: 96 um x 0.2 fF/um
CMLc ml_c 0 19f
* WL held low by its wordline driver; wire 96 um x 0.2 fF/um
RWLc lo wl_c 200
CWLc wl_c 0 19f
* ---- word D ----
VMd vdd vdd_d 0
VSd vdd vdds_d 0
VLd mls_d ml_d 0
XSd pre_n mls_d match_d vdds_d 0 ml_sense
CMTd match_d 0 10f
* ML wire: 96 um x 0.2 fF/um
CMLd ml_d 0 19f
* WL held low by its wordline driver; wire 96 um x 0.2 fF/um
RWLd lo wl_d 200
CWLd wl_d 0 19f
* ---- the 16 columns: bitlines and SRC held at 0, searchlines at mask ----
* each line: 200 ohm driver, 72 um x 0.2 fF/um = 14 fF of wire
Rbl1_0 lo bl1_0 200
Cbl1_0 bl1_0 0 14f
Rbl2_0 lo bl2_0 200
Cbl2_0 bl2_0 0 14f
Rsrc1_0 lo src1_0 200
Csrc1_0 src1_0 0 14f
Rsrc2_0 lo src2_0 200
Csrc2_0 src2_0 0 14f
Rsl_0 lo sl_0 200
Csl_0 sl_0 0 14f
Rslb_0 lo slb_0 200
Cslb_0 slb_0 0 14f
Rbl1_1 lo bl1_1 200
Cbl1_1 bl1_1 0 14f
Rbl2_1 lo bl2_1 200
Cbl2_1 bl2_1 0 14f
Rsrc1_1 lo src1_1 200
Csrc1_1 src1_1 0 14f
Rsrc2_1 lo src2_1 200
Csrc2_1 src2_1 0 14f
Rsl_1 lo sl_1 200
Csl_1 sl_1 0 14f
Rslb_1 lo slb_1 200
Cslb_1 slb_1 0 14f
Rbl1_2 lo bl1_2 200
Cbl1_2 bl1_2 0 14f
Rbl2_2 lo bl2_2 200
Cbl2_2 bl2_2 0 14f
Rsrc1_2 lo src1_2 200
Csrc1_2 src1_2 0 14f
Rsrc2_2 lo src2_2 200
Csrc2_2 src2_2 0 14f
Rsl_2 lo sl_2 200
Csl_2 sl_2 0 14f
Rslb_2 lo slb_2 200
Cslb_2 slb_2 0 14f
Rbl1_3 lo bl1_3 200
Cbl1_3 bl1_3 0 14f
Rbl2_3 lo bl2_3 200
Cbl2_3 bl2_3 0 14f
Rsrc1_3 lo src1_3 200
Csrc1_3 src1_3 0 14f
Rsrc2_3 lo src2_3 200
Csrc2_3 src2_3 0 14f
Rsl_3 lo sl_3 200
Csl_3 sl_3 0 14f
Rslb_3 lo slb_3 200
Cslb_3 slb_3 0 14f
Rbl1_4 lo bl1_4 200
Cbl1_4 bl1_4 0 14f
Rbl2_4 lo bl2_4 200
Cbl2_4 bl2_4 0 14f
Rsrc1_4 lo src1_4 200
Csrc1_4 src1_4 0 14f
Rsrc2_4 lo src2_4 200
Csrc2_4 src2_4 0 14f
Rsl_4 lo sl_4 200
Csl_4 sl_4 0 14f
Rslb_4 lo slb_4 200
Cslb_4 slb_4 0 14f
Rbl1_5 lo bl1_5 200
Cbl1_5 bl1_5 0 14f
Rbl2_5 lo bl2_5 200
Cbl2_5 bl2_5 0 14f
Rsrc1_5 lo src1_5 200
Csrc1_5 src1_5 0 14f
Rsrc2_5 lo src2_5 200
Csrc2_5 src2_5 0 14f
Rsl_5 lo sl_5 200
Csl_5 sl_5 0 14f
Rslb_5 lo slb_5 200
Cslb_5 slb_5 0 14f
Rbl1_6 lo bl1_6 200
Cbl1_6 bl1_6 0 14f
Rbl2_6 lo bl2_6 200
Cbl2_6 bl2_6 0 14f
Rsrc1_6 lo src1_6 200
Csrc1_6 src1_6 0 14f
Rsrc2_6 lo src2_6 200
Csrc2_6 src2_6 0 14f
Rsl_6 lo sl_6 200
Csl_6 sl_6 0 14f
Rslb_6 lo slb_6 200
Cslb_6 slb_6 0 14f
Rbl1_7 lo bl1_7 200
Cbl1_7 bl1_7 0 14f
Rbl2_7 lo bl2_7 200
Cbl2_7 bl2_7 0 14f
Rsrc1_7 lo src1_7 200
Csrc1_7 src1_7 0 14f
Rsrc2_7 lo src2_7 200
Csrc2_7 src2_7 0 14f
Rsl_7 lo sl_7 200
Csl_7 sl_7 0 14f
Rslb_7 lo slb_7 200
Cslb_7 slb_7 0 14f
Rbl1_8 lo bl1_8 200
Cbl1_8 bl1_8 0 14f
Rbl2_8 lo bl2_8 200
Cbl2_8 bl2_8 0 14f
Rsrc1_8 lo src1_8 200
Csrc1_8 src1_8 0 14f
Rsrc2_8 lo src2_8 200
Csrc2_8 src2_8 0 14f
Rsl_8 lo sl_8 200
Csl_8 sl_8 0 14f
Rslb_8 lo slb_8 200
Cslb_8 slb_8 0 14f
Rbl1_9 lo bl1_9 200
Cbl1_9 bl1_9 0 14f
Rbl2_9 lo bl2_9 200
Cbl2_9 bl2_9 0 14f
Rsrc1_9 lo src1_9 200
Csrc1_9 src1_9 0 14f
Rsrc2_9 lo src2_9 200
Csrc2_9 src2_9 0 14f
Rsl_9 lo sl_9 200
Csl_9 sl_9 0 14f
Rslb_9 lo slb_9 200
Cslb_9 slb_9 0 14f
Rbl1_10 lo bl1_10 200
Cbl1_10 bl1_10 0 14f
Rbl2_10 lo bl2_10 200
Cbl2_10 bl2_10 0 14f
Rsrc1_10 lo src1_10 200
Csrc1_10 src1_10 0 14f
Rsrc2_10 lo src2_10 200
Csrc2_10 src2_10 0 14f
Rsl_10 lo sl_10 200
Csl_10 sl_10 0 14f
Rslb_10 lo slb_10 200
Cslb_10 slb_10 0 14f
Rbl1_11 lo bl1_11 200
Cbl1_11 bl1_11 0 14f
Rbl2_11 lo bl2_11 200
Cbl2_11 bl2_11 0 14f
Rsrc1_11 lo src1_11 200
Csrc1_11 src1_11 0 14f
Rsrc2_11 lo src2_11 200
Csrc2_11 src2_11 0 14f
Rsl_11 lo sl_11 200
Csl_11 sl_11 0 14f
Rslb_11 lo slb_11 200
Cslb_11 slb_11 0 14f
Rbl1_12 lo bl1_12 200
Cbl1_12 bl1_12 0 14f
Rbl2_12 lo bl2_12 200
Cbl2_12 bl2_12 0 14f
Rsrc1_12 lo src1_12 200
Csrc1_12 src1_12 0 14f
Rsrc2_12 lo src2_12 200
Csrc2_12 src2_12 0 14f
Rsl_12 lo sl_12 200
Csl_12 sl_12 0 14f
Rslb_12 lo slb_12 200
Cslb_12 slb_12 0 14f
Rbl1_13 lo bl1_13 200
Cbl1_13 bl1_13 0 14f
Rbl2_13 lo bl2_13 200
Cbl2_13 bl2_13 0 14f
Rsrc1_13 lo src1_13 200
Csrc1_13 src1_13 0 14f
Rsrc2_13 lo src2_13 200
Csrc2_13 src2_13 0 14f
Rsl_13 lo sl_13 200
Csl_13 sl_13 0 14f
Rslb_13 lo slb_13 200
Cslb_13 slb_13 0 14f
Rbl1_14 lo bl1_14 200
Cbl1_14 bl1_14 0 14f
Rbl2_14 lo bl2_14 200
Cbl2_14 bl2_14 0 14f
Rsrc1_14 lo src1_14 200
Csrc1_14 src1_14 0 14f
Rsrc2_14 lo src2_14 200
Csrc2_14 src2_14 0 14f
Rsl_14 lo sl_14 200
Csl_14 sl_14 0 14f
Rslb_14 lo slb_14 200
Cslb_14 slb_14 0 14f
Rbl1_15 lo bl1_15 200
Cbl1_15 bl1_15 0 14f
Rbl2_15 lo bl2_15 200
Cbl2_15 bl2_15 0 14f
Rsrc1_15 lo src1_15 200
Csrc1_15 src1_15 0 14f
Rsrc2_15 lo src2_15 200
Csrc2_15 src2_15 0 14f
Rsl_15 lo sl_15 200
Csl_15 sl_15 0 14f
Rslb_15 lo slb_15 200
Cslb_15 slb_15 0 14f
* ---- the cells: word x column ----
Xa0 bl1_0 bl2_0 wl_a src1_0 src2_0 sl_0 slb_0 ml_a vdd_a 0 pc_cell
Xa1 bl1_1 bl2_1 wl_a src1_1 src2_1 sl_1 slb_1 ml_a vdd_a 0 pc_cell
Xa2 bl1_2 bl2_2 wl_a src1_2 src2_2 sl_2 slb_2 ml_a vdd_a 0 pc_cell
Xa3 bl1_3 bl2_3 wl_a src1_3 src2_3 sl_3 slb_3 ml_a vdd_a 0 pc_cell
Xa4 bl1_4 bl2_4 wl_a src1_4 src2_4 sl_4 slb_4 ml_a vdd_a 0 pc_cell
Xa5 bl1_5 bl2_5 wl_a src1_5 src2_5 sl_5 slb_5 ml_a vdd_a 0 pc_cell
Xa6 bl1_6 bl2_6 wl_a src1_6 src2_6 sl_6 slb_6 ml_a vdd_a 0 pc_cell
Xa7 bl1_7 bl2_7 wl_a src1_7 src2_7 sl_7 slb_7 ml_a vdd_a 0 pc_cell
Xa8 bl1_8 bl2_8 wl_a src1_8 src2_8 sl_8 slb_8 ml_a vdd_a 0 pc_cell
Xa9 bl1_9 bl2_9 wl_a src1_9 src2_9 sl_9 slb_9 ml_a vdd_a 0 pc_cell
Xa10 bl1_10 bl2_10 wl_a src1_10 src2_10 sl_10 slb_10 ml_a vdd_a 0 pc_cell
Xa11 bl1_11 bl2_11 wl_a src1_11 src2_11 sl_11 slb_11 ml_a vdd_a 0 pc_cell
Xa12 bl1_12 bl2_12 wl_a src1_12 src2_12 sl_12 slb_12 ml_a vdd_a 0 pc_cell
Xa13 bl1_13 bl2_13 wl_a src1_13 src2_13 sl_13 slb_13 ml_a vdd_a 0 pc_cell
Xa14 bl1_14 bl2_14 wl_a src1_14 src2_14 sl_14 slb_14 ml_a vdd_a 0 pc_cell
Xa15 bl1_15 bl2_15 wl_a src1_15 src2_15 sl_15 slb_15 ml_a vdd_a 0 pc_cell
Xb0 bl1_0 bl2_0 wl_b src1_0 src2_0 sl_0 slb_0 ml_b vdd_b 0 pc_cell
Xb1 bl1_1 bl2_1 wl_b src1_1 src2_1 sl_1 slb_1 ml_b vdd_b 0 pc_cell
Xb2 bl1_2 bl2_2 wl_b src1_2 src2_2 sl_2 slb_2 ml_b vdd_b 0 pc_cell
Xb3 bl1_3 bl2_3 wl_b src1_3 src2_3 sl_3 slb_3 ml_b vdd_b 0 pc_cell
Xb4 bl1_4 bl2_4 wl_b src1_4 src2_4 sl_4 slb_4 ml_b vdd_b 0 pc_cell
Xb5 bl1_5 bl2_5 wl_b src1_5 src2_5 sl_5 slb_5 ml_b vdd_b 0 pc_cell
Xb6 bl1_6 bl2_6 wl_b src1_6 src2_6 sl_6 slb_6 ml_b vdd_b 0 pc_cell
Xb7 bl1_7 bl2_7 wl_b src1_7 src2_7 sl_7 slb_7 ml_b vdd_b 0 pc_cell
Xb8 bl1_8 bl2_8 wl_b src1_8 src2_8 sl_8 slb_8 ml_b vdd_b 0 pc_cell
Xb9 bl1_9 bl2_9 wl_b src1_9 src2_9 sl_9 slb_9 ml_b vdd_b 0 pc_cell
Xb10 bl1_10 bl2_10 wl_b src1_10 src2_10 sl_10 slb_10 ml_b vdd_b 0 pc_cell
Xb11 bl1_11 bl2_11 wl_b src1_11 src2_11 sl_11 slb_11 ml_b vdd_b 0 pc_cell
Xb12 bl1_12 bl2_12 wl_b src1_12 src2_12 sl_12 slb_12 ml_b vdd_b 0 pc_cell
Xb13 bl1_13 bl2_13 wl_b src1_13 src2_13 sl_13 slb_13 ml_b vdd_b 0 pc_cell
Xb14 bl1_14 bl2_14 wl_b src1_14 src2_14 sl_14 slb_14 ml_b vdd_b 0 pc_cell
Xb15 bl1_15 bl2_15 wl_b src1_15 src2_15 sl_15 slb_15 ml_b vdd_b 0 pc_cell
Xc0 bl1_0 bl2_0 wl_c src1_0 src2_0 sl_0 slb_0 ml_c vdd_c 0 pc_cell
Xc1 bl1_1 bl2_1 wl_c src1_1 src2_1 sl_1 slb_1 ml_c vdd_c 0 pc_cell
Xc2 bl1_2 bl2_2 wl_c src1_2 src2_2 sl_2 slb_2 ml_c vdd_c 0 pc_cell
Xc3 bl1_3 bl2_3 wl_c src1_3 src2_3 sl_3 slb_3 ml_c vdd_c 0 pc_cell
Xc4 bl1_4 bl2_4 wl_c src1_4 src2_4 sl_4 slb_4 ml_c vdd_c 0 pc_cell
Xc5 bl1_5 bl2_5 wl_c src1_5 src2_5 sl_5 slb_5 ml_c vdd_c 0 pc_cell
Xc6 bl1_6 bl2_6 wl_c src1_6 src2_6 sl_6 slb_6 ml_c vdd_c 0 pc_cell
Xc7 bl1_7 bl2_7 wl_c src1_7 src2_7 sl_7 slb_7 ml_c vdd_c 0 pc_cell
Xc8 bl1_8 bl2_8 wl_c src1_8 src2_8 sl_8 slb_8 ml_c vdd_c 0 pc_cell
Xc9 bl1_9 bl2_9 wl_c src1_9 src2_9 sl_9 slb_9 ml_c vdd_c 0 pc_cell
Xc10 bl1_10 bl2_10 wl_c src1_10 src2_10 sl_10 slb_10 ml_c vdd_c 0 pc_cell
Xc11 bl1_11 bl2_11 wl_c src1_11 src2_11 sl_11 slb_11 ml_c vdd_c 0 pc_cell
Xc12 bl1_12 bl2_12 wl_c src1_12 src2_12 sl_12 slb_12 ml_c vdd_c 0 pc_cell
Xc13 bl1_13 bl2_13 wl_c src1_13 src2_13 sl_13 slb_13 ml_c vdd_c 0 pc_cell
Xc14 bl1_14 bl2_14 wl_c src1_14 src2_14 sl_14 slb_14 ml_c vdd_c 0 pc_cell
Xc15 bl1_15 bl2_15 wl_c src1_15 src2_15 sl_15 slb_15 ml_c vdd_c 0 pc_cell
Xd0 bl1_0 bl2_0 wl_d src1_0 src2_0 sl_0 slb_0 ml_d vdd_d 0 pc_cell
Xd1 bl1_1 bl2_1 wl_d src1_1 src2_1 sl_1 slb_1 ml_d vdd_d 0 pc_cell
Xd2 bl1_2 bl2_2 wl_d src1_2 src2_2 sl_2 slb_2 ml_d vdd_d 0 pc_cell
Xd3 bl1_3 bl2_3 wl_d src1_3 src2_3 sl_3 slb_3 ml_d vdd_d 0 pc_cell
Xd4 bl1_4 bl2_4 wl_d src1_4 src2_4 sl_4 slb_4 ml_d vdd_d 0 pc_cell
Xd5 bl1_5 bl2_5 wl_d src1_5 src2_5 sl_5 slb_5 ml_d vdd_d 0 pc_cell
Xd6 bl1_6 bl2_6 wl_d src1_6 src2_6 sl_6 slb_6 ml_d vdd_d 0 pc_cell
Xd7 bl1_7 bl2_7 wl_d src1_7 src2_7 sl_7 slb_7 ml_d vdd_d 0 pc_cell
Xd8 bl1_8 bl2_8 wl_d src1_8 src2_8 sl_8 slb_8 ml_d vdd_d 0 pc_cell
Xd9 bl1_9 bl2_9 wl_d src1_9 src2_9 sl_9 slb_9 ml_d vdd_d 0 pc_cell
Xd10 bl1_10 bl2_10 wl_d src1_10 src2_10 sl_10 slb_10 ml_d vdd_d 0 pc_cell
Xd11 bl1_11 bl2_11 wl_d src1_11 src2_11 sl_11 slb_11 ml_d vdd_d 0 pc_cell
Xd12 bl1_12 bl2_12 wl_d src1_12 src2_12 sl_12 slb_12 ml_d vdd_d 0 pc_cell
Xd13 bl1_13 bl2_13 wl_d src1_13 src2_13 sl_13 slb_13 ml_d vdd_d 0 pc_cell
Xd14 bl1_14 bl2_14 wl_d src1_14 src2_14 sl_14 slb_14 ml_d vdd_d 0 pc_cell
Xd15 bl1_15 bl2_15 wl_d src1_15 src2_15 sl_15 slb_15 ml_d vdd_d 0 pc_cell
* ---- stored states: (S1, S2) 0 = (1, 0), 1 = (0, 1), X = (0, 0) ----
.ic v(xa0.s1)={vdd} v(xa0.s1b)=0 v(xa0.s2)=0 v(xa0.s2b)={vdd}
.ic v(xa1.s1)={vdd} v(xa1.s1b)=0 v(xa1.s2)=0 v(xa1.s2b)={vdd}
.ic v(xa2.s1)={vdd} v(xa2.s1b)=0 v(xa2.s2)=0 v(xa2.s2b)={vdd}
.ic v(xa3.s1)={vdd} v(xa3.s1b)=0 v(xa3.s2)=0 v(xa3.s2b)={vdd}
.ic v(xa4.s1)={vdd} v(xa4.s1b)=0 v(xa4.s2)=0 v(xa4.s2b)={vdd}
.ic v(xa5.s1)={vdd} v(xa5.s1b)=0 v(xa5.s2)=0 v(xa5.s2b)={vdd}
.ic v(xa6.s1)={vdd} v(xa6.s1b)=0 v(xa6.s2)=0 v(xa6.s2b)={vdd}
.ic v(xa7.s1)={vdd} v(xa7.s1b)=0 v(xa7.s2)=0 v(xa7.s2b)={vdd}
.ic v(xa8.s1)={vdd} v(xa8.s1b)=0 v(xa8.s2)=0 v(xa8.s2b)={vdd}
.ic v(xa9.s1)={vdd} v(xa9.s1b)=0 v(xa9.s2)=0 v(xa9.s2b)={vdd}
.ic v(xa10.s1)={vdd} v(xa10.s1b)=0 v(xa10.s2)=0 v(xa10.s2b)={vdd}
.ic v(xa11.s1)={vdd} v(xa11.s1b)=0 v(xa11.s2)=0 v(xa11.s2b)={vdd}
.ic v(xa12.s1)={vdd} v(xa12.s1b)=0 v(xa12.s2)=0 v(xa12.s2b)={vdd}
.ic v(xa13.s1)={vdd} v(xa13.s1b)=0 v(xa13.s2)=0 v(xa13.s2b)={vdd}
.ic v(xa14.s1)={vdd} v(xa14.s1b)=0 v(xa14.s2)=0 v(xa14.s2b)={vdd}
.ic v(xa15.s1)={vdd} v(xa15.s1b)=0 v(xa15.s2)=0 v(xa15.s2b)={vdd}
.ic v(xb0.s1)=0 v(xb0.s1b)={vdd} v(xb0.s2)={vdd} v(xb0.s2b)=0
.ic v(xb1.s1)=0 v(xb1.s1b)={vdd} v(xb1.s2)={vdd} v(xb1.s2b)=0
.ic v(xb2.s1)=0 v(xb2.s1b)={vdd} v(xb2.s2)={vdd} v(xb2.s2b)=0
.ic v(xb3.s1)=0 v(xb3.s1b)={vdd} v(xb3.s2)={vdd} v(xb3.s2b)=0
.ic v(xb4.s1)=0 v(xb4.s1b)={vdd} v(xb4.s2)={vdd} v(xb4.s2b)=0
.ic v(xb5.s1)=0 v(xb5.s1b)={vdd} v(xb5.s2)={vdd} v(xb5.s2b)=0
.ic v(xb6.s1)=0 v(xb6.s1b)={vdd} v(xb6.s2)={vdd} v(xb6.s2b)=0
.ic v(xb7.s1)=0 v(xb7.s1b)={vdd} v(xb7.s2)={vdd} v(xb7.s2b)=0
.ic v(xb8.s1)=0 v(xb8.s1b)={vdd} v(xb8.s2)={vdd} v(xb8.s2b)=0
.ic v(xb9.s1)=0 v(xb9.s1b)={vdd} v(xb9.s2)={vdd} v(xb9.s2b)=0
.ic v(xb10.s1)=0 v(xb10.s1b)={vdd} v(xb10.s2)={vdd} v(xb10.s2b)=0
.ic v(xb11.s1)=0 v(xb11.s1b)={vdd} v(xb11.s2)={vdd} v(xb11.s2b)=0
.ic v(xb12.s1)=0 v(xb12.s1b)={vdd} v(xb12.s2)={vdd} v(xb12.s2b)=0
.ic v(xb13.s1)=0 v(xb13.s1b)={vdd} v(xb13.s2)={vdd} v(xb13.s2b)=0
.ic v(xb14.s1)=0 v(xb14.s1b)={vdd} v(xb14.s2)={vdd} v(xb14.s2b)=0
.ic v(xb15.s1)=0 v(xb15.s1b)={vdd} v(xb15.s2)={vdd} v(xb15.s2b)=0
.ic v(xc0.s1)=0 v(xc0.s1b)={vdd} v(xc0.s2)=0 v(xc0.s2b)={vdd}
.ic v(xc1.s1)=0 v(xc1.s1b)={vdd} v(xc1.s2)=0 v(xc1.s2b)={vdd}
.ic v(xc2.s1)=0 v(xc2.s1b)={vdd} v(xc2.s2)=0 v(xc2.s2b)={vdd}
.ic v(xc3.s1)=0 v(xc3.s1b)={vdd} v(xc3.s2)=0 v(xc3.s2b)={vdd}
.ic v(xc4.s1)=0 v(xc4.s1b)={vdd} v(xc4.s2)=0 v(xc4.s2b)={vdd}
.ic v(xc5.s1)=0 v(xc5.s1b)={vdd} v(xc5.s2)=0 v(xc5.s2b)={vdd}
.ic v(xc6.s1)=0 v(xc6.s1b)={vdd} v(xc6.s2)=0 v(xc6.s2b)={vdd}
.ic v(xc7.s1)=0 v(xc7.s1b)={vdd} v(xc7.s2)=0 v(xc7.s2b)={vdd}
.ic v(xc8.s1)=0 v(xc8.s1b)={vdd} v(xc8.s2)=0 v(xc8.s2b)={vdd}
.ic v(xc9.s1)=0 v(xc9.s1b)={vdd} v(xc9.s2)=0 v(xc9.s2b)={vdd}
.ic v(xc10.s1)=0 v(xc10.s1b)={vdd} v(xc10.s2)=0 v(xc10.s2b)={vdd}
.ic v(xc11.s1)=0 v(xc11.s1b)={vdd} v(xc11.s2)=0 v(xc11.s2b)={vdd}
.ic v(xc12.s1)=0 v(xc12.s1b)={vdd} v(xc12.s2)=0 v(xc12.s2b)={vdd}
.ic v(xc13.s1)=0 v(xc13.s1b)={vdd} v(xc13.s2)=0 v(xc13.s2b)={vdd}
.ic v(xc14.s1)=0 v(xc14.s1b)={vdd} v(xc14.s2)=0 v(xc14.s2b)={vdd}
.ic v(xc15.s1)=0 v(xc15.s1b)={vdd} v(xc15.s2)=0 v(xc15.s2b)={vdd}
.ic v(xd0.s1)={vdd} v(xd0.s1b)=0 v(xd0.s2)=0 v(xd0.s2b)={vdd}
.ic v(xd1.s1)=0 v(xd1.s1b)={vdd} v(xd1.s2)=0 v(xd1.s2b)={vdd}
.ic v(xd2.s1)=0 v(xd2.s1b)={vdd} v(xd2.s2)=0 v(xd2.s2b)={vdd}
.ic v(xd3.s1)=0 v(xd3.s1b)={vdd} v(xd3.s2)=0 v(xd3.s2b)={vdd}
.ic v(xd4.s1)=0 v(xd4.s1b)={vdd} v(xd4.s2)=0 v(xd4.s2b)={vdd}
.ic v(xd5.s1)=0 v(xd5.s1b)={vdd} v(xd5.s2)=0 v(xd5.s2b)={vdd}
.ic v(xd6.s1)=0 v(xd6.s1b)={vdd} v(xd6.s2)=0 v(xd6.s2b)={vdd}
.ic v(xd7.s1)=0 v(xd7.s1b)={vdd} v(xd7.s2)=0 v(xd7.s2b)={vdd}
.ic v(xd8.s1)=0 v(xd8.s1b)={vdd} v(xd8.s2)=0 v(xd8.s2b)={vdd}
.ic v(xd9.s1)=0 v(xd9.s1b)={vdd} v(xd9.s2)=0 v(xd9.s2b)={vdd}
.ic v(xd10.s1)=0 v(xd10.s1b)={vdd} v(xd10.s2)=0 v(xd10.s2b)={vdd}
.ic v(xd11.s1)=0 v(xd11.s1b)={vdd} v(xd11.s2)=0 v(xd11.s2b)={vdd}
.ic v(xd12.s1)=0 v(xd12.s1b)={vdd} v(xd12.s2)=0 v(xd12.s2b)={vdd}
.ic v(xd13.s1)=0 v(xd13.s1b)={vdd} v(xd13.s2)=0 v(xd13.s2b)={vdd}
.ic v(xd14.s1)=0 v(xd14.s1b)={vdd} v(xd14.s2)=0 v(xd14.s2b)={vdd}
.ic v(xd15.s1)=0 v(xd15.s1b)={vdd} v(xd15.s2)=0 v(xd15.s2b)={vdd}
* ---- single cells for the 6T ratio: pc_cell and tcam6t_ref, each state,
* bitlines held at 0 (level l0) and at VDD (level l1) ----
Vhi hi 0 pwl(0 {vdd} 1u {vdd})
* pc_cell, state 0, bitlines at 0
VMp00 vdd vdd_p00 0
VLp00 mls_p00 ml_p00 0
XSp00 pre_n mls_p00 match_p00 vdd 0 ml_sense
CMTp00 match_p00 0 10f
CMLp00 ml_p00 0 19f
RWLp00 lo wl_p00 200
CWLp00 wl_p00 0 19f
VBp00 lo blv_p00 0
Rbl1_p00 blv_p00 bl1_p00 200
Cbl1_p00 bl1_p00 0 14f
Rbl2_p00 blv_p00 bl2_p00 200
Cbl2_p00 bl2_p00 0 14f
Rsl_p00 lo sl_p00 200
Csl_p00 sl_p00 0 14f
Rslb_p00 lo slb_p00 200
Cslb_p00 slb_p00 0 14f
Rsrc1_p00 lo src1_p00 200
Csrc1_p00 src1_p00 0 14f
Rsrc2_p00 lo src2_p00 200
Csrc2_p00 src2_p00 0 14f
Xp00 bl1_p00 bl2_p00 wl_p00 src1_p00 src2_p00 sl_p00 slb_p00 ml_p00 vdd_p00 0 pc_cell
.ic v(xp00.s1)={vdd} v(xp00.s1b)=0 v(xp00.s2)=0 v(xp00.s2b)={vdd}
* pc_cell, state 1, bitlines at 0
VMp01 vdd vdd_p01 0
VLp01 mls_p01 ml_p01 0
XSp01 pre_n mls_p01 match_p01 vdd 0 ml_sense
CMTp01 match_p01 0 10f
CMLp01 ml_p01 0 19f
RWLp01 lo wl_p01 200
CWLp01 wl_p01 0 19f
VBp01 lo blv_p01 0
Rbl1_p01 blv_p01 bl1_p01 200
Cbl1_p01 bl1_p01 0 14f
Rbl2_p01 blv_p01 bl2_p01 200
Cbl2_p01 bl2_p01 0 14f
Rsl_p01 lo sl_p01 200
Csl_p01 sl_p01 0 14f
Rslb_p01 lo slb_p01 200
Cslb_p01 slb_p01 0 14f
Rsrc1_p01 lo src1_p01 200
Csrc1_p01 src1_p01 0 14f
Rsrc2_p01 lo src2_p01 200
Csrc2_p01 src2_p01 0 14f
Xp01 bl1_p01 bl2_p01 wl_p01 src1_p01 src2_p01 sl_p01 slb_p01 ml_p01 vdd_p01 0 pc_cell
.ic v(xp01.s1)=0 v(xp01.s1b)={vdd} v(xp01.s2)={vdd} v(xp01.s2b)=0
* pc_cell, state X, bitlines at 0
VMp0x vdd vdd_p0x 0
VLp0x mls_p0x ml_p0x 0
XSp0x pre_n mls_p0x match_p0x vdd 0 ml_sense
CMTp0x match_p0x 0 10f
CMLp0x ml_p0x 0 19f
RWLp0x lo wl_p0x 200
CWLp0x wl_p0x 0 19f
VBp0x lo blv_p0x 0
Rbl1_p0x blv_p0x bl1_p0x 200
Cbl1_p0x bl1_p0x 0 14f
Rbl2_p0x blv_p0x bl2_p0x 200
Cbl2_p0x bl2_p0x 0 14f
Rsl_p0x lo sl_p0x 200
Csl_p0x sl_p0x 0 14f
Rslb_p0x lo slb_p0x 200
Cslb_p0x slb_p0x 0 14f
Rsrc1_p0x lo src1_p0x 200
Csrc1_p0x src1_p0x 0 14f
Rsrc2_p0x lo src2_p0x 200
Csrc2_p0x src2_p0x 0 14f
Xp0x bl1_p0x bl2_p0x wl_p0x src1_p0x src2_p0x sl_p0x slb_p0x ml_p0x vdd_p0x 0 pc_cell
.ic v(xp0x.s1)=0 v(xp0x.s1b)={vdd} v(xp0x.s2)=0 v(xp0x.s2b)={vdd}
* pc_cell, state 0, bitlines at VDD
VMp10 vdd vdd_p10 0
VLp10 mls_p10 ml_p10 0
XSp10 pre_n mls_p10 match_p10 vdd 0 ml_sense
CMTp10 match_p10 0 10f
CMLp10 ml_p10 0 19f
RWLp10 lo wl_p10 200
CWLp10 wl_p10 0 19f
VBp10 hi blv_p10 0
Rbl1_p10 blv_p10 bl1_p10 200
Cbl1_p10 bl1_p10 0 14f
Rbl2_p10 blv_p10 bl2_p10 200
Cbl2_p10 bl2_p10 0 14f
Rsl_p10 lo sl_p10 200
Csl_p10 sl_p10 0 14f
Rslb_p10 lo slb_p10 200
Cslb_p10 slb_p10 0 14f
Rsrc1_p10 lo src1_p10 200
Csrc1_p10 src1_p10 0 14f
Rsrc2_p10 lo src2_p10 200
Csrc2_p10 src2_p10 0 14f
Xp10 bl1_p10 bl2_p10 wl_p10 src1_p10 src2_p10 sl_p10 slb_p10 ml_p10 vdd_p10 0 pc_cell
.ic v(xp10.s1)={vdd} v(xp10.s1b)=0 v(xp10.s2)=0 v(xp10.s2b)={vdd}
* pc_cell, state 1, bitlines at VDD
VMp11 vdd vdd_p11 0
VLp11 mls_p11 ml_p11 0
XSp11 pre_n mls_p11 match_p11 vdd 0 ml_sense
CMTp11 match_p11 0 10f
CMLp11 ml_p11 0 19f
RWLp11 lo wl_p11 200
CWLp11 wl_p11 0 19f
VBp11 hi blv_p11 0
Rbl1_p11 blv_p11 bl1_p11 200
Cbl1_p11 bl1_p11 0 14f
Rbl2_p11 blv_p11 bl2_p11 200
Cbl2_p11 bl2_p11 0 14f
Rsl_p11 lo sl_p11 200
Csl_p11 sl_p11 0 14f
Rslb_p11 lo slb_p11 200
Cslb_p11 slb_p11 0 14f
Rsrc1_p11 lo src1_p11 200
Csrc1_p11 src1_p11 0 14f
Rsrc2_p11 lo src2_p11 200
Csrc2_p11 src2_p11 0 14f
Xp11 bl1_p11 bl2_p11 wl_p11 src1_p11 src2_p11 sl_p11 slb_p11 ml_p11 vdd_p11 0 pc_cell
.ic v(xp11.s1)=0 v(xp11.s1b)={vdd} v(xp11.s2)={vdd} v(xp11.s2b)=0
* pc_cell, state X, bitlines at VDD
VMp1x vdd vdd_p1x 0
VLp1x mls_p1x ml_p1x 0
XSp1x pre_n mls_p1x match_p1x vdd 0 ml_sense
CMTp1x match_p1x 0 10f
CMLp1x ml_p1x 0 19f
RWLp1x lo wl_p1x 200
CWLp1x wl_p1x 0 19f
VBp1x hi blv_p1x 0
Rbl1_p1x blv_p1x bl1_p1x 200
Cbl1_p1x bl1_p1x 0 14f
Rbl2_p1x blv_p1x bl2_p1x 200
Cbl2_p1x bl2_p1x 0 14f
Rsl_p1x lo sl_p1x 200
Csl_p1x sl_p1x 0 14f
Rslb_p1x lo slb_p1x 200
Cslb_p1x slb_p1x 0 14f
Rsrc1_p1x lo src1_p1x 200
Csrc1_p1x src1_p1x 0 14f
Rsrc2_p1x lo src2_p1x 200
Csrc2_p1x src2_p1x 0 14f
Xp1x bl1_p1x bl2_p1x wl_p1x src1_p1x src2_p1x sl_p1x slb_p1x ml_p1x vdd_p1x 0 pc_cell
.ic v(xp1x.s1)=0 v(xp1x.s1b)={vdd} v(xp1x.s2)=0 v(xp1x.s2b)={vdd}
* tcam6t_ref, state 0, bitlines at 0
VMt00 vdd vdd_t00 0
VLt00 mls_t00 ml_t00 0
XSt00 pre_n mls_t00 match_t00 vdd 0 ml_sense
CMTt00 match_t00 0 10f
CMLt00 ml_t00 0 19f
RWLt00 lo wl_t00 200
CWLt00 wl_t00 0 19f
VBt00 lo blv_t00 0
Rbl1_t00 blv_t00 bl1_t00 200
Cbl1_t00 bl1_t00 0 14f
Rbl1b_t00 blv_t00 bl1b_t00 200
Cbl1b_t00 bl1b_t00 0 14f
Rbl2_t00 blv_t00 bl2_t00 200
Cbl2_t00 bl2_t00 0 14f
Rbl2b_t00 blv_t00 bl2b_t00 200
Cbl2b_t00 bl2b_t00 0 14f
Rsl_t00 lo sl_t00 200
Csl_t00 sl_t00 0 14f
Rslb_t00 lo slb_t00 200
Cslb_t00 slb_t00 0 14f
Xt00 bl1_t00 bl1b_t00 bl2_t00 bl2b_t00 wl_t00 sl_t00 slb_t00 ml_t00 vdd_t00 0 tcam6t_ref
.ic v(xt00.d1)={vdd} v(xt00.d1b)=0 v(xt00.d2)=0 v(xt00.d2b)={vdd}
* tcam6t_ref, state 1, bitlines at 0
VMt01 vdd vdd_t01 0
VLt01 mls_t01 ml_t01 0
XSt01 pre_n mls_t01 match_t01 vdd 0 ml_sense
CMTt01 match_t01 0 10f
CMLt01 ml_t01 0 19f
RWLt01 lo wl_t01 200
CWLt01 wl_t01 0 19f
VBt01 lo blv_t01 0
Rbl1_t01 blv_t01 bl1_t01 200
Cbl1_t01 bl1_t01 0 14f
Rbl1b_t01 blv_t01 bl1b_t01 200
Cbl1b_t01 bl1b_t01 0 14f
Rbl2_t01 blv_t01 bl2_t01 200
Cbl2_t01 bl2_t01 0 14f
Rbl2b_t01 blv_t01 bl2b_t01 200
Cbl2b_t01 bl2b_t01 0 14f
Rsl_t01 lo sl_t01 200
Csl_t01 sl_t01 0 14f
Rslb_t01 lo slb_t01 200
Cslb_t01 slb_t01 0 14f
Xt01 bl1_t01 bl1b_t01 bl2_t01 bl2b_t01 wl_t01 sl_t01 slb_t01 ml_t01 vdd_t01 0 tcam6t_ref
.ic v(xt01.d1)=0 v(xt01.d1b)={vdd} v(xt01.d2)={vdd} v(xt01.d2b)=0
* tcam6t_ref, state X, bitlines at 0
VMt0x vdd vdd_t0x 0
VLt0x mls_t0x ml_t0x 0
XSt0x pre_n mls_t0x match_t0x vdd 0 ml_sense
CMTt0x match_t0x 0 10f
CMLt0x ml_t0x 0 19f
RWLt0x lo wl_t0x 200
CWLt0x wl_t0x 0 19f
VBt0x lo blv_t0x 0
Rbl1_t0x blv_t0x bl1_t0x 200
Cbl1_t0x bl1_t0x 0 14f
Rbl1b_t0x blv_t0x bl1b_t0x 200
Cbl1b_t0x bl1b_t0x 0 14f
Rbl2_t0x blv_t0x bl2_t0x 200
Cbl2_t0x bl2_t0x 0 14f
Rbl2b_t0x blv_t0x bl2b_t0x 200
Cbl2b_t0x bl2b_t0x 0 14f
Rsl_t0x lo sl_t0x 200
Csl_t0x sl_t0x 0 14f
Rslb_t0x lo slb_t0x 200
Cslb_t0x slb_t0x 0 14f
Xt0x bl1_t0x bl1b_t0x bl2_t0x bl2b_t0x wl_t0x sl_t0x slb_t0x ml_t0x vdd_t0x 0 tcam6t_ref
.ic v(xt0x.d1)=0 v(xt0x.d1b)={vdd} v(xt0x.d2)=0 v(xt0x.d2b)={vdd}
* tcam6t_ref, state 0, bitlines at VDD
VMt10 vdd vdd_t10 0
VLt10 mls_t10 ml_t10 0
XSt10 pre_n mls_t10 match_t10 vdd 0 ml_sense
CMTt10 match_t10 0 10f
CMLt10 ml_t10 0 19f
RWLt10 lo wl_t10 200
CWLt10 wl_t10 0 19f
VBt10 hi blv_t10 0
Rbl1_t10 blv_t10 bl1_t10 200
Cbl1_t10 bl1_t10 0 14f
Rbl1b_t10 blv_t10 bl1b_t10 200
Cbl1b_t10 bl1b_t10 0 14f
Rbl2_t10 blv_t10 bl2_t10 200
Cbl2_t10 bl2_t10 0 14f
Rbl2b_t10 blv_t10 bl2b_t10 200
Cbl2b_t10 bl2b_t10 0 14f
Rsl_t10 lo sl_t10 200
Csl_t10 sl_t10 0 14f
Rslb_t10 lo slb_t10 200
Cslb_t10 slb_t10 0 14f
Xt10 bl1_t10 bl1b_t10 bl2_t10 bl2b_t10 wl_t10 sl_t10 slb_t10 ml_t10 vdd_t10 0 tcam6t_ref
.ic v(xt10.d1)={vdd} v(xt10.d1b)=0 v(xt10.d2)=0 v(xt10.d2b)={vdd}
* tcam6t_ref, state 1, bitlines at VDD
VMt11 vdd vdd_t11 0
VLt11 mls_t11 ml_t11 0
XSt11 pre_n mls_t11 match_t11 vdd 0 ml_sense
CMTt11 match_t11 0 10f
CMLt11 ml_t11 0 19f
RWLt11 lo wl_t11 200
CWLt11 wl_t11 0 19f
VBt11 hi blv_t11 0
Rbl1_t11 blv_t11 bl1_t11 200
Cbl1_t11 bl1_t11 0 14f
Rbl1b_t11 blv_t11 bl1b_t11 200
Cbl1b_t11 bl1b_t11 0 14f
Rbl2_t11 blv_t11 bl2_t11 200
Cbl2_t11 bl2_t11 0 14f
Rbl2b_t11 blv_t11 bl2b_t11 200
Cbl2b_t11 bl2b_t11 0 14f
Rsl_t11 lo sl_t11 200
Csl_t11 sl_t11 0 14f
Rslb_t11 lo slb_t11 200
Cslb_t11 slb_t11 0 14f
Xt11 bl1_t11 bl1b_t11 bl2_t11 bl2b_t11 wl_t11 sl_t11 slb_t11 ml_t11 vdd_t11 0 tcam6t_ref
.ic v(xt11.d1)=0 v(xt11.d1b)={vdd} v(xt11.d2)={vdd} v(xt11.d2b)=0
* tcam6t_ref, state X, bitlines at VDD
VMt1x vdd vdd_t1x 0
VLt1x mls_t1x ml_t1x 0
XSt1x pre_n mls_t1x match_t1x vdd 0 ml_sense
CMTt1x match_t1x 0 10f
CMLt1x ml_t1x 0 19f
RWLt1x lo wl_t1x 200
CWLt1x wl_t1x 0 19f
VBt1x hi blv_t1x 0
Rbl1_t1x blv_t1x bl1_t1x 200
Cbl1_t1x bl1_t1x 0 14f
Rbl1b_t1x blv_t1x bl1b_t1x 200
Cbl1b_t1x bl1b_t1x 0 14f
Rbl2_t1x blv_t1x bl2_t1x 200
Cbl2_t1x bl2_t1x 0 14f
Rbl2b_t1x blv_t1x bl2b_t1x 200
Cbl2b_t1x bl2b_t1x 0 14f
Rsl_t1x lo sl_t1x 200
Csl_t1x sl_t1x 0 14f
Rslb_t1x lo slb_t1x 200
Cslb_t1x slb_t1x 0 14f
Xt1x bl1_t1x bl1b_t1x bl2_t1x bl2b_t1x wl_t1x sl_t1x slb_t1x ml_t1x vdd_t1x 0 tcam6t_ref
.ic v(xt1x.d1)=0 v(xt1x.d1b)={vdd} v(xt1x.d2)=0 v(xt1x.d2b)={vdd}
.control
set num_threads=1
save v(xa0.s1) v(xa0.s2) v(xa1.s1) v(xa1.s2) v(xa2.s1) v(xa2.s2) v(xa3.s1) v(xa3.s2)
save v(xa4.s1) v(xa4.s2) v(xa5.s1) v(xa5.s2) v(xa6.s1) v(xa6.s2) v(xa7.s1) v(xa7.s2)
save v(xa8.s1) v(xa8.s2) v(xa9.s1) v(xa9.s2) v(xa10.s1) v(xa10.s2) v(xa11.s1) v(xa11.s2)
save v(xa12.s1) v(xa12.s2) v(xa13.s1) v(xa13.s2) v(xa14.s1) v(xa14.s2) v(xa15.s1) v(xa15.s2)
save v(xb0.s1) v(xb0.s2) v(xb1.s1) v(xb1.s2) v(xb2.s1) v(xb2.s2) v(xb3.s1) v(xb3.s2)
save v(xb4.s1) v(xb4.s2) v(xb5.s1) v(xb5.s2) v(xb6.s1) v(xb6.s2) v(xb7.s1) v(xb7.s2)
save v(xb8.s1) v(xb8.s2) v(xb9.s1) v(xb9.s2) v(xb10.s1) v(xb10.s2) v(xb11.s1) v(xb11.s2)
save v(xb12.s1) v(xb12.s2) v(xb13.s1) v(xb13.s2) v(xb14.s1) v(xb14.s2) v(xb15.s1) v(xb15.s2)
save v(xc0.s1) v(xc0.s2) v(xc1.s1) v(xc1.s2) v(xc2.s1) v(xc2.s2) v(xc3.s1) v(xc3.s2)
save v(xc4.s1) v(xc4.s2) v(xc5.s1) v(xc5.s2) v(xc6.s1) v(xc6.s2) v(xc7.s1) v(xc7.s2)
save v(xc8.s1) v(xc8.s2) v(xc9.s1) v(xc9.s2) v(xc10.s1) v(xc10.s2) v(xc11.s1) v(xc11.s2)
save v(xc12.s1) v(xc12.s2) v(xc13.s1) v(xc13.s2) v(xc14.s1) v(xc14.s2) v(xc15.s1) v(xc15.s2)
save v(xd0.s1) v(xd0.s2) v(xd1.s1) v(xd1.s2) v(xd2.s1) v(xd2.s2) v(xd3.s1) v(xd3.s2)
save v(xd4.s1) v(xd4.s2) v(xd5.s1) v(xd5.s2) v(xd6.s1) v(xd6.s2) v(xd7.s1) v(xd7.s2)
save v(xd8.s1) v(xd8.s2) v(xd9.s1) v(xd9.s2) v(xd10.s1) v(xd10.s2) v(xd11.s1) v(xd11.s2)
save v(xd12.s1) v(xd12.s2) v(xd13.s1) v(xd13.s2) v(xd14.s1) v(xd14.s2) v(xd15.s1) v(xd15.s2)
save v(xp00.s1) v(xp00.s2) i(vmp00) i(vlp00) i(vbp00) v(xp01.s1) v(xp01.s2) i(vmp01)
save i(vlp01) i(vbp01) v(xp0x.s1) v(xp0x.s2) i(vmp0x) i(vlp0x) i(vbp0x) v(xp10.s1)
save v(xp10.s2) i(vmp10) i(vlp10) i(vbp10) v(xp11.s1) v(xp11.s2) i(vmp11) i(vlp11)
save i(vbp11) v(xp1x.s1) v(xp1x.s2) i(vmp1x) i(vlp1x) i(vbp1x) v(xt00.d1) v(xt00.d2)
save i(vmt00) i(vlt00) i(vbt00) v(xt01.d1) v(xt01.d2) i(vmt01) i(vlt01) i(vbt01)
save v(xt0x.d1) v(xt0x.d2) i(vmt0x) i(vlt0x) i(vbt0x) v(xt10.d1) v(xt10.d2) i(vmt10)
save i(vlt10) i(vbt10) v(xt11.d1) v(xt11.d2) i(vmt11) i(vlt11) i(vbt11) v(xt1x.d1)
save v(xt1x.d2) i(vmt1x) i(vlt1x) i(vbt1x) i(vma) i(vla) i(vsa) i(vmb)
save i(vlb) i(vsb) i(vmc) i(vlc) i(vsc) i(vmd) i(vld) i(vsd)
save v(vdd) v(ml_d) v(match_d)
tran 0.5n 100n
let vd = v(vdd)[length(v(vdd))-1]
* state check at the end: every storage node within 10% of its rail
let errs = 0
let nl = length(v(vdd)) - 1
* words: expected (S1, S2) in units of VDD
let e1a = 1
let e2a = 0
let e1b = 0
let e2b = 1
let e1c = 0
let e2c = 0
foreach w a b c
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let errs = errs + (abs(v(x{$w}{$j}.s1)[nl] - e1$w*vd) gt 0.1*vd) + (abs(v(x{$w}{$j}.s2)[nl] - e2$w*vd) gt 0.1*vd)
  end
end
* word D: 0 in column 0, X in the others
let errs = errs + (abs(v(xd0.s1)[nl] - vd) gt 0.1*vd) + (abs(v(xd0.s2)[nl]) gt 0.1*vd)
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let errs = errs + (abs(v(xd{$j}.s1)[nl]) gt 0.1*vd) + (abs(v(xd{$j}.s2)[nl]) gt 0.1*vd)
end
* single cells
let errs = errs + (abs(v(xp00.s1)[nl] - 1*vd) gt 0.1*vd) + (abs(v(xp00.s2)[nl] - 0*vd) gt 0.1*vd)
let errs = errs + (abs(v(xp01.s1)[nl] - 0*vd) gt 0.1*vd) + (abs(v(xp01.s2)[nl] - 1*vd) gt 0.1*vd)
let errs = errs + (abs(v(xp0x.s1)[nl] - 0*vd) gt 0.1*vd) + (abs(v(xp0x.s2)[nl] - 0*vd) gt 0.1*vd)
let errs = errs + (abs(v(xp10.s1)[nl] - 1*vd) gt 0.1*vd) + (abs(v(xp10.s2)[nl] - 0*vd) gt 0.1*vd)
let errs = errs + (abs(v(xp11.s1)[nl] - 0*vd) gt 0.1*vd) + (abs(v(xp11.s2)[nl] - 1*vd) gt 0.1*vd)
let errs = errs + (abs(v(xp1x.s1)[nl] - 0*vd) gt 0.1*vd) + (abs(v(xp1x.s2)[nl] - 0*vd) gt 0.1*vd)
let errs = errs + (abs(v(xt00.d1)[nl] - 1*vd) gt 0.1*vd) + (abs(v(xt00.d2)[nl] - 0*vd) gt 0.1*vd)
let errs = errs + (abs(v(xt01.d1)[nl] - 0*vd) gt 0.1*vd) + (abs(v(xt01.d2)[nl] - 1*vd) gt 0.1*vd)
let errs = errs + (abs(v(xt0x.d1)[nl] - 0*vd) gt 0.1*vd) + (abs(v(xt0x.d2)[nl] - 0*vd) gt 0.1*vd)
let errs = errs + (abs(v(xt10.d1)[nl] - 1*vd) gt 0.1*vd) + (abs(v(xt10.d2)[nl] - 0*vd) gt 0.1*vd)
let errs = errs + (abs(v(xt11.d1)[nl] - 0*vd) gt 0.1*vd) + (abs(v(xt11.d2)[nl] - 1*vd) gt 0.1*vd)
let errs = errs + (abs(v(xt1x.d1)[nl] - 0*vd) gt 0.1*vd) + (abs(v(xt1x.d2)[nl] - 0*vd) gt 0.1*vd)
echo "state_errors = $&errs"
* idle currents, averaged over 60-100 ns (nA)
meas tran iva avg i(vma) from=60n to=100n
meas tran ila avg i(vla) from=60n to=100n
meas tran isa avg i(vsa) from=60n to=100n
meas tran ivb avg i(vmb) from=60n to=100n
meas tran ilb avg i(vlb) from=60n to=100n
meas tran isb avg i(vsb) from=60n to=100n
meas tran ivc avg i(vmc) from=60n to=100n
meas tran ilc avg i(vlc) from=60n to=100n
meas tran isc avg i(vsc) from=60n to=100n
meas tran ivd avg i(vmd) from=60n to=100n
meas tran ild avg i(vld) from=60n to=100n
meas tran isd avg i(vsd) from=60n to=100n
meas tran ivp00 avg i(vmp00) from=60n to=100n
meas tran ilp00 avg i(vlp00) from=60n to=100n
meas tran ibp00 avg i(vbp00) from=60n to=100n
meas tran ivp01 avg i(vmp01) from=60n to=100n
meas tran ilp01 avg i(vlp01) from=60n to=100n
meas tran ibp01 avg i(vbp01) from=60n to=100n
meas tran ivp0x avg i(vmp0x) from=60n to=100n
meas tran ilp0x avg i(vlp0x) from=60n to=100n
meas tran ibp0x avg i(vbp0x) from=60n to=100n
meas tran ivp10 avg i(vmp10) from=60n to=100n
meas tran ilp10 avg i(vlp10) from=60n to=100n
meas tran ibp10 avg i(vbp10) from=60n to=100n
meas tran ivp11 avg i(vmp11) from=60n to=100n
meas tran ilp11 avg i(vlp11) from=60n to=100n
meas tran ibp11 avg i(vbp11) from=60n to=100n
meas tran ivp1x avg i(vmp1x) from=60n to=100n
meas tran ilp1x avg i(vlp1x) from=60n to=100n
meas tran ibp1x avg i(vbp1x) from=60n to=100n
meas tran ivt00 avg i(vmt00) from=60n to=100n
meas tran ilt00 avg i(vlt00) from=60n to=100n
meas tran ibt00 avg i(vbt00) from=60n to=100n
meas tran ivt01 avg i(vmt01) from=60n to=100n
meas tran ilt01 avg i(vlt01) from=60n to=100n
meas tran ibt01 avg i(vbt01) from=60n to=100n
meas tran ivt0x avg i(vmt0x) from=60n to=100n
meas tran ilt0x avg i(vlt0x) from=60n to=100n
meas tran ibt0x avg i(vbt0x) from=60n to=100n
meas tran ivt10 avg i(vmt10) from=60n to=100n
meas tran ilt10 avg i(vlt10) from=60n to=100n
meas tran ibt10 avg i(vbt10) from=60n to=100n
meas tran ivt11 avg i(vmt11) from=60n to=100n
meas tran ilt11 avg i(vlt11) from=60n to=100n
meas tran ibt11 avg i(vbt11) from=60n to=100n
meas tran ivt1x avg i(vmt1x) from=60n to=100n
meas tran ilt1x avg i(vlt1x) from=60n to=100n
meas tran ibt1x avg i(vbt1x) from=60n to=100n
* per-cell currents of the words: cell VDD plus matchline precharge
let cell_0_na = 1e9*(iva + ila)/16
let cell_1_na = 1e9*(ivb + ilb)/16
let cell_x_na = 1e9*(ivc + ilc)/16
let word_d_na = 1e9*(ivd + ild)
* DR-5: the word with one specified symbol; the SA's own current
let sa_d_na = 1e9*(isd - ild)
let sa_a_na = 1e9*(isa - ila)
let ml_d_v = v(ml_d)[length(v(vdd))-1]
let match_d_v = v(match_d)[length(v(vdd))-1]
let cell_na = cell_x_na
if cell_0_na > cell_na
  let cell_na = cell_0_na
end
if cell_1_na > cell_na
  let cell_na = cell_1_na
end
* single cells: per state and bitline level (nA): current from VDD, from
* the matchline precharge and, with the bitlines at VDD, from the bitline
* drivers (at 0 the bitlines only sink what the cell draws from VDD)
let p00_na = 1e9*(ivp00 + ilp00)
let p01_na = 1e9*(ivp01 + ilp01)
let p0x_na = 1e9*(ivp0x + ilp0x)
let p10_na = 1e9*(ivp10 + ilp10 + ibp10)
let p11_na = 1e9*(ivp11 + ilp11 + ibp11)
let p1x_na = 1e9*(ivp1x + ilp1x + ibp1x)
let t00_na = 1e9*(ivt00 + ilt00)
let t01_na = 1e9*(ivt01 + ilt01)
let t0x_na = 1e9*(ivt0x + ilt0x)
let t10_na = 1e9*(ivt10 + ilt10 + ibt10)
let t11_na = 1e9*(ivt11 + ilt11 + ibt11)
let t1x_na = 1e9*(ivt1x + ilt1x + ibt1x)
* least-leakage bitline level of each cell type (mean over the states)
let p_l0 = (p00_na + p01_na + p0x_na)/3
let p_l1 = (p10_na + p11_na + p1x_na)/3
let pb0 = p00_na
let pb1 = p01_na
let pbx = p0x_na
let p_best_level = 0
if p_l1 < p_l0
  let p_best_level = 1
  let pb0 = p10_na
  let pb1 = p11_na
  let pbx = p1x_na
end
let t_l0 = (t00_na + t01_na + t0x_na)/3
let t_l1 = (t10_na + t11_na + t1x_na)/3
let tb0 = t00_na
let tb1 = t01_na
let tbx = t0x_na
let t_best_level = 0
if t_l1 < t_l0
  let t_best_level = 1
  let tb0 = t10_na
  let tb1 = t11_na
  let tbx = t1x_na
end
let ratio_6t = (pb0/tb0 + pb1/tb1 + pbx/tbx)/3
if errs > 0
  let cell_na = 1e3
  let ratio_6t = 1e3
end
echo "cell_0_na = $&cell_0_na"
echo "cell_1_na = $&cell_1_na"
echo "cell_x_na = $&cell_x_na"
echo "word_d_na = $&word_d_na"
echo "sa_d_na = $&sa_d_na"
echo "sa_a_na = $&sa_a_na"
echo "ml_d_v = $&ml_d_v"
echo "match_d_v = $&match_d_v"
echo "p00_na = $&p00_na"
echo "p01_na = $&p01_na"
echo "p0x_na = $&p0x_na"
echo "p10_na = $&p10_na"
echo "p11_na = $&p11_na"
echo "p1x_na = $&p1x_na"
echo "t00_na = $&t00_na"
echo "t01_na = $&t01_na"
echo "t0x_na = $&t0x_na"
echo "t10_na = $&t10_na"
echo "t11_na = $&t11_na"
echo "t1x_na = $&t1x_na"
echo "pc_bl_level = $&p_best_level"
echo "t6_bl_level = $&t_best_level"
echo "cell_na = $&cell_na"
echo "ratio_6t = $&ratio_6t"
.endc
.end
