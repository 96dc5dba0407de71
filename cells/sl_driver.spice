* sl_driver: searchline driver pair for one column of the MARTA array.
* Ports: IN INB SL SLB VDD VSS
*   IN  -> SL  (key bit '1' or care, non-inverting)
*   INB -> SLB (key bit '0', non-inverting)
* Each side is a two-stage tapered inverter chain. Load per searchline:
* 16 compare gates (nfet W = 0.65 L = 0.15, 0.64 fF each by gate charge at
* tt, worst stored state) plus 72 um of column wire at 0.2 fF/um (14 fF),
* 24 fF. Stage 2 sees about 5x its input capacitance, stage 1 about 3x, so
* SL settles well inside the 0.4 ns budget at ss, 1.6 V, 0 C. The same cell
* serves as the PRE_N buffer (IN = PRE_N, INB tied low; 16 precharge gates of
* 2.15 fF plus 14 fF of wire, 48 fF), which sets the stage-2 width.
* Junction areas: contacted diffusion 0.29 um long, as = ad = W*0.29,
* ps = pd = 2*(W + 0.29).
.subckt sl_driver IN INB SL SLB VDD VSS
* ---- SL side ----
* stage 1: small input load (about 2 fF) for the pin or the address logic;
* P/N = 2 for a balanced edge
XN1A NA IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1A NA IN  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 2: 3x stage 1; the PMOS raises SL (the compare edge of the miss),
* so it is 2x the NMOS to make the rising edge as fast as the falling one
XN2A SL  NA  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2A SL  NA  VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ---- SLB side: the same chain ----
XN1B NB INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1B NB INB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2B SLB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2B SLB NB VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends sl_driver
