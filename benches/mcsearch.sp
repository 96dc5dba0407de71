mcsearch: MARTA one-word search under mismatch, miss then hit, strobed at 3 ns
* One 16-symbol word (marta_row) with its 16 searchline drivers and the PRE_N
* buffer, every device with its own mismatch draw. Stored word (symbol 0
* first): 01X0110X100X1010. The run starts from the state after a miss (ML and MATCH
* low, set by .ic), so the first search is a miss after a miss (DR-7):
*   1: key 0110110110011011 (one-symbol miss on symbol 15)
*   2: key 0110110110011010 (hit after miss)
* Searches 4.0 ns apart, PRE_N low for t_pre = 1.2 ns; the result is read at
* the strobe, 3.0 ns after PRE_N falls at the pin. A miss is right when MATCH
* rose above 0.9 VDD in the precharge and is below 0.1 VDD at the strobe; a hit
* when MATCH is above 0.9 VDD from the strobe to the end of its cycle.
* search_fail counts the wrong results (0, 1 or 2).
.include $ROOT/cells/mlseg8.spice
.include $ROOT/cells/marta_row.spice
Vdd vdd 0 {vdd}
* ---- PRE_N pin and buffer (an sl_driver: IN = PRE_N, INB tied low) ----
Vpre pre_pin 0 pwl(0.00n 0 0.10n 0 0.20n {vdd} 0.50n {vdd} 0.60n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Rpre pre_pin pren 200
XPB pren 0 preb pbx vdd 0 sl_driver
* PRE_N load of the other 15 rows: 15 precharge gates (pfet W = 2.0 L = 0.15,
* 2.15 fF each by gate charge at tt) = 32 fF, plus the PRE_N wire, 16 rows x
* 4.5 um = 72 um x 0.2 fF/um = 14 fF: 46 fF
CPRE preb 0 46f
* ---- searchline drivers, one per column ----
Vsd0 sld0p 0 pwl(0.00n 0 0.20n 0)
Vsb0 slbd0p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Rsd0 sld0p sld0 200
Rsb0 slbd0p slbd0 200
XD0 sld0 slbd0 sl0 slb0 vdd 0 sl_driver
Vsd1 sld1p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Vsb1 slbd1p 0 pwl(0.00n 0 0.20n 0)
Rsd1 sld1p sld1 200
Rsb1 slbd1p slbd1 200
XD1 sld1 slbd1 sl1 slb1 vdd 0 sl_driver
Vsd2 sld2p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Vsb2 slbd2p 0 pwl(0.00n 0 0.20n 0)
Rsd2 sld2p sld2 200
Rsb2 slbd2p slbd2 200
XD2 sld2 slbd2 sl2 slb2 vdd 0 sl_driver
Vsd3 sld3p 0 pwl(0.00n 0 0.20n 0)
Vsb3 slbd3p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Rsd3 sld3p sld3 200
Rsb3 slbd3p slbd3 200
XD3 sld3 slbd3 sl3 slb3 vdd 0 sl_driver
Vsd4 sld4p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Vsb4 slbd4p 0 pwl(0.00n 0 0.20n 0)
Rsd4 sld4p sld4 200
Rsb4 slbd4p slbd4 200
XD4 sld4 slbd4 sl4 slb4 vdd 0 sl_driver
Vsd5 sld5p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Vsb5 slbd5p 0 pwl(0.00n 0 0.20n 0)
Rsd5 sld5p sld5 200
Rsb5 slbd5p slbd5 200
XD5 sld5 slbd5 sl5 slb5 vdd 0 sl_driver
Vsd6 sld6p 0 pwl(0.00n 0 0.20n 0)
Vsb6 slbd6p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Rsd6 sld6p sld6 200
Rsb6 slbd6p slbd6 200
XD6 sld6 slbd6 sl6 slb6 vdd 0 sl_driver
Vsd7 sld7p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Vsb7 slbd7p 0 pwl(0.00n 0 0.20n 0)
Rsd7 sld7p sld7 200
Rsb7 slbd7p slbd7 200
XD7 sld7 slbd7 sl7 slb7 vdd 0 sl_driver
Vsd8 sld8p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Vsb8 slbd8p 0 pwl(0.00n 0 0.20n 0)
Rsd8 sld8p sld8 200
Rsb8 slbd8p slbd8 200
XD8 sld8 slbd8 sl8 slb8 vdd 0 sl_driver
Vsd9 sld9p 0 pwl(0.00n 0 0.20n 0)
Vsb9 slbd9p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Rsd9 sld9p sld9 200
Rsb9 slbd9p slbd9 200
XD9 sld9 slbd9 sl9 slb9 vdd 0 sl_driver
Vsd10 sld10p 0 pwl(0.00n 0 0.20n 0)
Vsb10 slbd10p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Rsd10 sld10p sld10 200
Rsb10 slbd10p slbd10 200
XD10 sld10 slbd10 sl10 slb10 vdd 0 sl_driver
Vsd11 sld11p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Vsb11 slbd11p 0 pwl(0.00n 0 0.20n 0)
Rsd11 sld11p sld11 200
Rsb11 slbd11p slbd11 200
XD11 sld11 slbd11 sl11 slb11 vdd 0 sl_driver
Vsd12 sld12p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Vsb12 slbd12p 0 pwl(0.00n 0 0.20n 0)
Rsd12 sld12p sld12 200
Rsb12 slbd12p slbd12 200
XD12 sld12 slbd12 sl12 slb12 vdd 0 sl_driver
Vsd13 sld13p 0 pwl(0.00n 0 0.20n 0)
Vsb13 slbd13p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Rsd13 sld13p sld13 200
Rsb13 slbd13p slbd13 200
XD13 sld13 slbd13 sl13 slb13 vdd 0 sl_driver
Vsd14 sld14p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0 5.70n 0 5.80n {vdd})
Vsb14 slbd14p 0 pwl(0.00n 0 0.20n 0)
Rsd14 sld14p sld14 200
Rsb14 slbd14p slbd14 200
XD14 sld14 slbd14 sl14 slb14 vdd 0 sl_driver
Vsd15 sld15p 0 pwl(0.00n 0 0.20n 0 1.70n 0 1.80n {vdd} 4.50n {vdd} 4.60n 0)
Vsb15 slbd15p 0 pwl(0.00n 0 0.20n 0 5.70n 0 5.80n {vdd})
Rsd15 sld15p sld15 200
Rsb15 slbd15p slbd15 200
XD15 sld15 slbd15 sl15 slb15 vdd 0 sl_driver
* Searchline loads of the other 15 rows: 15 compare gates (nfet W = 0.65
* L = 0.15, 0.64 fF each by gate charge at tt, worst stored state) = 9.6 fF;
* column wire 16 x 4.5 um = 72 um x 0.2 fF/um = 14 fF: 24 fF a line
CSL0 sl0 0 24f
CSLB0 slb0 0 24f
CSL1 sl1 0 24f
CSLB1 slb1 0 24f
CSL2 sl2 0 24f
CSLB2 slb2 0 24f
CSL3 sl3 0 24f
CSLB3 slb3 0 24f
CSL4 sl4 0 24f
CSLB4 slb4 0 24f
CSL5 sl5 0 24f
CSLB5 slb5 0 24f
CSL6 sl6 0 24f
CSLB6 slb6 0 24f
CSL7 sl7 0 24f
CSLB7 slb7 0 24f
CSL8 sl8 0 24f
CSLB8 slb8 0 24f
CSL9 sl9 0 24f
CSLB9 slb9 0 24f
CSL10 sl10 0 24f
CSLB10 slb10 0 24f
CSL11 sl11 0 24f
CSLB11 slb11 0 24f
CSL12 sl12 0 24f
CSLB12 slb12 0 24f
CSL13 sl13 0 24f
CSLB13 slb13 0 24f
CSL14 sl14 0 24f
CSLB14 slb14 0 24f
CSL15 sl15 0 24f
CSLB15 slb15 0 24f
* ---- bitlines and SRC held at 0 by the idle write drivers (about 2 kohm
* on-resistance each), wordline held at 0 by its driver; column wire 72 um x
* 0.2 fF/um = 14 fF plus 15 access or driver junctions (about 0.3 fF each) ----
Rwl wl 0 200
Rbl10 bl1_0 0 2k
Cbl10 bl1_0 0 19f
Rbl20 bl2_0 0 2k
Cbl20 bl2_0 0 19f
Rsrc10 src1_0 0 2k
Csrc10 src1_0 0 19f
Rsrc20 src2_0 0 2k
Csrc20 src2_0 0 19f
Rbl11 bl1_1 0 2k
Cbl11 bl1_1 0 19f
Rbl21 bl2_1 0 2k
Cbl21 bl2_1 0 19f
Rsrc11 src1_1 0 2k
Csrc11 src1_1 0 19f
Rsrc21 src2_1 0 2k
Csrc21 src2_1 0 19f
Rbl12 bl1_2 0 2k
Cbl12 bl1_2 0 19f
Rbl22 bl2_2 0 2k
Cbl22 bl2_2 0 19f
Rsrc12 src1_2 0 2k
Csrc12 src1_2 0 19f
Rsrc22 src2_2 0 2k
Csrc22 src2_2 0 19f
Rbl13 bl1_3 0 2k
Cbl13 bl1_3 0 19f
Rbl23 bl2_3 0 2k
Cbl23 bl2_3 0 19f
Rsrc13 src1_3 0 2k
Csrc13 src1_3 0 19f
Rsrc23 src2_3 0 2k
Csrc23 src2_3 0 19f
Rbl14 bl1_4 0 2k
Cbl14 bl1_4 0 19f
Rbl24 bl2_4 0 2k
Cbl24 bl2_4 0 19f
Rsrc14 src1_4 0 2k
Csrc14 src1_4 0 19f
Rsrc24 src2_4 0 2k
Csrc24 src2_4 0 19f
Rbl15 bl1_5 0 2k
Cbl15 bl1_5 0 19f
Rbl25 bl2_5 0 2k
Cbl25 bl2_5 0 19f
Rsrc15 src1_5 0 2k
Csrc15 src1_5 0 19f
Rsrc25 src2_5 0 2k
Csrc25 src2_5 0 19f
Rbl16 bl1_6 0 2k
Cbl16 bl1_6 0 19f
Rbl26 bl2_6 0 2k
Cbl26 bl2_6 0 19f
Rsrc16 src1_6 0 2k
Csrc16 src1_6 0 19f
Rsrc26 src2_6 0 2k
Csrc26 src2_6 0 19f
Rbl17 bl1_7 0 2k
Cbl17 bl1_7 0 19f
Rbl27 bl2_7 0 2k
Cbl27 bl2_7 0 19f
Rsrc17 src1_7 0 2k
Csrc17 src1_7 0 19f
Rsrc27 src2_7 0 2k
Csrc27 src2_7 0 19f
Rbl18 bl1_8 0 2k
Cbl18 bl1_8 0 19f
Rbl28 bl2_8 0 2k
Cbl28 bl2_8 0 19f
Rsrc18 src1_8 0 2k
Csrc18 src1_8 0 19f
Rsrc28 src2_8 0 2k
Csrc28 src2_8 0 19f
Rbl19 bl1_9 0 2k
Cbl19 bl1_9 0 19f
Rbl29 bl2_9 0 2k
Cbl29 bl2_9 0 19f
Rsrc19 src1_9 0 2k
Csrc19 src1_9 0 19f
Rsrc29 src2_9 0 2k
Csrc29 src2_9 0 19f
Rbl110 bl1_10 0 2k
Cbl110 bl1_10 0 19f
Rbl210 bl2_10 0 2k
Cbl210 bl2_10 0 19f
Rsrc110 src1_10 0 2k
Csrc110 src1_10 0 19f
Rsrc210 src2_10 0 2k
Csrc210 src2_10 0 19f
Rbl111 bl1_11 0 2k
Cbl111 bl1_11 0 19f
Rbl211 bl2_11 0 2k
Cbl211 bl2_11 0 19f
Rsrc111 src1_11 0 2k
Csrc111 src1_11 0 19f
Rsrc211 src2_11 0 2k
Csrc211 src2_11 0 19f
Rbl112 bl1_12 0 2k
Cbl112 bl1_12 0 19f
Rbl212 bl2_12 0 2k
Cbl212 bl2_12 0 19f
Rsrc112 src1_12 0 2k
Csrc112 src1_12 0 19f
Rsrc212 src2_12 0 2k
Csrc212 src2_12 0 19f
Rbl113 bl1_13 0 2k
Cbl113 bl1_13 0 19f
Rbl213 bl2_13 0 2k
Cbl213 bl2_13 0 19f
Rsrc113 src1_13 0 2k
Csrc113 src1_13 0 19f
Rsrc213 src2_13 0 2k
Csrc213 src2_13 0 19f
Rbl114 bl1_14 0 2k
Cbl114 bl1_14 0 19f
Rbl214 bl2_14 0 2k
Cbl214 bl2_14 0 19f
Rsrc114 src1_14 0 2k
Csrc114 src1_14 0 19f
Rsrc214 src2_14 0 2k
Csrc214 src2_14 0 19f
Rbl115 bl1_15 0 2k
Cbl115 bl1_15 0 19f
Rbl215 bl2_15 0 2k
Cbl215 bl2_15 0 19f
Rsrc115 src1_15 0 2k
Csrc115 src1_15 0 19f
Rsrc215 src2_15 0 2k
Csrc215 src2_15 0 19f
* ---- the word ----
XR bl1_0 bl2_0 src1_0 src2_0 sl0 slb0
+ bl1_1 bl2_1 src1_1 src2_1 sl1 slb1
+ bl1_2 bl2_2 src1_2 src2_2 sl2 slb2
+ bl1_3 bl2_3 src1_3 src2_3 sl3 slb3
+ bl1_4 bl2_4 src1_4 src2_4 sl4 slb4
+ bl1_5 bl2_5 src1_5 src2_5 sl5 slb5
+ bl1_6 bl2_6 src1_6 src2_6 sl6 slb6
+ bl1_7 bl2_7 src1_7 src2_7 sl7 slb7
+ bl1_8 bl2_8 src1_8 src2_8 sl8 slb8
+ bl1_9 bl2_9 src1_9 src2_9 sl9 slb9
+ bl1_10 bl2_10 src1_10 src2_10 sl10 slb10
+ bl1_11 bl2_11 src1_11 src2_11 sl11 slb11
+ bl1_12 bl2_12 src1_12 src2_12 sl12 slb12
+ bl1_13 bl2_13 src1_13 src2_13 sl13 slb13
+ bl1_14 bl2_14 src1_14 src2_14 sl14 slb14
+ bl1_15 bl2_15 src1_15 src2_15 sl15 slb15
+ wl preb match vrow marta_row
* the row's supply node is named apart from the vdd parameter: on a subcircuit
* call of 100 nodes ngspice joined a node named vdd to a stray node '{vdd}'
* (measured); the zero-volt source joins it to vdd
Vrow vdd vrow 0
* MATCH load: the next stage's input (a minimum inverter) plus 10 um of wire
XLN matchb match 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP matchb match vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
CMA match 0 2f
* ---- stored states (encoding (S1,S2): 0 = (1,0), 1 = (0,1), X = (0,0)) ----
.ic v(xr.xa.xc0.s1)={vdd} v(xr.xa.xc0.s1b)=0 v(xr.xa.xc0.s2)=0 v(xr.xa.xc0.s2b)={vdd}
.ic v(xr.xa.xc1.s1)=0 v(xr.xa.xc1.s1b)={vdd} v(xr.xa.xc1.s2)={vdd} v(xr.xa.xc1.s2b)=0
.ic v(xr.xa.xc2.s1)=0 v(xr.xa.xc2.s1b)={vdd} v(xr.xa.xc2.s2)=0 v(xr.xa.xc2.s2b)={vdd}
.ic v(xr.xa.xc3.s1)={vdd} v(xr.xa.xc3.s1b)=0 v(xr.xa.xc3.s2)=0 v(xr.xa.xc3.s2b)={vdd}
.ic v(xr.xa.xc4.s1)=0 v(xr.xa.xc4.s1b)={vdd} v(xr.xa.xc4.s2)={vdd} v(xr.xa.xc4.s2b)=0
.ic v(xr.xa.xc5.s1)=0 v(xr.xa.xc5.s1b)={vdd} v(xr.xa.xc5.s2)={vdd} v(xr.xa.xc5.s2b)=0
.ic v(xr.xa.xc6.s1)={vdd} v(xr.xa.xc6.s1b)=0 v(xr.xa.xc6.s2)=0 v(xr.xa.xc6.s2b)={vdd}
.ic v(xr.xa.xc7.s1)=0 v(xr.xa.xc7.s1b)={vdd} v(xr.xa.xc7.s2)=0 v(xr.xa.xc7.s2b)={vdd}
.ic v(xr.xb.xc0.s1)=0 v(xr.xb.xc0.s1b)={vdd} v(xr.xb.xc0.s2)={vdd} v(xr.xb.xc0.s2b)=0
.ic v(xr.xb.xc1.s1)={vdd} v(xr.xb.xc1.s1b)=0 v(xr.xb.xc1.s2)=0 v(xr.xb.xc1.s2b)={vdd}
.ic v(xr.xb.xc2.s1)={vdd} v(xr.xb.xc2.s1b)=0 v(xr.xb.xc2.s2)=0 v(xr.xb.xc2.s2b)={vdd}
.ic v(xr.xb.xc3.s1)=0 v(xr.xb.xc3.s1b)={vdd} v(xr.xb.xc3.s2)=0 v(xr.xb.xc3.s2b)={vdd}
.ic v(xr.xb.xc4.s1)=0 v(xr.xb.xc4.s1b)={vdd} v(xr.xb.xc4.s2)={vdd} v(xr.xb.xc4.s2b)=0
.ic v(xr.xb.xc5.s1)={vdd} v(xr.xb.xc5.s1b)=0 v(xr.xb.xc5.s2)=0 v(xr.xb.xc5.s2b)={vdd}
.ic v(xr.xb.xc6.s1)=0 v(xr.xb.xc6.s1b)={vdd} v(xr.xb.xc6.s2)={vdd} v(xr.xb.xc6.s2b)=0
.ic v(xr.xb.xc7.s1)={vdd} v(xr.xb.xc7.s1b)=0 v(xr.xb.xc7.s2)=0 v(xr.xb.xc7.s2b)={vdd}
* the state after a miss: ML low, both sense amplifiers' inner nodes high, MATCH low
.ic v(xr.ml)=0 v(xr.xa.xs.sao)={vdd} v(xr.xb.xs.sao)={vdd} v(match)=0 v(xr.matchb)=0
.control
set num_threads=1
save v(vdd) v(pren) v(match)
save v(xr.xa.xc0.s1) v(xr.xa.xc0.s2)
save v(xr.xa.xc1.s1) v(xr.xa.xc1.s2)
save v(xr.xa.xc2.s1) v(xr.xa.xc2.s2)
save v(xr.xa.xc3.s1) v(xr.xa.xc3.s2)
save v(xr.xa.xc4.s1) v(xr.xa.xc4.s2)
save v(xr.xa.xc5.s1) v(xr.xa.xc5.s2)
save v(xr.xa.xc6.s1) v(xr.xa.xc6.s2)
save v(xr.xa.xc7.s1) v(xr.xa.xc7.s2)
save v(xr.xb.xc0.s1) v(xr.xb.xc0.s2)
save v(xr.xb.xc1.s1) v(xr.xb.xc1.s2)
save v(xr.xb.xc2.s1) v(xr.xb.xc2.s2)
save v(xr.xb.xc3.s1) v(xr.xb.xc3.s2)
save v(xr.xb.xc4.s1) v(xr.xb.xc4.s2)
save v(xr.xb.xc5.s1) v(xr.xb.xc5.s2)
save v(xr.xb.xc6.s1) v(xr.xb.xc6.s2)
save v(xr.xb.xc7.s1) v(xr.xb.xc7.s2)
tran 10p 8.50n 0 20p
let vd = v(vdd)[0]
let vh = 0.5*vd
let v9 = 0.9*vd
let v1 = 0.1*vd
* stored states kept: every stored '1' above 0.9 VDD and '0' below 0.1 VDD at the end
let state_err = 0
let ie = length(v(match)) - 1
if v(xr.xa.xc0.s1)[ie] < v9
  let state_err = state_err + 1
