* write_driver: column write driver with the two SRC float switches.
* Ports: WE0 WE1 RD D1 D2 BL1 BL2 SRC1 SRC2 VDD VSS
*
* Per half k (j = the other half):
*   hik = WE1 & Dk & !Dj    (D1 = D2 = 1 is refused: both halves stay at 0,
*                            so the word is written as mask)
*   BLk: to VDD while hik; released while RD; else pulled to 0 (idle, WE0,
*        and WE1 with Dk = 0). WE0 needs no gate of its own here: the
*        bitlines are at the WRITE0 level whenever neither hik nor RD holds.
*   SRCk: NMOS switch to VSS, off only while hik (SRCk floats for WRITE1),
*         with an always-on weak foot that bounds it while floated.
* Gate chain: hikn = NAND3(WE1, Dk, !Dj); hik = INV(hikn);
*   pukn = INV(hik) drives the BL pull-up and the SRC switch;
*   pdk  = NOR2(hik, RD) drives the BL pull-down. pukn and pdk are both two
*   stages after hikn, so the pull-up and pull-down hand over together when
*   WRITE1 starts; at its end pdk rises slowly (weak NOR PMOS), so that the
*   bitline falls more slowly.
* Logic devices: NMOS 0.42/0.15, PMOS 0.84/0.15 unless stated; series
* stacks share 0.14 um diffusion inside the stack.
* Junction areas: contacted diffusion 0.29 um long, as = ad = W*0.29,
* ps = pd = 2*(W + 0.29); shared diffusion in a stack 0.14 um.
.subckt write_driver WE0 WE1 RD D1 D2 BL1 BL2 SRC1 SRC2 VDD VSS
* ---- data inverters: D1N, D2N ----
XI1P D1N D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N D1N D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P D2N D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N D2N D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- half 1 ----
* H1N = NAND3(WE1, D1, D2N): three series NMOS at 3x width for the stack
XA1P1 H1N WE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA1P2 H1N D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA1P3 H1N D2N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA1N1 H1N WE1 A1X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.18 pd=3.1 ps=1.54
XA1N2 A1X D1 A1Y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 as=0.18 pd=1.54 ps=1.54
XA1N3 A1Y D2N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 as=0.37 pd=1.54 ps=3.1
* stack-node pull-ups: each inner node of the stack is taken to VDD while
* the device below it is off, so that no falling data or WE1 edge can
* couple a cut-off node below ground (0.2 to 0.3 V measured without them,
* which left the device above with VDD plus that dip across it for 100 ns
* and more). Each is on only while its gate's NMOS is off, so they draw no
* current; 0.42/0.15, since a 0.5 um pull-up let a rising data edge kick its
* node 0.26 V above VDD (2.21 V at fs, 1.95 V) before the NMOS below took over
XA1K1 A1X D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA1K2 A1Y D2N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* H1 = INV(H1N): drives the NOR and the next inverter, 2x. The PMOS is off
* in idle with VDD across it (H1 low): 2.2/0.18 drives as a 1.68/0.15 at ss
* and leaks 1.5 nA at ff, 85 C instead of 75 nA
XB1P H1 H1N VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.18 ad=0.64 as=0.64 pd=4.98 ps=4.98
XB1N H1 H1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* PU1N = INV(H1): drives the 3.5 um BL pull-up and the 2 um SRC switch gates
XC1P PU1N H1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1N PU1N H1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PD1 = NOR2(H1, RD): drives the 2 um BL pull-down gate. The series PMOS are
* 0.42/0.15, far weaker than a balanced NOR, so that PD1 rises slowly and the
* bitline falls in 0.14 ns instead of 0.07 ns at the end of a WRITE1 or a
* read (ff, 85 C, 1.95 V). The faster fall kicked bl_read's RB 0.09 V below
* ground (now 0.06 V) and rang its output stage. The bitline is then
* floated for a moment after the pull-up turns off, which is harmless: WL
* is already low
XD1P1 D1M RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.70 ps=1.42
XD1P2 PD1 H1 D1M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.70
XD1N1 PD1 H1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD1N2 PD1 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* BL1 pull-up: raises the bitline (about 40 fF: 16 drawn cells' wire and
* access junctions, the periphery stub and the read buffer) and feeds the write
* current of the selected access (W/L 5.6) with little drop (WRITE1 speed).
* Off in idle with VDD across it (BL1 held at 0): 3.5/0.18 leaks 1 nA at
* ff, 85 C instead of 130 nA for a 3.0/0.15 and has 0.85 of its drive at
* ss, which leaves WRITE1 as it was; 4.0 um gave no faster flip, and its
* larger drain slowed the read by 50 ps
XO1P BL1 PU1N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=1.02 as=1.02 pd=7.58 ps=7.58
* BL1 pull-down: 2.4x the cell access, so the bitline stays near 0 while
* WRITE0 pulls a stored '1' down through the access
XO1N BL1 PD1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SRC1 float switch: holds SRC1 at 0 in hold and read (the read current of
* one cell is a few uA) and pulls it below 0.1 VDD within a few 100 ps after
* a WRITE1; off only while H1. Its junction adds little to SRC1: the riding
* cells' storage nodes dominate that capacitance
XS1N SRC1 PU1N VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- half 2: the mirror of half 1 ----
XA2P1 H2N WE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA2P2 H2N D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA2P3 H2N D1N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA2N1 H2N WE1 A2X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.18 pd=3.1 ps=1.54
XA2N2 A2X D2 A2Y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 as=0.18 pd=1.54 ps=1.54
XA2N3 A2Y D1N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 as=0.37 pd=1.54 ps=3.1
* stack-node pull-ups, as in half 1
XA2K1 A2X D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA2K2 A2Y D1N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2P H2 H2N VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.18 ad=0.64 as=0.64 pd=4.98 ps=4.98
XB2N H2 H2N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XC2P PU2N H2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2N PU2N H2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PD2's series PMOS: 0.42/0.15, as in half 1
XD2P1 D2M RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.70 ps=1.42
XD2P2 PD2 H2 D2M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.70
XD2N1 PD2 H2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD2N2 PD2 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO2P BL2 PU2N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=1.02 as=1.02 pd=7.58 ps=7.58
XO2N BL2 PD2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2N SRC2 PU2N VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SRC feet: always on, weak (0.42/1.0, about the cell driver's size), so a
* floated SRCk is bounded: with few riders it can no longer charge up to
* the selected node, and it settles at about half of it (0.3 V below the
* riders' trip at every corner); with many riders the riders hold it lower
XF1 SRC1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF2 SRC2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends write_driver
