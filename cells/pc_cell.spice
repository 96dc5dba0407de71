* pc_cell: PMOS-coupled ternary storage cell with a 4T NOR compare (14T).
* Ports: BL1 BL2 WL SRC1 SRC2 SL SLB ML VDD VSS
*
* Half k (k = 1, 2): storage node Sk on bitline BLk through the access NMOS,
* complement SkB.
*   driver    Sk  -> SRCk (gate SkB): the only device on the floating SRCk (DR-1)
*   pull-down SkB -> VSS  (gate Sk)
*   pull-up   SkB -> VDD  (gate Sk), long L: the SkB inverter trips low (DR-2)
*   coupling  Sk  -> S(other)B (gate SkB), long L: Sk is held high only while
*             the other half stores 0, so the (1,1) state cannot be held
* Compare: (SL over S1) and (SLB over S2) stacks from ML to VSS.
* Encoding (S1, S2): 0 = (1, 0); 1 = (0, 1); X = (0, 0).
*
* WRITE1 mechanism: SRCk floats (its switch opens; only a weak foot in the
* write driver bounds it), BLk = VDD and WL is boosted above VDD (wl_driver).
* Sk climbs through the access to above the SkB trip, the driver's I*R drop
* keeps SRCk, on which the column's unselected zeros ride, well below it,
* and the coupling PMOS completes the '1'. The nfet_01v8 threshold falls with
* L in this kit (ss, 0 C: 0.80 V at L = 0.15, 0.65 V at 0.5, 0.61 V at 1.0),
* which sets the pull-down and driver lengths.
*
* Junction areas: contacted diffusion 0.29 um long, as = ad = W*0.29 and
* ps = pd = 2*(W + 0.29); shared diffusion inside a compare stack 0.14 um.
.subckt pc_cell BL1 BL2 WL SRC1 SRC2 SL SLB ML VDD VSS
* ---- half 1 ----
* access: 13x the driver's W/L so the passed '1' lifts S1 above the trip
* while SRC1 stays low (DR-2); read stability comes from the VDD - Vtn read
* wordline, not from a weak access
XMA1 BL1 WL S1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* driver: L = 1.0 um makes it weak, the I*R drop that keeps SRC1 below the
* unselected cells' trip during WRITE1; longer (2 um) left a slow read
XMD1 S1 S1B SRC1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-down of S1B: L = 0.5 um for a lower Vt (0.65 V at ss, cold); W = 1.26
* so that the boosted '1' (about 0.75 V at fs, 1.6 V, 0 C) flips SkB within
* 2.5 ns (3.3 ns at most in 40 mismatch samples; 3.2 ns with W = 0.84)
XMN1 S1B S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* pull-up of S1B: L = 0.5 um (DR-9's shortest) puts the trip at 0.57 to
* 0.70 V, low enough for the boosted WRITE1 '1' and high enough for 0.3 V of
* rider margin; it brings S1B back to 0.9 VDD within a WRITE0 cycle
XMP1 S1B S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* coupling PMOS: L = 0.5 um, off in mask with VDD across it (DR-9); still
* strong enough to finish the '1' after the flip within the WRITE1 budget
XMC1 S1 S1B S2B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- half 2: the mirror of half 1 ----
XMA2 BL2 WL S2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD2 S2 S2B SRC2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 S2B S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 S2B S2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC2 S2 S2B S1B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- 4T NOR compare ----
* searchline device on the ML side, so ML sees the same junction in every
* stored state; W = 0.65 um: one stack discharges the 16-cell ML well inside
* the 0.9 ns budget of the one-symbol miss
XMS1 ML SL N1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.09 pd=1.88 ps=0.93
* storage-gated device to VSS, same width as the searchline device
XMK1 N1 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.09 as=0.19 pd=0.93 ps=1.88
XMS2 ML SLB N2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.09 pd=1.88 ps=0.93
XMK2 N2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.09 as=0.19 pd=0.93 ps=1.88
.ends pc_cell