end
if v(xr.xa.xc0.s2)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xa.xc1.s1)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xa.xc1.s2)[ie] < v9
  let state_err = state_err + 1
end
if v(xr.xa.xc2.s1)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xa.xc2.s2)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xa.xc3.s1)[ie] < v9
  let state_err = state_err + 1
end
if v(xr.xa.xc3.s2)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xa.xc4.s1)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xa.xc4.s2)[ie] < v9
  let state_err = state_err + 1
end
if v(xr.xa.xc5.s1)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xa.xc5.s2)[ie] < v9
  let state_err = state_err + 1
end
if v(xr.xa.xc6.s1)[ie] < v9
  let state_err = state_err + 1
end
if v(xr.xa.xc6.s2)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xa.xc7.s1)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xa.xc7.s2)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xb.xc0.s1)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xb.xc0.s2)[ie] < v9
  let state_err = state_err + 1
end
if v(xr.xb.xc1.s1)[ie] < v9
  let state_err = state_err + 1
end
if v(xr.xb.xc1.s2)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xb.xc2.s1)[ie] < v9
  let state_err = state_err + 1
end
if v(xr.xb.xc2.s2)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xb.xc3.s1)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xb.xc3.s2)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xb.xc4.s1)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xb.xc4.s2)[ie] < v9
  let state_err = state_err + 1
