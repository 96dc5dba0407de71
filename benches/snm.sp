MARTA snm: hold static noise margin of one PC ternary cell (butterfly, largest square)
* One pc_cell at hold: WL = 0, BL1 = BL2 = 0, SRC1 = SRC2 = 0, SL = SLB = 0,
* ML at VDD. Each pin is held through the 200 ohm source impedance of its
* driver (DC bench: no edges).
*
* Method: the loop of half k (storage node Sk, complement SkB) is broken by
* forcing one of its two nodes through 1 ohm while the other half stays a
* live latch in its own state (set by .nodeset), as in the real cell, so the
* coupling PMOS of half k draws its current through the other half's SkB
* pull-up.
*   VTC A: Sk forced, SkB read (the SkB inverter: pull-down and pull-up)
*   VTC B: SkB forced, Sk read (driver to SRCk and coupling PMOS)
* Seevinck's largest square, in 45-degree rotated coordinates
* u = (x - y)/sqrt(2), v = (x + y)/sqrt(2) (x = Sk, y = SkB): the DC sweep
* steps u, so both curves come out on one u grid (steep parts of the VTCs
* are crossed at 45 degrees, not sampled along x), and the side of the
* largest square in a lobe is the greatest v-distance of the two curves,
* taken where it is positive for that lobe, over sqrt(2); the v-distance
* changes sign at each crossing, so it is positive only inside its lobe.
* The stored state sets the lobe of each half:
*   state 0 (S1, S2) = (1, 0): half 1 high lobe with half 2 at 0,
*                              half 2 low lobe with half 1 at 1
*   state 1 (0, 1):            half 1 low lobe with half 2 at 1,
*                              half 2 high lobe with half 1 at 0
*   state X (0, 0):            each half's low lobe with the other at 0
* Every sweep starts at Sk = 0; the other half's state is checked at the
* start of both sweeps (states_held = 1), else that half's margins are 0.
* With the other half at 1 the sweep stops at u = 0, past the low lobe and
* short of forcing SkB so low that the other half's '1' is lost.
* Figures: snm_<state>_h<k> in mV, hold_mv = the worst of the six.

.param n_s1=0 n_s1b=1.8 n_s2=0 n_s2b=1.8
.param r_s1=1e15 r_s1b=1e15 r_s2=1e15 r_s2b=1e15

Vdd vdd 0 {vdd}

* the cell
XC bl1 bl2 wl src1 src2 sl slb ml vdd 0 pc_cell

* pins held at hold through the drivers' 200 ohm
Vlo lo 0 0
RBL1 lo bl1 200
RBL2 lo bl2 200
RWL lo wl 200
RSRC1 lo src1 200
RSRC2 lo src2 200
RSL lo sl 200
RSLB lo slb 200
RML vdd ml 200

