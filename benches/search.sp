search: MARTA one-word search latency (DR-7) and hit hold
* One 16-symbol word (marta_row: two mlseg8 on one matchline) with its 16
* searchline drivers and the PRE_N buffer. Stored word (symbol 0 first):
* 01X0110X100X1010; X = mask. Three searches 5.0 ns apart, PRE_N low for t_pre = 1.2 ns:
*   1: key 0111110110011010 (miss on symbol 3)
*   2: key 0110110110011011 (one-symbol miss on symbol 15, miss after miss: DR-7 a)
*   3: key 0110110110011010 (hit after miss: DR-7 b), then PRE_N held high for 10 us
*      with the key on (a stalled hit; the keeper must hold it, review case 2).
* Latency = later of (a) PRE_N falling to MATCH below 0.1 VDD after it rose
* above 0.9 VDD, and (b) PRE_N falling to MATCH above 0.9 VDD, held to the end
* of the cycle. Pins driven by PWL sources, 100 ps edges, through 200 ohm.
.include $ROOT/cells/mlseg8.spice
.include $ROOT/cells/marta_row.spice
Vdd vdd 0 {vdd}
* ---- PRE_N pin and buffer (an sl_driver: IN = PRE_N, INB tied low) ----
Vpre pre_pin 0 pwl(0.00n 0 0.40n 0 0.50n {vdd} 1.00n {vdd} 1.10n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Rpre pre_pin pren 200
XPB pren 0 preb pbx vdd 0 sl_driver
* PRE_N load of the other 15 rows: 15 precharge gates (pfet W = 2.0 L = 0.15,
* 2.15 fF each by gate charge at tt) = 32 fF, plus the PRE_N wire, 16 rows x
* 4.5 um = 72 um x 0.2 fF/um = 14 fF: 46 fF
CPRE preb 0 46f
* ---- searchline drivers, one per column ----
Vsd0 sld0p 0 pwl(0.00n 0 0.50n 0)
Vsb0 slbd0p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Rsd0 sld0p sld0 200
Rsb0 slbd0p slbd0 200
XD0 sld0 slbd0 sl0 slb0 vdd 0 sl_driver
Vsd1 sld1p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Vsb1 slbd1p 0 pwl(0.00n 0 0.50n 0)
Rsd1 sld1p sld1 200
Rsb1 slbd1p slbd1 200
XD1 sld1 slbd1 sl1 slb1 vdd 0 sl_driver
Vsd2 sld2p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Vsb2 slbd2p 0 pwl(0.00n 0 0.50n 0)
Rsd2 sld2p sld2 200
Rsb2 slbd2p slbd2 200
XD2 sld2 slbd2 sl2 slb2 vdd 0 sl_driver
Vsd3 sld3p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0)
Vsb3 slbd3p 0 pwl(0.00n 0 0.50n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Rsd3 sld3p sld3 200
Rsb3 slbd3p slbd3 200
XD3 sld3 slbd3 sl3 slb3 vdd 0 sl_driver
Vsd4 sld4p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Vsb4 slbd4p 0 pwl(0.00n 0 0.50n 0)
Rsd4 sld4p sld4 200
Rsb4 slbd4p slbd4 200
XD4 sld4 slbd4 sl4 slb4 vdd 0 sl_driver
Vsd5 sld5p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Vsb5 slbd5p 0 pwl(0.00n 0 0.50n 0)
Rsd5 sld5p sld5 200
Rsb5 slbd5p slbd5 200
XD5 sld5 slbd5 sl5 slb5 vdd 0 sl_driver
Vsd6 sld6p 0 pwl(0.00n 0 0.50n 0)
Vsb6 slbd6p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Rsd6 sld6p sld6 200
Rsb6 slbd6p slbd6 200
XD6 sld6 slbd6 sl6 slb6 vdd 0 sl_driver
Vsd7 sld7p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Vsb7 slbd7p 0 pwl(0.00n 0 0.50n 0)
Rsd7 sld7p sld7 200
Rsb7 slbd7p slbd7 200
XD7 sld7 slbd7 sl7 slb7 vdd 0 sl_driver
Vsd8 sld8p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Vsb8 slbd8p 0 pwl(0.00n 0 0.50n 0)
Rsd8 sld8p sld8 200
Rsb8 slbd8p slbd8 200
XD8 sld8 slbd8 sl8 slb8 vdd 0 sl_driver
Vsd9 sld9p 0 pwl(0.00n 0 0.50n 0)
Vsb9 slbd9p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Rsd9 sld9p sld9 200
Rsb9 slbd9p slbd9 200
XD9 sld9 slbd9 sl9 slb9 vdd 0 sl_driver
Vsd10 sld10p 0 pwl(0.00n 0 0.50n 0)
Vsb10 slbd10p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Rsd10 sld10p sld10 200
Rsb10 slbd10p slbd10 200
XD10 sld10 slbd10 sl10 slb10 vdd 0 sl_driver
Vsd11 sld11p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Vsb11 slbd11p 0 pwl(0.00n 0 0.50n 0)
Rsd11 sld11p sld11 200
Rsb11 slbd11p slbd11 200
XD11 sld11 slbd11 sl11 slb11 vdd 0 sl_driver
Vsd12 sld12p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Vsb12 slbd12p 0 pwl(0.00n 0 0.50n 0)
Rsd12 sld12p sld12 200
Rsb12 slbd12p slbd12 200
XD12 sld12 slbd12 sl12 slb12 vdd 0 sl_driver
Vsd13 sld13p 0 pwl(0.00n 0 0.50n 0)
Vsb13 slbd13p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Rsd13 sld13p sld13 200
Rsb13 slbd13p slbd13 200
XD13 sld13 slbd13 sl13 slb13 vdd 0 sl_driver
Vsd14 sld14p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0 12.20n 0 12.30n {vdd})
Vsb14 slbd14p 0 pwl(0.00n 0 0.50n 0)
Rsd14 sld14p sld14 200
Rsb14 slbd14p slbd14 200
XD14 sld14 slbd14 sl14 slb14 vdd 0 sl_driver
Vsd15 sld15p 0 pwl(0.00n 0 0.50n 0 7.20n 0 7.30n {vdd} 11.00n {vdd} 11.10n 0)
Vsb15 slbd15p 0 pwl(0.00n 0 0.50n 0 2.20n 0 2.30n {vdd} 6.00n {vdd} 6.10n 0 12.20n 0 12.30n {vdd})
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
.ic v(xr.ml)={vdd} v(match)={vdd}
.control
set num_threads=1
save v(vdd) v(pren) v(match) v(xr.ml) v(preb) v(sl15) v(slb15)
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
* run 1: the three searches, fine steps for the latency
tran 10p 17.0n 0 20p
let vd = v(vdd)[0]
let vh = 0.5*vd
let v9 = 0.9*vd
let v1 = 0.1*vd
* stored states kept through the run: every stored '1' above 0.9 VDD and '0' below 0.1 VDD
let state_err = 0
if vecmin(v(xr.xa.xc0.s1)) < v9
  let state_err = state_err + 1
