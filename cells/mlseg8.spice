* mlseg8: matchline segment of eight PC ternary cells with its precharge and
* sense amplifier; the drawn core of MARTA.
* Ports (55): for each cell k = 0..7, in order: BL1_k BL2_k SRC1_k SRC2_k
* SL_k SLB_k; then WL PRE_N ML MATCH SAE VDD VSS.
* Cell k = 0 sits next to the sense amplifier. ML is a port so that two
* segments join into one 16-symbol matchline (the second one's PRE_N tied
* to VDD and SAE to VSS, which hold its precharge and sense amplifier off).
* Drawn by layout/mlseg8.py: once listed with its layout, signoff simulates
* the extracted segment, which carries its own wire capacitance.
.subckt mlseg8 BL1_0 BL2_0 SRC1_0 SRC2_0 SL_0 SLB_0 BL1_1 BL2_1 SRC1_1 SRC2_1 SL_1 SLB_1 BL1_2 BL2_2 SRC1_2 SRC2_2 SL_2 SLB_2 BL1_3 BL2_3 SRC1_3 SRC2_3 SL_3 SLB_3
+ BL1_4 BL2_4 SRC1_4 SRC2_4 SL_4 SLB_4 BL1_5 BL2_5 SRC1_5 SRC2_5 SL_5 SLB_5 BL1_6 BL2_6 SRC1_6 SRC2_6 SL_6 SLB_6 BL1_7 BL2_7 SRC1_7 SRC2_7 SL_7 SLB_7
+ WL PRE_N ML MATCH SAE VDD VSS
XC0 BL1_0 BL2_0 WL SRC1_0 SRC2_0 SL_0 SLB_0 ML VDD VSS pc_cell
XC1 BL1_1 BL2_1 WL SRC1_1 SRC2_1 SL_1 SLB_1 ML VDD VSS pc_cell
XC2 BL1_2 BL2_2 WL SRC1_2 SRC2_2 SL_2 SLB_2 ML VDD VSS pc_cell
XC3 BL1_3 BL2_3 WL SRC1_3 SRC2_3 SL_3 SLB_3 ML VDD VSS pc_cell
XC4 BL1_4 BL2_4 WL SRC1_4 SRC2_4 SL_4 SLB_4 ML VDD VSS pc_cell
XC5 BL1_5 BL2_5 WL SRC1_5 SRC2_5 SL_5 SLB_5 ML VDD VSS pc_cell
XC6 BL1_6 BL2_6 WL SRC1_6 SRC2_6 SL_6 SLB_6 ML VDD VSS pc_cell
XC7 BL1_7 BL2_7 WL SRC1_7 SRC2_7 SL_7 SLB_7 ML VDD VSS pc_cell
* precharge, keeper and sense amplifier at the cell-0 end
XS PRE_N ML MATCH SAE VDD VSS ml_sense
.ends mlseg8