* Seevinck's rotated coordinates, made in the circuit: the sweep source is
* u = (x - y)/sqrt(2); the forced node takes x = y + sqrt(2) u (VTC A) or
* y = x - sqrt(2) u (VTC B), so both curves come out on the same u grid and
* v = (x + y)/sqrt(2) is read directly. Each forcing source reaches its node
* through 1 ohm when in use and 1e15 ohm (below 2 fA, under ngspice's gmin)
* when not.
Vu u 0 0
BA1 fa1 0 v = 1.41421356*v(u) + v(xc.s1b)
BB1 fb1 0 v = v(xc.s1) - 1.41421356*v(u)
BA2 fa2 0 v = 1.41421356*v(u) + v(xc.s2b)
BB2 fb2 0 v = v(xc.s2) - 1.41421356*v(u)
RF1 fa1 xc.s1 {r_s1}
RF1B fb1 xc.s1b {r_s1b}
RF2 fa2 xc.s2 {r_s2}
RF2B fb2 xc.s2b {r_s2b}
.nodeset v(xc.s1)={n_s1} v(xc.s1b)={n_s1b} v(xc.s2)={n_s2} v(xc.s2b)={n_s2b}

.control
set num_threads=1
save v(xc.s1) v(xc.s1b) v(xc.s2) v(xc.s2b) v(vdd)
op
let vd = v(vdd)
set vds = "$&vd"
* sweep of u from the low-state end (-VDD/sqrt(2)) to the high-state end, 10 mV (the figure moves by 0.01 mV against 5 mV)
let umax = vd/sqrt(2)
set umx = "$&umax"
set stp = 0.01

foreach h 1 2
  if $h = 1
    set k = 1
    set o = 2
  else
    set k = 2
    set o = 1
  end
  foreach os 0 1
    * nodesets: half k starts low (the sweeps start there); other half
    * in state os
    alterparam n_s$k = 0
    alterparam n_s{$k}b = $vds
    if $os = 0
      alterparam n_s$o = 0
      alterparam n_s{$o}b = $vds
    else
      alterparam n_s$o = $vds
      alterparam n_s{$o}b = 0
    end
    alterparam r_s$o = 1e15
    alterparam r_s{$o}b = 1e15
    * with the other half at 1, only the low lobe counts: sweep to u = 0,
    * short of where forcing SkB low takes the other half's '1' away
    if $os = 0
      set uend = $umx
    else
      set uend = 0
    end
    * VTC A: Sk forced
    alterparam r_s$k = 1
    alterparam r_s{$k}b = 1e15
    reset
    dc vu -$umx $uend $stp
    let va = (v(xc.s$k) + v(xc.s{$k}b))/sqrt(2)
    let so0 = v(xc.s$o)[0]
    let sob0 = v(xc.s{$o}b)[0]
    set pa = $curplot
    * VTC B: SkB forced
    alterparam r_s$k = 1e15
    alterparam r_s{$k}b = 1
    reset
    dc vu -$umx $uend $stp
    let vb = (v(xc.s$k) + v(xc.s{$k}b))/sqrt(2)
    let va = {$pa}.va
    let so0 = {$pa}.so0
    let sob0 = {$pa}.sob0
    let so1 = v(xc.s$o)[0]
    let sob1 = v(xc.s{$o}b)[0]
    * the other half must hold its state at the start of both sweeps
    let ok = 1
    if $os = 0
      if (so0 > 0.1*$vds) or (so1 > 0.1*$vds) or (sob0 < 0.9*$vds) or (sob1 < 0.9*$vds)
        let ok = 0
      end
    else
      if (so0 < 0.9*$vds) or (so1 < 0.9*$vds) or (sob0 > 0.1*$vds) or (sob1 > 0.1*$vds)
        let ok = 0
      end
    end
    * largest squares: low lobe where A lies above B along v, high lobe
    * where B does; each distance is positive only inside its own lobe
    let mlo = 1000*vecmax(va - vb)/sqrt(2)
    let mhi = 1000*vecmax(vb - va)/sqrt(2)
    if ok < 1
      let mlo = 0
      let mhi = 0
    end
    set m_{$k}_{$os}_0 = "$&mlo"
    set m_{$k}_{$os}_1 = "$&mhi"
    set ok_{$k}_{$os} = "$&ok"
  end
end

* stored states: the lobe of each half
let snm_0_h1 = $m_1_0_1
let snm_0_h2 = $m_2_1_0
let snm_1_h1 = $m_1_1_0
let snm_1_h2 = $m_2_0_1
let snm_x_h1 = $m_1_0_0
let snm_x_h2 = $m_2_0_0
let states_held = $ok_1_0 * $ok_1_1 * $ok_2_0 * $ok_2_1
let hold_mv = snm_0_h1
foreach q snm_0_h2 snm_1_h1 snm_1_h2 snm_x_h1 snm_x_h2
  if $q < hold_mv
    let hold_mv = $q
  end
end
echo "snm_0_h1 = $&snm_0_h1"
echo "snm_0_h2 = $&snm_0_h2"
echo "snm_1_h1 = $&snm_1_h1"
echo "snm_1_h2 = $&snm_1_h2"
echo "snm_x_h1 = $&snm_x_h1"
echo "snm_x_h2 = $&snm_x_h2"
echo "states_held = $&states_held"
echo "hold_mv = $&hold_mv"
.endc
.end
