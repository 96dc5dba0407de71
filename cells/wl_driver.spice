* wl_driver: interlocked wordline driver with a source-follower read level.
* Ports: WL_IN RD WE0 WE1 WL VDD VSS
*
* DR-3 interlock:
*   WRN = NOT(WL_IN & (WE0 | WE1)): PMOS pull-up, WL to VDD
*   ENN = NAND2(WL_IN, WE0 | WE1 | RD): WL pull-down gate, WL held at 0
*     unless enabled; RG = INV(ENN): gate of the read-level follower
*   In a read only the follower drives WL (to the read level); in a write the
*   follower gives the first part of the rise and the PMOS takes WL to VDD.
* Read level: an NMOS from VDD, gate at VDD while reading, source on WL,
* body tied to its source (isolated p-well in deep n-well): no body effect,
* so WL = VDD - Vt(L) - a small subthreshold term set by the bleed. L = 1.0
* gives this kit's lowest nfet Vt (ss 0 C: 0.61 V against 0.80 V at 0.15),
* for the access overdrive that DR-4 asks at ss and sf, 1.6 V, 0 C.
* Bleed: a long NMOS from WL to VSS, on while RD is high, fixes the level so
* that it cannot creep towards VDD at ff (DR-4).
* WRITE1 assist: a WRITE1 passes the '1' through the access NMOS, whose
* source-follower level at 1.6 V, slow NMOS, 0 C sits at the SkB inverter's
* trip, so the write needs WL above VDD there (about 1.80 V at fs, 0 C). No
* terminal pair of a 1.8 V device may see more than 1.95 V, so WL is held
* at a target instead of kicked by a fixed share of VDD:
*   XA = NAND2(WL_IN, WE1), BA = INV(XA), BD = BA through four slow stages
*   BOFN = NAND2(BA, BD): the boost window, once WL has reached VDD
*   a replica of the access device (gate WL) over a long NMOS (gate WL)
*     gives RS, which depends on WL and the NMOS threshold only
*   the plate regulator: a pull-up current set by WL alone (XPU, mirrored)
*     against a sink on RS (XPN); they balance at the target, so the plate
*     settles without ripple; the target rises about 0.27 V/V with VDD
*   TR2: a smaller replica of that balance, high while WL is below
*     the target
*   Q latches at the window's start if TR2 is high (WL = VDD is short of
*     the target); only then is the pull-up released (WRN also needs QB)
*     and the plate BST left to the regulator
* With VDD above the target the latch stays clear, the pull-up holds WL at
* VDD and nothing floats. The target follows the NMOS threshold (1.6 V,
* nominal: 1.84 V at fs, 0 C, 1.76 V at fs, 85 C and at tt, 0 C), so it
* falls with temperature about as the flip's need does.
* A write with WE0 and a read are never boosted.
* Load: 16 cells x 2 access gates (W 0.84, L 0.15) plus 19 fF of wire.
* Junction areas: contacted diffusion 0.29 um long, as = ad = W*0.29,
* ps = pd = 2*(W + 0.29); shared diffusion in a stack 0.14 um.
.subckt wl_driver WL_IN RD WE0 WE1 WL VDD VSS
* WRN = NOT(WL_IN & QB & (WE0 | WE1)), one gate on the mode pins as ENN
* below: with both, WL starts to rise 0.06 ns sooner than through a NOR and
* an inverter (ss, 0 C), which the WRITE0 needs within its 2.0 ns cycle
* under mismatch. Drives the 2.0 um pull-up gate; the NMOS stack at 3x
XG1 WRN WL_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XG5 WRN QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* mode pins' PMOS in series, 1.68 as XG1: only they hold WRN high in a read
XG2 WRN WE1 G2X VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.24 pd=3.94 ps=1.96
XG7 G2X WE0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=1.96 ps=3.94
XG3 WRN WE0 G3X VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.35 pd=5.62 ps=2.8
XG8 WRN WE1 G3X VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.35 pd=5.62 ps=2.8
XG4 G3X QB G4X VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.35 as=0.35 pd=2.8 ps=2.8
XG6 G4X WL_IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.35 as=0.73 pd=2.8 ps=5.62
* stack-node pull-ups: WL_IN falls on its own in a read or WRITE0 and the
* mode pin in another row's write, so a cut-off inner node of this stack was coupled
* 0.17 to 0.24 V below ground, which left the device above with VDD plus that
* dip across it for 100 ns and more. Both inner nodes are held at VDD while
* WL_IN is low; with WL_IN high they are either grounded or, with QB low in
* a boost, tied to WRN through the mode pin's device. On only while WL_IN is low,
* so they draw no current in idle; 0.42/0.15, since a 0.5 um pull-up let
* WL_IN's rising edge kick its node 0.2 V above VDD before the NMOS below
* took over
XGK3 G3X WL_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGK4 G4X WL_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- WRITE1 boost timing ----
* XA = NAND2(WL_IN, WE1); BA = INV(XA): minimum gates, they drive only the
* delay line and BOFN; BA's PMOS is off in idle, so it is 0.5 um long
XBA1 XA WL_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBA2 XA WE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBA3 XA WE1 BAX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.7
XBA4 BAX WL_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.7 ps=1.42
* stack-node pull-up, as for WRN: WL_IN and WE1 each fall on their own
XBAK BAX WL_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBA5 BA XA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBA6 BA XA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* delay line BA -> BD: four inverters of L = 0.5 um, so the kick waits for
* WL to reach VDD (the pull-up's rise slows with the same slow devices)
XD1P D1 BA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1N D1 BA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2P D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2N D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD3P D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD3N D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD4P BD D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD4N BD D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* BOFN = NAND2(BA, BD): boost off the moment BA falls with WL_IN
XBO1 BOFN BA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBO2 BOFN BD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBO3 BOFN BA BOX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.12
XBO4 BOX BD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.12 ps=2.26
* stack-node pull-up: BD falls after BA, with BOX cut off; BA stays the
* upper input, since its inverter holds it against BOFN's rising edge (the
* delay line's weak output, on top, was kicked 0.29 V above VDD). 0.42/0.5,
* the first choice, kept unlike the others: at 1.95 V BA's rising edge still
* lifts BOX past VDD for up to 0.56 ns (ff, 0 C), one of the periphery cases
* left open in the stress bench
XBOK BOX BD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- WL level detector ----
* replica of the cell's access device (L = 0.15, gate WL) over a short NMOS
* foot with its gate on WL too, so RS depends on WL and the NMOS only, not
* on VDD. The foot is short so that the pair runs at a high current
* density, where the replica's gate-source drop loses less with temperature
* (WL - RS 1.046 V at fs, 0 C, 0.990 V at 85 C; 1.120 and 1.029 V with the
* long 1.2/0.5 foot of the first cut, DC study of the loop): with the
* narrower sink below, the target falls 83 mV from 0 to 85 C instead of
* 130 to 147 mV, close to the 70 to 90 mV by which a weak cell's need falls.
* The pair's mismatch sets the target's spread: 3.36/0.15 over 0.42/0.15
* gave a sigma of 15.3 mV (80 DC mismatch samples of the loop, fs, 0 C,
* 1.6 V), so both are twice that: 8.1 mV at 0 C, 9.0 mV at 85 C, against
* the long foot's 9.7 and 9.8 mV
* It draws current only while WL is up in a write (0.35 mA at WL = 1.85 V,
* fs, 0 C); an off NMOS leaks 45 pA/um at ff, 85 C
XDA VDD WL RS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
* divider foot: RS about 1.05 V below WL at the target
XDD RS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* RS held at 0 while WL is not enabled
XDR RS ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- plate regulator ----
* the plate is driven by a current difference, not by logic steps: a pull-up
* current that depends on WL alone (XPU, gate on WL, mirrored by XPD/XPS)
* against a sink on RS (XPN). XPU sits in strong inversion and grows slowly
* with WL; XPN sits near its threshold and grows fast, so their currents
* cross at one WL level, the target, and the plate settles there with no
* relaxation ripple. No gate in the loop has VDD on it, so the target rises
* about 0.27 V/V (fs, 0 C), where a PMOS reference with its gate on VSS moved
* it 0.35 V/V. Enabled by BA (WL_IN and WE1) only
* XPU: 0.84/1.0, strong inversion at WL near VDD; sets the slew of the plate
XPU PD WL PUX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.24 as=0.12 pd=2.26 ps=1.12
XPQ PUX BA VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58
* stack-node pull-up: at the window's end BA falls before WL, and WL's
* fall then coupled the cut-off PUX 0.45 V below ground (a forward-biased
* source junction and 2.40 V across XPU, stress bench at fs, 0 C); on only
* while BA is low, when XPU carries no current
XPUK PUX BA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mirror 1:4 into the plate; L = 0.5 for its output resistance
XPD PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS BST PD VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror held off outside the WRITE1 window, so that PD and TR2 never float
XPH PD BA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* plate sink: 14/0.35 near its threshold at the target; L = 0.35 because at
* L = 0.15 its drain-induced barrier lowering, as the plate settles lower at a
* higher VDD, lifted the target 0.33 V/V. The target still rises about
* 0.27 V/V, through XPU's drain on the diode (PD = VDD - Vsg). W = 14, not
* the 44 of the first cut, runs the sink at a higher current density, where
* its threshold's fall with temperature is partly offset by its mobility:
* RS at the target falls 25 mV from 0 to 85 C instead of 37 mV (fs). With
* the detector 30 mV off either way (about 4 sigma) WL peaks at 1.947 V at
* 1.90 V (fs, 0 C) and passes 1.95 V only at its edges above that (at most
* 0.123 ns, ss, 85 C, 1.95 V, wordline sweep); the first sizing (13 um,
* TR2's sink 5 um, the 4.5 um pull-up) reached 1.954 V at 1.875 V
XPN BST RS VSS VSS sky130_fd_pr__nfet_01v8 w=14.0 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
* ---- boost decision ----
* TR2 is a smaller replica of the regulator's balance (4.5/0.35 against
* 14/0.35, 1/0.5 against 4/0.5): high while WL is below the target. It
* follows the target over process, temperature and the detector's offset,
* so the latch sets wherever VDD is short of the target. Its sink is wider
* than a quarter (3.5 um), so that it trips 12 mV below the target at
* 1.75 V (fs, 0 C; 9 mV above it at 1.6 V, DC study): the latch's upper
* edge stays where the target's rise with VDD still leaves WL within
* 1.95 V. A quarter tripped about 45 mV above the target; 5/0.35 tripped
* 29 mV below it at 85 C and refused the boost for weak cells at fs, 85 C,
* 1.72 to 1.74 V (6 of 200 at 1.72 V). Near the decision a weak cell can
* still fail (1 of 200 at fs, 85 C, 1.76 V; none at 1.72 to 1.75 V nor at
* fs, 0 C, 1.83 to 1.86 V, study runs); the first cut failed 8 of 200 at
* fs, 85 C, 1.73 V
XDN2 TR2 RS VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.35 ad=1.31 as=1.31 pd=9.58 ps=9.58
XDP2 TR2 PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH TR2 BA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- boost control ----
* K1 = INV(BOFN): high in the boost window; its PMOS is off in idle
XK1P K1 BOFN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK1N K1 BOFN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* SETN = NAND2(K1, TR2): WL short of the target in the window
XSE1 SETN K1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSE2 SETN TR2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSE3 SETN TR2 SEX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.12
XSE4 SEX K1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.12 ps=2.26
* stack-node pull-up, on only while K1 is low (outside the window)
XSEK SEX K1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* latch Q = NAND2(SETN, QB), QB = NAND2(K1, Q): set once in the window,
* cleared when it ends. Q's PMOS are off in idle, so they are 0.25 long
XQ1 Q SETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ3 Q QB QX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.12
XQ4 QX SETN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.12 ps=2.26
* stack-node pull-up: at 1.75 V the loop sets the latch more than once, and
* each fall of SETN with QB low coupled QX 0.26 V below ground (2.01 V across
* XQ3 for 1.35 ns at fs, 0 C); on only while SETN is low, when Q is high
XQK QX SETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQB1 QB K1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQB2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQB3 QB K1 QBX VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.18 pd=3.1 ps=1.54
XQB4 QBX Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 as=0.37 pd=1.54 ps=3.1
* stack-node pull-up: after a boost Q falls after K1, with QBX cut off
* (0.2 V below ground for 170 ns at ss, 1.75 V without it); on only while
* Q is low, that is outside a boost
XQBK QBX Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- boost capacitor and its plate ----
* plate held at 0 whenever no boost is latched
XKNE BST QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* plate pulled down by XA, one gate after WL_IN falls: BST (about 50 fF)
* reaches 0 before WL (about 170 fF) comes down through the 2 um pull-down,
* so the falling WL cannot drag the floated plate below ground; also holds
* the plate against the WRITE0 edges
XKNX BST XA VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* boost capacitor: NMOS gate on WL, source and drain on BST; 5.5/1.0 (about
* 45 fF while inverted) against about 170 fF on WL gives up to 0.15 VDD,
* enough to reach the target at 1.6 V
XCB BST WL BST VSS sky130_fd_pr__nfet_01v8 w=5.5 l=1.0 ad=1.6 as=1.6 pd=11.58 ps=11.58
* ENN = NOT(WL_IN & (WE0 | WE1 | RD)), one gate on the mode pins as WRN:
* low while WL is enabled. It is also the gate of the WL pull-down (on only
* while WL is not enabled); NMOS 2x, for that gate and the follower's gate
* inverter. The three mode pins' PMOS in series only hold ENN high against
* a WL_IN without a mode pin, so they are 1.0 um
XH1 ENN WL_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XH2 HPA WE0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.29 pd=1.28 ps=2.58
XH5 HPB WE1 HPA VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.14 as=0.14 pd=1.28 ps=1.28
XH6 ENN RD HPB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28
XH3 ENN WE0 H3X VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.24 pd=3.94 ps=1.96
XH7 ENN WE1 H3X VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.24 pd=3.94 ps=1.96
XH8 ENN RD H3X VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.24 pd=3.94 ps=1.96
XH4 H3X WL_IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=1.96 ps=3.94
* RG = INV(ENN): the follower's gate (about 0.2 pF) to VDD whenever WL is
* enabled, so that in a write the follower lifts WL ahead of the PMOS and its
* large gate-to-WL capacitance is not a load to the PMOS; 2.4x. The PMOS
* is off in idle with VDD across it (RG low): 5.5/0.18 drives as a 4.0/0.15
* at ss and leaks 0.7 nA at ff, 85 C instead of 140 nA
XK1 RG ENN VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.18 ad=1.6 as=1.6 pd=11.58 ps=11.58
XK2 RG ENN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* WL pull-up for writes: W = 2.0. A WRITE0 pulls Sk down and couples the
* cell's SkB below ground, 0.28 V at sf, 0 C, 1.95 V (10 ps step), and each
* um of pull-up deepens that dip by about 15 mV (1.0 um 0.27 V, 3.0 um
* 0.30 V), while at ss, 0 C, 1.6 V the WRITE0 needs the pull-up to finish
* within its cycle (3.0 um took 0.15 ns off the slowest sample). Off in idle
* with VDD across it (WL low), so L = 0.18
XWP WL WRN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* WL pull-down: the falling WL ends a write before the bitlines return (DR-3)
XWN WL ENN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* read-level follower: L = 1.0 for the lowest Vt; W = 20 um, so that the
* bleed current holds it just below threshold and the level sits near
* VDD - Vt (measured on the column, 1.6 V, 0 C: 1.01 V at ss, 1.00 V at fs,
* the slowest nfet here; 1.43 V at ff, 1.95 V, 85 C; W = 4 um gave 0.86 V at
* ss); body on its source (WL): isolated p-well, no body effect
XRF VDD RG WL WL sky130_fd_pr__nfet_01v8 w=20.0 l=1.0 ad=5.8 as=5.8 pd=40.58 ps=40.58
* bleed: on only while RD is high; W/L = 0.42/16 sinks about 2 uA and fixes
* the read level, so that it cannot creep up at ff (DR-4). Gated by RD, so
* that it does not drain the boosted wordline of a WRITE1 (70 mV in 4 ns at
* fs, 0 C when it was always on)
XBL WL RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wl_driver
