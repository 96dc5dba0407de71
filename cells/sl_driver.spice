* sl_driver: searchline driver pair for one column of the MARTA array.
* Ports: IN INB SL SLB VDD VSS
*   IN  -> SL  (key bit '1' or care, non-inverting)
*   INB -> SLB (key bit '0', non-inverting)
* Each side is a two-stage tapered inverter chain. Load per searchline:
* 16 compare gates (nfet W = 0.65 L = 0.15, 0.64 fF each by gate charge at
* tt, worst stored state), the column wire that the extracted cells carry
* (1.42 fF a cell, 23 fF) and about 2 fF from the driver to the array's
* edge (estimate), 35 fF. The chain was tapered for a 24 fF first estimate
* (stage 2 about 5x its input capacitance, stage 1 about 3x). The same cell
* serves as the PRE_N buffer (IN = PRE_N, INB tied low; 16 precharge gates of
* 2.15 fF plus 108 um of spine at 0.2 fF/um, 56 fF), which sets the stage-2
* width.
* In idle both outputs are low, so the stage-2 PMOS are off with VDD across
* them. They are 0.18 um long: at ff, 1.95 V, 85 C a pfet_01v8 of this
* width leaks 0.13 nA/um at L = 0.18 against 35-45 nA/um at L = 0.15, and
* the wider device keeps the drive of the old 3.0/0.15 at ss.
* Junction areas: contacted diffusion 0.29 um long, as = ad = W*0.29,
* ps = pd = 2*(W + 0.29).
.subckt sl_driver IN INB SL SLB VDD VSS
* ---- SL side ----
* stage 1: small input load (about 3 fF) for the pin or the address logic;
* 1.4x the first cut, for the longer stage-2 PMOS gate; P/N = 2
XN1A NA IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
XP1A NA IN  VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
* stage 2 NMOS: 3x stage 1 of the first cut; on in idle (SL held at 0)
XN2A SL  NA  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stage 2 PMOS: raises SL, the compare edge of the miss; 4.0/0.18 drives as
* the 3.0/0.15 did at ss and is off in idle, so its length cuts the leakage
XP2A SL  NA  VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- SLB side: the same chain ----
XN1B NB INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
XP1B NB INB VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
XN2B SLB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2B SLB NB VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sl_driver