end
if vecmax(v(xr.xa.xc0.s2)) > v1
  let state_err = state_err + 1
end
if vecmax(v(xr.xa.xc1.s1)) > v1
  let state_err = state_err + 1
end
if vecmin(v(xr.xa.xc1.s2)) < v9
  let state_err = state_err + 1
end
if vecmax(v(xr.xa.xc2.s1)) > v1
  let state_err = state_err + 1
end
if vecmax(v(xr.xa.xc2.s2)) > v1
  let state_err = state_err + 1
end
if vecmin(v(xr.xa.xc3.s1)) < v9
  let state_err = state_err + 1
end
if vecmax(v(xr.xa.xc3.s2)) > v1
  let state_err = state_err + 1
end
if vecmax(v(xr.xa.xc4.s1)) > v1
  let state_err = state_err + 1
end
if vecmin(v(xr.xa.xc4.s2)) < v9
  let state_err = state_err + 1
end
if vecmax(v(xr.xa.xc5.s1)) > v1
  let state_err = state_err + 1
end
if vecmin(v(xr.xa.xc5.s2)) < v9
  let state_err = state_err + 1
end
if vecmin(v(xr.xa.xc6.s1)) < v9
  let state_err = state_err + 1
end
if vecmax(v(xr.xa.xc6.s2)) > v1
  let state_err = state_err + 1
end
if vecmax(v(xr.xa.xc7.s1)) > v1
  let state_err = state_err + 1
end
if vecmax(v(xr.xa.xc7.s2)) > v1
  let state_err = state_err + 1
end
if vecmax(v(xr.xb.xc0.s1)) > v1
  let state_err = state_err + 1
end
if vecmin(v(xr.xb.xc0.s2)) < v9
  let state_err = state_err + 1
end
if vecmin(v(xr.xb.xc1.s1)) < v9
  let state_err = state_err + 1
end
if vecmax(v(xr.xb.xc1.s2)) > v1
  let state_err = state_err + 1
end
if vecmin(v(xr.xb.xc2.s1)) < v9
  let state_err = state_err + 1
