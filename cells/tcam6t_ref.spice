* tcam6t_ref: 6T-based ternary cell, a bench reference only (the leakage
* stretch row compares the PC cell against it).
* Ports: BL1 BL1B BL2 BL2B WL SL SLB ML VDD VSS
*
* Two conventional 6T SRAM cells, true nodes D1, D2 and complements D1B,
* D2B, plus the same 4T NOR compare as pc_cell, gated by the true nodes.
* Encoding (D1, D2) as pc_cell's: 0 = (1, 0); 1 = (0, 1); X = (0, 0).
* The 6T cells can also hold (1, 1); the write path never writes it.
*
* Sizes: driver/access W ratio = 2, as a read-stable 6T cell has. Every
* device takes pc_cell's length where the topology has a like device, so
* that the leakage ratio measures the topology, not the lengths:
*   access           0.84/0.15 (pc_cell's access)
*   driver of Dk     1.68/1.0  (pc_cell's Sk driver length)
*   driver of DkB    1.68/0.5  (pc_cell's SkB pull-down length)
*   pull-up of Dk    0.42/0.5  (pc_cell's coupling PMOS, here on VDD)
*   pull-up of DkB   0.42/0.5  (pc_cell's SkB pull-up)
*   compare stacks   identical
* With such long drivers the cell is not read-stable at a full-VDD
* wordline; it would need MARTA's VDD - Vtn read level. It is a leakage
* reference only. tcam6t_min is the conventional minimum-length cell.
*
* Junction areas: contacted diffusion 0.29 um long, as = ad = W*0.29 and
* ps = pd = 2*(W + 0.29); shared diffusion inside a compare stack 0.14 um.
.subckt tcam6t_ref BL1 BL1B BL2 BL2B WL SL SLB ML VDD VSS
* ---- 6T cell 1 ----
* access devices: same size as pc_cell's access
XMA1 BL1 WL D1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMA1B BL1B WL D1B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drivers: W = 2 x access, pc_cell's lengths
XMD1 D1 D1B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1.0 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMD1B D1B D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
* pull-ups: pc_cell's PMOS sizes
XMP1 D1 D1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1B D1B D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- 6T cell 2: the same ----
XMA2 BL2 WL D2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMA2B BL2B WL D2B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD2 D2 D2B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1.0 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMD2B D2B D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP2 D2 D2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2B D2B D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- 4T NOR compare: pc_cell's, device for device ----
XMS1 ML SL N1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.09 pd=1.88 ps=0.93
XMK1 N1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.09 as=0.19 pd=0.93 ps=1.88
XMS2 ML SLB N2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.09 pd=1.88 ps=0.93
XMK2 N2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.09 as=0.19 pd=0.93 ps=1.88
.ends tcam6t_ref
