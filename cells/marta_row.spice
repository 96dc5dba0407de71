* marta_row: one 16-symbol MARTA word: two mlseg8 segments in series on one
* matchline. Segment A (symbols 0..7) precharges and senses ML; segment B
* (symbols 8..15) has PRE_N tied to VDD and SAE to VSS, so its precharge and
* sense amplifier are held off; its output (MATCHB) is unused.
* Ports (100): for each symbol k = 0..15, in order: BL1_k BL2_k SRC1_k SRC2_k
* SL_k SLB_k; then WL PRE_N MATCH VDD. The matchline is the inner node ML.
* VSS is the global ground node 0, not a port, to keep a call at 100 nodes.
* Measured with ngspice 45: on a call of 100 or 101 nodes, a node in the
* 100th place named like a .param (vdd) is not connected: ngspice makes a stray node
* '{vdd}' (at the top level) or 'X.{vdd}' (inside a subcircuit) in its place,
* and the row's supply floats. So the caller must give the supply as a node
* named apart from any parameter (e.g. vrow, joined to vdd by a zero-volt
* source); a formal port named VDD in a wrapping subcircuit fails the same
* way. (A 105-port subcircuit of resistors with plain node names connects.)
* Column wires (BL, SRC, SL, SLB) belong to the array or the bench.
.subckt marta_row
+ BL1_0 BL2_0 SRC1_0 SRC2_0 SL_0 SLB_0
+ BL1_1 BL2_1 SRC1_1 SRC2_1 SL_1 SLB_1
+ BL1_2 BL2_2 SRC1_2 SRC2_2 SL_2 SLB_2
+ BL1_3 BL2_3 SRC1_3 SRC2_3 SL_3 SLB_3
+ BL1_4 BL2_4 SRC1_4 SRC2_4 SL_4 SLB_4
+ BL1_5 BL2_5 SRC1_5 SRC2_5 SL_5 SLB_5
+ BL1_6 BL2_6 SRC1_6 SRC2_6 SL_6 SLB_6
+ BL1_7 BL2_7 SRC1_7 SRC2_7 SL_7 SLB_7
+ BL1_8 BL2_8 SRC1_8 SRC2_8 SL_8 SLB_8
+ BL1_9 BL2_9 SRC1_9 SRC2_9 SL_9 SLB_9
+ BL1_10 BL2_10 SRC1_10 SRC2_10 SL_10 SLB_10
+ BL1_11 BL2_11 SRC1_11 SRC2_11 SL_11 SLB_11
+ BL1_12 BL2_12 SRC1_12 SRC2_12 SL_12 SLB_12
+ BL1_13 BL2_13 SRC1_13 SRC2_13 SL_13 SLB_13
+ BL1_14 BL2_14 SRC1_14 SRC2_14 SL_14 SLB_14
+ BL1_15 BL2_15 SRC1_15 SRC2_15 SL_15 SLB_15
+ WL PRE_N MATCH VDD
XA
+ BL1_0 BL2_0 SRC1_0 SRC2_0 SL_0 SLB_0
+ BL1_1 BL2_1 SRC1_1 SRC2_1 SL_1 SLB_1
+ BL1_2 BL2_2 SRC1_2 SRC2_2 SL_2 SLB_2
+ BL1_3 BL2_3 SRC1_3 SRC2_3 SL_3 SLB_3
+ BL1_4 BL2_4 SRC1_4 SRC2_4 SL_4 SLB_4
+ BL1_5 BL2_5 SRC1_5 SRC2_5 SL_5 SLB_5
+ BL1_6 BL2_6 SRC1_6 SRC2_6 SL_6 SLB_6
+ BL1_7 BL2_7 SRC1_7 SRC2_7 SL_7 SLB_7
+ WL PRE_N ML MATCH VDD VDD 0 mlseg8
XB
+ BL1_8 BL2_8 SRC1_8 SRC2_8 SL_8 SLB_8
+ BL1_9 BL2_9 SRC1_9 SRC2_9 SL_9 SLB_9
+ BL1_10 BL2_10 SRC1_10 SRC2_10 SL_10 SLB_10
+ BL1_11 BL2_11 SRC1_11 SRC2_11 SL_11 SLB_11
+ BL1_12 BL2_12 SRC1_12 SRC2_12 SL_12 SLB_12
+ BL1_13 BL2_13 SRC1_13 SRC2_13 SL_13 SLB_13
+ BL1_14 BL2_14 SRC1_14 SRC2_14 SL_14 SLB_14
+ BL1_15 BL2_15 SRC1_15 SRC2_15 SL_15 SLB_15
+ WL VDD ML MATCHB 0 VDD 0 mlseg8
.ends marta_row
