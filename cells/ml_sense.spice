* ml_sense: matchline precharge, keeper and sense amplifier of one MARTA word.
* Ports: PRE_N ML MATCH SAE VDD VSS
*   PRE_N low : ML precharged to VDD (also the idle state, so ML never
*               floats into the SA while idle, DR-5)
*   PRE_N high: evaluate; one conducting compare stack pulls ML low (miss)
*   MATCH = 1 on a hit (ML stays high), 0 on a miss.
*   SAE high enables the sense amplifier. The second segment of a word ties
*   SAE low (and PRE_N high): its SA foot opens, SAO is held at VDD, so the
*   keeper is off and the SA draws no current; only its gates load ML.
* ML load of a 16-cell word: 32 compare drains, 96 um of wire (19 fF) and two
* SA inputs (the second segment's precharge is off but its SA stays on ML).
* SA trip, measured by a DC sweep of the SA inverter: 0.92 V at tt
* (0.51 VDD); 0.80 V at ss, 0 C; 0.77 V at sf, 85 C; 0.88 V at fs, 0 C;
* 1.07 V at ff (35-50 mV below the first cut's 0.15 um PMOS). The nfet's high Vt
* at ss (0.8 V at L = 0.15) keeps any inverter's trip near mid-rail; the
* stacked pull-down buys 0.04 to 0.08 V over a single device.
* Junction areas: contacted diffusion 0.29 um long, as = ad = W*0.29,
* ps = pd = 2*(W + 0.29); shared diffusion in the stack 0.14 um.
.subckt ml_sense PRE_N ML MATCH SAE VDD VSS
* precharge: W = 2 um takes the matchline from 0 to 0.9 VDD in 0.75 ns at ss,
* 1.6 V, 0 C, PRE_N buffer included (budget 0.2 + 0.8 ns)
XMPRE ML PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeper: on while SAO is low (hit). Without it a stalled hit's ML drifts to
* 0.91 V within 1 ms at sf, 1.6 V, 85 C (compare-stack leakage, SA trip near
* 0.7-0.9 V); with it ML stays at 1.55 V and recovers to VDD. L = 2 um keeps
* it weak: both segments' keepers together cost the miss 0.11 ns at sf,
* 85 C, and every miss still completes at every corner; it turns off once
* the SA flips
XMKP ML SAO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
* SA inverter, skewed to trip high: a wide PMOS against two minimum NMOS in
* series, so a falling ML is caught early while the trip stays well above the
* hit word's charge-sharing droop (ML at least 1.44 V at 1.6 V). The PMOS is
* off in idle with VDD across it (ML high, SAO low), so L = 0.18: 1.4 nA at
* ff, 85 C against 71 nA for the first cut's 1.5/0.15. Its higher threshold
* lowers the trip by 35-50 mV and costs the miss 70 ps at ss; 2.0 um is as
* wide as the drawn segment's two fingers go under the n-tap
XSAP SAO ML VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSAN1 SAO ML NSA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.70
XSAN2 NSA ML NSF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.70 ps=0.70
* SA foot: enable, 2x the stack devices so that it adds little to the
* pull-down's resistance (it only raises the trip slightly)
XSAF NSF SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.12 ps=2.26
* SAO hold-high when the SA is disabled (SAE low), which keeps the keeper
* off; minimum width, L = 1 um: it only holds SAO against leakage, and while
* enabled it is off with VDD across it on a hit
XSAH SAO SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output inverter: MATCH = not SAO; the NMOS pulls MATCH low on a miss, the
* latency edge, and drives a pin or encoder input of a few fF. It shares its
* gate line with the output PMOS in the drawn segment, so it takes the same
* L = 0.18 (0.89 of the drive of a 0.84/0.15 at ss; a wider one breaks the
* drawn segment's poly contact spacing)
XOUN MATCH SAO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
* output PMOS: the hit edge. It is off with VDD across it in the held-off
* second segment (SAO high, MATCHB low), so 1.7/0.18 keeps the drive of a
* 1.26/0.15 (P/N = 1.5) at ss with 1.5 nA of leakage at ff, 85 C
XOUP MATCH SAO VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.18 ad=0.49 as=0.49 pd=3.98 ps=3.98
.ends ml_sense
