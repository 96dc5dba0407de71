* marta_col: the critical column of MARTA (a level above the cells, .included
* by decks; not a library cell).
* Ports: WE0 WE1 RD D1 D2 BLPRE_N Q1 Q2 SL SLB WL0..WL15 ML0..ML15 VDD VSS
* 16 pc_cell on the column wires BL1 BL2 SRC1 SRC2 SL SLB, each with its own
* wordline and matchline; one write_driver (with the SRC float switches) and
* one bl_read per bitline at the foot of the column.
* The column wires over the array are in the cells: each pc_cell, extracted
* from its layout, carries its 6.76 um share of BL1, BL2, SRC1, SRC2, SL and
* SLB (1.35, 0.98 and 1.42 fF a cell) and the BL1-BL2 coupling (0.53 fF a
* cell, 8.5 fF a column).
.subckt marta_col WE0 WE1 RD D1 D2 BLPRE_N Q1 Q2 SL SLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 ML0 ML1 ML2 ML3 ML4 ML5 ML6 ML7 ML8 ML9 ML10 ML11 ML12 ML13 ML14 ML15 VDD VSS
XC0 BL1 BL2 WL0 SRC1 SRC2 SL SLB ML0 VDD VSS pc_cell
XC1 BL1 BL2 WL1 SRC1 SRC2 SL SLB ML1 VDD VSS pc_cell
XC2 BL1 BL2 WL2 SRC1 SRC2 SL SLB ML2 VDD VSS pc_cell
XC3 BL1 BL2 WL3 SRC1 SRC2 SL SLB ML3 VDD VSS pc_cell
XC4 BL1 BL2 WL4 SRC1 SRC2 SL SLB ML4 VDD VSS pc_cell
XC5 BL1 BL2 WL5 SRC1 SRC2 SL SLB ML5 VDD VSS pc_cell
XC6 BL1 BL2 WL6 SRC1 SRC2 SL SLB ML6 VDD VSS pc_cell
XC7 BL1 BL2 WL7 SRC1 SRC2 SL SLB ML7 VDD VSS pc_cell
XC8 BL1 BL2 WL8 SRC1 SRC2 SL SLB ML8 VDD VSS pc_cell
XC9 BL1 BL2 WL9 SRC1 SRC2 SL SLB ML9 VDD VSS pc_cell
XC10 BL1 BL2 WL10 SRC1 SRC2 SL SLB ML10 VDD VSS pc_cell
XC11 BL1 BL2 WL11 SRC1 SRC2 SL SLB ML11 VDD VSS pc_cell
XC12 BL1 BL2 WL12 SRC1 SRC2 SL SLB ML12 VDD VSS pc_cell
XC13 BL1 BL2 WL13 SRC1 SRC2 SL SLB ML13 VDD VSS pc_cell
XC14 BL1 BL2 WL14 SRC1 SRC2 SL SLB ML14 VDD VSS pc_cell
XC15 BL1 BL2 WL15 SRC1 SRC2 SL SLB ML15 VDD VSS pc_cell
XWD WE0 WE1 RD D1 D2 BL1 BL2 SRC1 SRC2 VDD VSS write_driver
XR1 BLPRE_N BL1 Q1 VDD VSS bl_read
XR2 BLPRE_N BL2 Q2 VDD VSS bl_read
* wire from the array's edge into the periphery, not drawn yet (estimates
* from the floorplan at the drawn bitline's 0.2 fF/um): BL and SRC 38 um down
* through the write-driver and read strip, 7.6 fF; SL and SLB 10 um from the
* searchline drivers above, 2 fF
CSBL1 BL1 VSS 4.6f
CSBL2 BL2 VSS 4.6f
* BL1-BL2 coupling along the 38 um, at the drawn cell's 0.53 fF per 6.76 um
CSBB BL1 BL2 3.0f
CSSRC1 SRC1 VSS 7.6f
CSSRC2 SRC2 VSS 7.6f
CSSL SL VSS 2.0f
CSSLB SLB VSS 2.0f
.ends marta_col