end
if vecmax(v(xr.xb.xc2.s2)) > v1
  let state_err = state_err + 1
end
if vecmax(v(xr.xb.xc3.s1)) > v1
  let state_err = state_err + 1
end
if vecmax(v(xr.xb.xc3.s2)) > v1
  let state_err = state_err + 1
end
if vecmax(v(xr.xb.xc4.s1)) > v1
  let state_err = state_err + 1
end
if vecmin(v(xr.xb.xc4.s2)) < v9
  let state_err = state_err + 1
end
if vecmin(v(xr.xb.xc5.s1)) < v9
  let state_err = state_err + 1
end
if vecmax(v(xr.xb.xc5.s2)) > v1
  let state_err = state_err + 1
end
if vecmax(v(xr.xb.xc6.s1)) > v1
  let state_err = state_err + 1
end
if vecmin(v(xr.xb.xc6.s2)) < v9
  let state_err = state_err + 1
end
if vecmin(v(xr.xb.xc7.s1)) < v9
  let state_err = state_err + 1
end
if vecmax(v(xr.xb.xc7.s2)) > v1
  let state_err = state_err + 1
end
echo "state_err = $&state_err"
* PRE_N falling edges at the pin (cycle 2, cycle 3) and rising (cycle 2)
let tf2 = 1
let tf3 = 1
let tr2p = 1
meas tran tf2 when v(pren)=$&vh fall=2
meas tran tf3 when v(pren)=$&vh fall=3
meas tran tr2p when v(pren)=$&vh rise=3
* (a) miss after miss: MATCH rises above 0.9 VDD, then falls below 0.1 VDD
let ta_up = 1
let ta_dn = 1
meas tran ta_up when v(match)=$&v9 rise=1 from=$&tf2
meas tran ta_dn when v(match)=$&v1 fall=1 from=$&ta_up
let lat_a = 99e-9
if (ta_up < tf3) & (ta_dn < tf3)
  let lat_a = ta_dn - tf2
end
* (b) hit after miss: MATCH above 0.9 VDD, held to the end of the cycle
let tc3end = tf3 + 5.0e-9
let tb_up = 1
meas tran tb_up when v(match)=$&v9 rise=1 from=$&tf3
let mb_min = 0
if tb_up < tc3end
  meas tran mb_min min v(match) from=$&tb_up to=$&tc3end
end
let lat_b = 99e-9
if (tb_up < tc3end) & (mb_min > v9)
  let lat_b = tb_up - tf3
end
let lat = lat_a
if lat_b > lat_a
  let lat = lat_b
end
if state_err > 0
  let lat = 99e-9
end
let latency_ns = lat*1e9
let miss_ns = lat_a*1e9
let hit_ns = lat_b*1e9
echo "latency_ns = $&latency_ns"
echo "miss_ns = $&miss_ns"
echo "hit_ns = $&hit_ns"
* parts: precharge (PRE_N falling to ML above 0.9 VDD, cycle 2) and
* evaluation (PRE_N rising to MATCH below 0.1 VDD, cycle 2)
let tml = 1
meas tran tml when v(xr.ml)=$&v9 rise=1 from=$&tf2
let pre_ns = (tml - tf2)*1e9
let eval_ns = (ta_dn - tr2p)*1e9
echo "precharge_ns = $&pre_ns"
echo "eval_ns = $&eval_ns"
* PRE_N buffer (pin falling to PRE_N at the precharge gates, 50 %) and SL driver
* (pin rising to SL15 at 50 %), cycle 2
let tpb = 1
let tsl = 1
meas tran tpb when v(preb)=$&vh fall=1 from=$&tf2
meas tran tsl when v(sl15)=$&vh rise=1 from=$&tr2p
let prebuf_ns = (tpb - tf2)*1e9
let sldrv_ns = (tsl - tr2p)*1e9
echo "prebuf_ns = $&prebuf_ns"
echo "sldrv_ns = $&sldrv_ns"
let ths = tf3 + 3e-9
set ths_v = "$&ths"
set v9_v = "$&v9"
* run 2: the same searches, then the hit stalled with PRE_N high for 10 us;
* MATCH must stay above 0.9 VDD (coarse steps: only the slow droop is measured)
tran 10p 10016.0n 0 2n
let tend = 0
let tend = 10016.0e-9
let mh = 0
let mlh = 0
meas tran mh min v(match) from=$ths_v to=$&tend
meas tran mlh min v(xr.ml) from=$ths_v to=$&tend
let hold_ok = 0
if mh > $v9_v
  let hold_ok = 1
end
echo "hold_ok = $&hold_ok"
echo "hold_ml_min_v = $&mlh"
.endc
.end
