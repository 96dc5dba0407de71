* marta_array: the 16 x 16 MARTA ternary CAM array with its search periphery:
* 16 words (marta_row), 16 searchline drivers (sl_driver) and the PRE_N buffer.
* Not a subcircuit: this file is .included once at the top level of a deck and
* its port nets are top-level nodes, because its 130 ports exceed what one
* ngspice subcircuit call carries safely (above 100 nodes a node named like a
* .param, such as vdd, was joined to a stray node '{vdd}', measured; at 100 nodes
* too when it is the last node, so the words' supply is the node xa_vdd). Instance
* names start with XA so that paths read like those of a subcircuit XA.
* Port nets (the deck drives or loads them):
*   bl1_k bl2_k src1_k src2_k, k = 0..15   column write/read nets
*   sld_k, slbd_k                          key inputs: key 1 -> sld, key 0 -> slbd,
*                                          don't-care -> neither; both low while
*                                          PRE_N is low
*   wl_r, r = 0..15                        wordlines
*   pre_n                                  low = precharge, also idle (DR-5)
*   match_r                                1 = hit
*   vdd, and ground node 0
* Inner nets: xa_sl_k, xa_slb_k (searchlines), xa_preb (buffered PRE_N).
* PRE_N buffer: an sl_driver instance (IN = PRE_N, INB tied to ground; its SLB
* output stays low and is unused). Its stage-2 inverter (nfet 1.5 um, pfet
* 3.0 um) drives the 16 precharge gates (2.15 fF each by gate charge at tt,
* 34 fF) plus the PRE_N column wire (14 fF), 48 fF: 0.21 ns at ss, 1.6 V, 0 C
* from the pin (search bench), at the 0.2 ns budget, so no new cell is needed.
* Column wires (estimated): each of BL1, BL2, SRC1, SRC2, SL, SLB and PRE_N runs
* 16 cells x 4.5 um = 72 um at 0.2 fF/um = 14 fF. Matchline and wordline wires
* are inside mlseg8.
* ---- searchline drivers ----
XAD0 sld_0 slbd_0 xa_sl_0 xa_slb_0 vdd 0 sl_driver
XAD1 sld_1 slbd_1 xa_sl_1 xa_slb_1 vdd 0 sl_driver
XAD2 sld_2 slbd_2 xa_sl_2 xa_slb_2 vdd 0 sl_driver
XAD3 sld_3 slbd_3 xa_sl_3 xa_slb_3 vdd 0 sl_driver
XAD4 sld_4 slbd_4 xa_sl_4 xa_slb_4 vdd 0 sl_driver
XAD5 sld_5 slbd_5 xa_sl_5 xa_slb_5 vdd 0 sl_driver
XAD6 sld_6 slbd_6 xa_sl_6 xa_slb_6 vdd 0 sl_driver
XAD7 sld_7 slbd_7 xa_sl_7 xa_slb_7 vdd 0 sl_driver
XAD8 sld_8 slbd_8 xa_sl_8 xa_slb_8 vdd 0 sl_driver
XAD9 sld_9 slbd_9 xa_sl_9 xa_slb_9 vdd 0 sl_driver
XAD10 sld_10 slbd_10 xa_sl_10 xa_slb_10 vdd 0 sl_driver
XAD11 sld_11 slbd_11 xa_sl_11 xa_slb_11 vdd 0 sl_driver
XAD12 sld_12 slbd_12 xa_sl_12 xa_slb_12 vdd 0 sl_driver
XAD13 sld_13 slbd_13 xa_sl_13 xa_slb_13 vdd 0 sl_driver
XAD14 sld_14 slbd_14 xa_sl_14 xa_slb_14 vdd 0 sl_driver
XAD15 sld_15 slbd_15 xa_sl_15 xa_slb_15 vdd 0 sl_driver
* ---- PRE_N buffer ----
XAPB pre_n 0 xa_preb xa_pbx vdd 0 sl_driver
* the words' supply node is named apart from the vdd parameter (see above);
* the zero-volt source joins it to vdd
VAVDD vdd xa_vdd 0
* ---- words (100 nodes a call) ----
XAR0
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_0 xa_preb match_0 xa_vdd marta_row
XAR1
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_1 xa_preb match_1 xa_vdd marta_row
XAR2
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_2 xa_preb match_2 xa_vdd marta_row
XAR3
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_3 xa_preb match_3 xa_vdd marta_row
XAR4
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_4 xa_preb match_4 xa_vdd marta_row
XAR5
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_5 xa_preb match_5 xa_vdd marta_row
XAR6
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_6 xa_preb match_6 xa_vdd marta_row
XAR7
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_7 xa_preb match_7 xa_vdd marta_row
XAR8
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_8 xa_preb match_8 xa_vdd marta_row
XAR9
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_9 xa_preb match_9 xa_vdd marta_row
XAR10
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_10 xa_preb match_10 xa_vdd marta_row
XAR11
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_11 xa_preb match_11 xa_vdd marta_row
XAR12
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_12 xa_preb match_12 xa_vdd marta_row
XAR13
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_13 xa_preb match_13 xa_vdd marta_row
XAR14
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_14 xa_preb match_14 xa_vdd marta_row
XAR15
+ bl1_0 bl2_0 src1_0 src2_0 xa_sl_0 xa_slb_0
+ bl1_1 bl2_1 src1_1 src2_1 xa_sl_1 xa_slb_1
+ bl1_2 bl2_2 src1_2 src2_2 xa_sl_2 xa_slb_2
+ bl1_3 bl2_3 src1_3 src2_3 xa_sl_3 xa_slb_3
+ bl1_4 bl2_4 src1_4 src2_4 xa_sl_4 xa_slb_4
+ bl1_5 bl2_5 src1_5 src2_5 xa_sl_5 xa_slb_5
+ bl1_6 bl2_6 src1_6 src2_6 xa_sl_6 xa_slb_6
+ bl1_7 bl2_7 src1_7 src2_7 xa_sl_7 xa_slb_7
+ bl1_8 bl2_8 src1_8 src2_8 xa_sl_8 xa_slb_8
+ bl1_9 bl2_9 src1_9 src2_9 xa_sl_9 xa_slb_9
+ bl1_10 bl2_10 src1_10 src2_10 xa_sl_10 xa_slb_10
+ bl1_11 bl2_11 src1_11 src2_11 xa_sl_11 xa_slb_11
+ bl1_12 bl2_12 src1_12 src2_12 xa_sl_12 xa_slb_12
+ bl1_13 bl2_13 src1_13 src2_13 xa_sl_13 xa_slb_13
+ bl1_14 bl2_14 src1_14 src2_14 xa_sl_14 xa_slb_14
+ bl1_15 bl2_15 src1_15 src2_15 xa_sl_15 xa_slb_15
+ wl_15 xa_preb match_15 xa_vdd marta_row
* ---- column wires: 72 um x 0.2 fF/um each ----
CAWbl1_0 bl1_0 0 14f
CAWbl2_0 bl2_0 0 14f
CAWsrc1_0 src1_0 0 14f
CAWsrc2_0 src2_0 0 14f
CAWxa_sl_0 xa_sl_0 0 14f
CAWxa_slb_0 xa_slb_0 0 14f
CAWbl1_1 bl1_1 0 14f
CAWbl2_1 bl2_1 0 14f
CAWsrc1_1 src1_1 0 14f
CAWsrc2_1 src2_1 0 14f
CAWxa_sl_1 xa_sl_1 0 14f
CAWxa_slb_1 xa_slb_1 0 14f
CAWbl1_2 bl1_2 0 14f
CAWbl2_2 bl2_2 0 14f
CAWsrc1_2 src1_2 0 14f
CAWsrc2_2 src2_2 0 14f
CAWxa_sl_2 xa_sl_2 0 14f
CAWxa_slb_2 xa_slb_2 0 14f
CAWbl1_3 bl1_3 0 14f
CAWbl2_3 bl2_3 0 14f
CAWsrc1_3 src1_3 0 14f
CAWsrc2_3 src2_3 0 14f
CAWxa_sl_3 xa_sl_3 0 14f
CAWxa_slb_3 xa_slb_3 0 14f
CAWbl1_4 bl1_4 0 14f
CAWbl2_4 bl2_4 0 14f
CAWsrc1_4 src1_4 0 14f
CAWsrc2_4 src2_4 0 14f
CAWxa_sl_4 xa_sl_4 0 14f
CAWxa_slb_4 xa_slb_4 0 14f
CAWbl1_5 bl1_5 0 14f
CAWbl2_5 bl2_5 0 14f
CAWsrc1_5 src1_5 0 14f
CAWsrc2_5 src2_5 0 14f
CAWxa_sl_5 xa_sl_5 0 14f
CAWxa_slb_5 xa_slb_5 0 14f
CAWbl1_6 bl1_6 0 14f
CAWbl2_6 bl2_6 0 14f
CAWsrc1_6 src1_6 0 14f
CAWsrc2_6 src2_6 0 14f
CAWxa_sl_6 xa_sl_6 0 14f
CAWxa_slb_6 xa_slb_6 0 14f
CAWbl1_7 bl1_7 0 14f
CAWbl2_7 bl2_7 0 14f
CAWsrc1_7 src1_7 0 14f
CAWsrc2_7 src2_7 0 14f
CAWxa_sl_7 xa_sl_7 0 14f
CAWxa_slb_7 xa_slb_7 0 14f
CAWbl1_8 bl1_8 0 14f
CAWbl2_8 bl2_8 0 14f
CAWsrc1_8 src1_8 0 14f
CAWsrc2_8 src2_8 0 14f
CAWxa_sl_8 xa_sl_8 0 14f
CAWxa_slb_8 xa_slb_8 0 14f
CAWbl1_9 bl1_9 0 14f
CAWbl2_9 bl2_9 0 14f
CAWsrc1_9 src1_9 0 14f
CAWsrc2_9 src2_9 0 14f
CAWxa_sl_9 xa_sl_9 0 14f
CAWxa_slb_9 xa_slb_9 0 14f
CAWbl1_10 bl1_10 0 14f
CAWbl2_10 bl2_10 0 14f
CAWsrc1_10 src1_10 0 14f
CAWsrc2_10 src2_10 0 14f
CAWxa_sl_10 xa_sl_10 0 14f
CAWxa_slb_10 xa_slb_10 0 14f
CAWbl1_11 bl1_11 0 14f
CAWbl2_11 bl2_11 0 14f
CAWsrc1_11 src1_11 0 14f
CAWsrc2_11 src2_11 0 14f
CAWxa_sl_11 xa_sl_11 0 14f
CAWxa_slb_11 xa_slb_11 0 14f
CAWbl1_12 bl1_12 0 14f
CAWbl2_12 bl2_12 0 14f
CAWsrc1_12 src1_12 0 14f
CAWsrc2_12 src2_12 0 14f
CAWxa_sl_12 xa_sl_12 0 14f
CAWxa_slb_12 xa_slb_12 0 14f
CAWbl1_13 bl1_13 0 14f
CAWbl2_13 bl2_13 0 14f
CAWsrc1_13 src1_13 0 14f
CAWsrc2_13 src2_13 0 14f
CAWxa_sl_13 xa_sl_13 0 14f
CAWxa_slb_13 xa_slb_13 0 14f
CAWbl1_14 bl1_14 0 14f
CAWbl2_14 bl2_14 0 14f
CAWsrc1_14 src1_14 0 14f
CAWsrc2_14 src2_14 0 14f
CAWxa_sl_14 xa_sl_14 0 14f
CAWxa_slb_14 xa_slb_14 0 14f
CAWbl1_15 bl1_15 0 14f
CAWbl2_15 bl2_15 0 14f
CAWsrc1_15 src1_15 0 14f
CAWsrc2_15 src2_15 0 14f
CAWxa_sl_15 xa_sl_15 0 14f
CAWxa_slb_15 xa_slb_15 0 14f
CAWPRE xa_preb 0 14f