end
if v(xr.xb.xc5.s1)[ie] < v9
  let state_err = state_err + 1
end
if v(xr.xb.xc5.s2)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xb.xc6.s1)[ie] > v1
  let state_err = state_err + 1
end
if v(xr.xb.xc6.s2)[ie] < v9
  let state_err = state_err + 1
end
if v(xr.xb.xc7.s1)[ie] < v9
  let state_err = state_err + 1
end
if v(xr.xb.xc7.s2)[ie] > v1
  let state_err = state_err + 1
end
echo "state_err = $&state_err"
* PRE_N falling edges at the pin
let tf1 = 0
let tf2 = 0
meas tran tf1 when v(pren)=$&vh fall=1
meas tran tf2 when v(pren)=$&vh fall=2
let ts1 = tf1 + 3.0e-9
let ts2 = tf2 + 3.0e-9
let te2 = tf2 + 4.0e-9 - 0.05e-9
* miss: MATCH above 0.9 VDD somewhere in the precharge, below 0.1 VDD at the strobe
let mpk = 0
let m1 = vd
meas tran mpk max v(match) from=$&tf1 to=$&ts1
meas tran m1 find v(match) at=$&ts1
* hit: MATCH above 0.9 VDD from the strobe to the end of the cycle
let m2 = 0
meas tran m2 min v(match) from=$&ts2 to=$&te2
let search_fail = 0
if (mpk < v9) | (m1 > v1)
  let search_fail = search_fail + 1
end
if m2 < v9
  let search_fail = search_fail + 1
end
if state_err > 0
  let search_fail = search_fail + 1
end
echo "search_fail = $&search_fail"
echo "miss_match_at_strobe_v = $&m1"
echo "hit_match_min_v = $&m2"
.endc
.end
