* bl_read: bitline precharge and single-ended read for one bitline.
* Ports: BLPRE_N BL Q VDD VSS
*
* BLPRE_N low precharges BL to VDD. A cell storing 0 pulls BL down through
* the read inverter's trip (BL -> RB), which lies near VDD/2; the output
* inverter gives Q = the stored Sk (BL stays high for Sk = 1, falls for 0).
* A weak keeper, switched by RB, holds a precharged BL that reads '1'
* against the column's access leakage over a long (slow tester) read; it is
* much weaker than a cell pulling its '0' at ss with the read-level wordline,
* and turns off as RB rises.
* Junction areas: contacted diffusion 0.29 um long, as = ad = W*0.29,
* ps = pd = 2*(W + 0.29).
.subckt bl_read BLPRE_N BL Q VDD VSS
* precharge: about 40 fF of bitline (16 extracted cells and 38 um into the
* strip) to VDD inside the read bench's 2 ns precharge slot at
* ss. Off in idle with VDD across it (BL held at 0), so L = 0.2: 0.13 nA at
* ff, 85 C instead of 50 nA, with 0.63 of the drive of a 1.0/0.15, still
* ample; a wider device only added drain capacitance to the read
XPRE BL BLPRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* read inverter: the wide PMOS against a narrow, long NMOS puts the trip
* near VDD/2, not above it: 0.91 to 0.99 V at tt, 1.8 V, and 0.72 to 0.95 V
* at 1.6 V (sf, 0 C to fs, 85 C), from the read bench's replica. A '1'
* bitline that its neighbour's '0' read couples down must stay above it
* (the read bench's margin1_v)
XRP RB BL VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN RB BL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output inverter: Q = NOT RB; drives the tester's pad buffer (next stage).
* The NMOS gives the timed edge (a '0' read). L = 0.25: at 0.15 the fast
* fall of Q at the end of a read rang with the next stage's rise, Q to
* -0.17 V and 2.22 V between Q and the buffer's output (ff, 0 C, 1.95 V,
* stress bench); at 0.25 it is 2.13 V and the '0' read is no later
XQN Q RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output PMOS: Q rises during the bitline precharge, off the access path; off
* in idle with VDD across it (Q low), so L = 0.25 (half the drive of
* L = 0.15, leakage below 0.01 nA at ff, 85 C)
XQP Q RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* keeper: a weak pull-up to VDD while RB is low, so that a '1' bitline holds
* against the column's access leakage over a long (slow tester) read (the
* bitline droops about 5 mV/us without it at ff, 1.95 V, 85 C, so a read of
* 100 us or more would fail), while a '0' read at ss with the wordline at
* its read level still wins (access 8.5 ns at ss, 0 C, read bench).
* Its weakness sits in XKL, whose gate is on VSS, and only the short XKS is
* switched by RB. A single 0.42/4 device gated by RB coupled RB to the
* bitline through 14 fF of gate: a '1' bitline pulled down by its
* neighbour's '0' read left RB 4 mV below ground for 4 ns, past the 1.95 V
* rating across the output inverter at a 1.95 V supply. XKL is placed on
* the VDD side so that KX never floats (on the bitline side KX was cut off
* in idle and jumped to -6 V in the stress bench as XKS turned on)
* weak part: 0.42/4, always on, the former keeper's size
XKL KX VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 ad=0.06 as=0.12 pd=0.70 ps=1.42
* switch: L = 0.25, so that it leaks 0.05 nA at ff, 1.95 V, 85 C with VDD
* across it in idle (RB high, BL low), and puts 0.9 fF of gate on RB
XKS BL RB KX VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.06 pd=1.42 ps=0.70
.ends bl_read
