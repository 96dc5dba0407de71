* bl_read: bitline precharge and single-ended read for one bitline.
* Ports: BLPRE_N BL Q VDD VSS
*
* BLPRE_N low precharges BL to VDD. A cell storing 0 pulls BL down through
* the read inverter's trip (BL -> RB), which lies near VDD/2; the output
* inverter gives Q = the stored Sk (BL stays high for Sk = 1, falls for 0).
* A weak keeper PMOS, gated by RB, holds a precharged BL that reads '1'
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
* The NMOS gives the timed edge (a '0' read)
XQN Q RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output PMOS: Q rises during the bitline precharge, off the access path; off
* in idle with VDD across it (Q low), so L = 0.25 (half the drive of
* L = 0.15, leakage below 0.01 nA at ff, 85 C)
XQP Q RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* keeper: W/L = 0.42/4 makes it weak, so a '0' read at ss with the wordline
* at its read level still wins (access 7.6 ns at ss, 0 C, with it), yet it
* is far above the column's access leakage at ff, 1.95 V, 85 C (the bitline
* droops about 5 mV/us without it, so a read of 100 us or more would fail)
XKP BL RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bl_read
