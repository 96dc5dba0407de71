# MARTA datasheet

MARTA is a 16-word by 16-symbol ternary CAM macro for SKY130 (nfet_01v8 and
pfet_01v8 only), built for the lookup engine of a packet-forwarding router.
A search compares a 16-symbol key against every word in one cycle and raises
the MATCH line of each word that agrees. Each symbol stores 0, 1 or X (mask),
and each key symbol is 0, 1 or don't-care. The storage is the PMOS-coupled
ternary cell, which holds a stored 0 or 1 with one PMOS leakage path fewer
than a pair of 6T cells, so idle tables cost little static power. The table
is written by the host and read back only by the production tester, through
a test sequencer that runs from one pin.

Supply 1.6 to 1.95 V, 0 to 85 C, no trim.

## Block diagram

```
                     SLD[15:0]  SLBD[15:0]
                            |
                 [ searchline drivers x16 ]
                            |  SL, SLB
 WL_IN[15:0] -> [ wordline ] --WL-->  [ 16 words x 16 PC cells ] --ML--> [ precharge + SA ] -> MATCH[15:0]
 RD WE0 WE1 -> [ drivers x16]        (a word = two segments       ^ PRE_N
                                      of 8 cells, mlseg8)
                            |  BL1, BL2, SRC1, SRC2
 D1, D2, WE0, WE1, RD -> [ column write drivers + SRC float switches x16 ]
 BLPRE_N ---------->  [ bitline precharge + read inverters x32 ] -> Q1, Q2

 TEST, CLK, RST_N -> [ marta_seq ] -> DONE, PASS, FAIL_ADDR[3:0]
                      (owns the control pins while TEST is high)
```

## Pins of the macro

| pin | dir | width | capacitance (fF, each) | function |
|---|---|---|---|---|
| WL_IN | in | 16 | 15 | word select, one-hot, inside a mode pin |
| WE0 | in | 1 | 174 | WRITE0 mode: the selected word becomes all X |
| WE1 | in | 1 | 300 | WRITE1 mode: halves with Dk = 1 are set |
| RD | in | 1 | 1030 | read mode (test only): bitlines released |
| D1, D2 | in | 16 each | 6 | write data a column, codes below |
| SLD, SLBD | in | 16 each | 3 | search key a column, codes below |
| PRE_N | in | 1 | 3 | low: matchlines precharged (idle level); rising edge starts a search |
| BLPRE_N | in | 1 | 56 | low: bitlines precharged (read only) |
| MATCH | out | 16 | | 1 when the word agrees with the key |
| Q1, Q2 | out | 16 each | | stored (S1, S2) of the read word |
| VDD, VSS | supply | | | 1.6 to 1.95 V |

The capacitance is the gate load on the pin, summed over every device that
it drives in the macro's netlist: gate area times 8.3 fF/um2 (nfet_01v8)
or 8.2 fF/um2 (pfet_01v8), plus the kit's gate overlap, without the wire
to the pin. RD carries the sixteen wordline drivers' 0.42/16 um read
bleeds (0.9 pF of its 1.03 pF), and WE0 and WE1 each drive a gate in
every wordline driver and write driver.

| symbol | stored (S1, S2) and (D1, D2) | key (SLD, SLBD) |
|---|---|---|
| 0 | (1, 0) | (0, 1) |
| 1 | (0, 1) | (1, 0) |
| X (mask, don't-care) | (0, 0) | (0, 0) |

D1 = D2 = 1 is refused by the write driver and leaves the symbol at X on
transistors; the model gives an unknown cell.

In idle, hold PRE_N low, BLPRE_N high and every other input low. The
matchlines are then held at VDD, the searchlines at mask and the bitlines
and SRC nodes at 0.

## Operations

### Search

Drive the key on SLD/SLBD with the rising edge of PRE_N, after PRE_N has been
low for at least t_pre. MATCH is valid t_search after the falling edge of
PRE_N that began the cycle and stays valid while PRE_N is high, for as long as
you like (a keeper holds a hit; shown for 10 us on transistors). Return the
key to 0 with the next falling edge of PRE_N.

### Write

A word is written in two steps. WRITE0 (WE0 high, then WL_IN of the word)
clears the word to X. WRITE1 (D1, D2 set, then WE1 high, then WL_IN) sets
every half whose data bit is 1. During WRITE1 the half's SRC node is
released onto a weak foot, and where VDD is short of the level that the
flip needs the selected wordline is lifted to a level that follows the
access device's threshold (WL_LEVEL below). Other words of the column hold.

### Read (test only)

Raise RD, pulse BLPRE_N low to precharge the bitlines, then raise WL_IN of
the word. Q1 and Q2 show the stored halves t_acc later and hold while WL_IN
stays high (a bitline keeper holds a 1; shown for 1 us). Lower WL_IN before
RD.

## Timing

Pulse widths and pin rules, verified on transistors at every corner (write,
read and macro benches). The timing holds with each pin driven by 100 ps
edges through 200 ohm, as the benches drive it, and every rule is measured
between the pins' 50 % points.

| parameter | symbol | min | max | unit |
|---|---|---|---|---|
| WE0 pulse (WRITE0 cycle 2.0 ns) | t_we0 | 1.4 | | ns |
| WE1 pulse (WRITE1 cycle 8.5 ns) | t_we1 | 7.5 | 100 | ns |
| WL_IN high in WRITE0 | t_w0 | 1.0 | | ns |
| WL_IN high in WRITE1 | t_w1 | 7.1 | | ns |
| WL_IN rises after its mode pin | t_mode | 0.1 | | ns |
| WL_IN falls before its mode pin | t_wlo | 0.3 | | ns |
| D1, D2 set before WE1 rises | t_dset | 0.5 | | ns |
| D1, D2 held after WE1 falls | t_dhold | 0.3 | | ns |
| PRE_N low before the key edge | t_pre | 1.0 | | ns |
| BLPRE_N low | t_blp | 2.0 | | ns |
| read: Q sampled after WL_IN rises | t_acc | 12.0 | | ns |

Only one of WE0, WE1 and RD may be high at a time, with at most one WL_IN
high. A WL_IN raised with no mode pin leaves its word untouched. BLPRE_N may
go low only while RD is high, and must be high again before WL_IN rises.
WL_IN must stay high, without a glitch, for the whole of a WRITE1: a WL_IN
low for 0.3 ns inside WE1 restarts the boost window, and the flip then
comes at 4.71 ns (fs, 0 C) instead of within the budget. WE1 may be held
up to 100 ns, the length over which the wordline sweep verifies that the
boosted wordline stays within the rating.

Characterised times (maximum over the corners and both temperature ends,
CI run of commit 0b63d60):

| parameter | max | unit | source |
|---|---|---|---|
| search latency t_search, PRE_N falling to MATCH valid, t_pre = 1.2 ns | 2.364 | ns | extracted segments, ss, 0 C |
| WRITE0 cycle, start to column ready | 2.0 | ns | schematic periphery, extracted cell |
| WRITE1 cycle, start to column ready | 8.5 | ns | schematic periphery, extracted cell |
| WRITE0 done under mismatch, WE0 rising to every node of the cleared half within 25% of its rail (200 samples at ss and fs, 0 and 85 C) | 1.87 (ss, 0 C) | ns | schematic periphery, extracted cell |
| WRITE1 flip, WE1 rising to the cell flipped | 4.74 (ss, 0 C) | ns | schematic periphery, extracted cell |
| read access, BLPRE_N falling to Q valid | 8.54 (fs, 0 C) | ns | schematic periphery, extracted cell |

## Electrical characteristics

<!-- electrical table: written by tools/datasheet_tables.py from the last signoff run -->

From `signoff run signoff/marta.toml` on commit 0b63d60 (`make test`). Min and max
are over every corner and temperature that the row runs; typ is tt (at 0 and 85 C where
the row runs both).

| parameter | min | typ | max | unit | source |
|---|---|---|---|---|---|
| Search latency, one-symbol miss | 1.732 | 1.939 / 1.964 | 2.364 | ns | extracted segments |
| WRITE0 cycle | 2 | 2 / 2 | 2 | ns | schematic periphery, extracted cell |
| WRITE1 cycle | 8.5 | 8.5 / 8.5 | 8.5 | ns | schematic periphery, extracted cell |
| WRITE1 flip over WE1 width | 0.1608 | 0.3063 / 0.2504 | 0.6325 |  | schematic periphery, extracted cell |
| Read access from BLPRE_N falling | 7.452 |  | 8.497 | ns | schematic periphery, extracted cell |
| Rider margin to trip, one rider | 0.3108 | 0.4227 / 0.4585 | 0.5 | V | schematic periphery, extracted cell |
| Rider margin to trip, 15 riders | 0.3685 | 0.5045 / 0.5562 | 0.6062 | V | schematic periphery, extracted cell |
| Hold noise margin, mean - 3 sigma (200 samples) | 586.9 |  | 622.7 | mV | extracted cell |
| Leakage per cell, worst state | 0.085 |  | 0.085 | nA | extracted cell |
| Leakage over a 6T-based cell's | 0.5745 |  | 0.5745 |  | extracted cell against schematic 6T cells |
| Supply power at 100 M searches/s | 0.6936 | 0.6936 | 0.6936 | mW | schematic, extracted segments |
| Idle current of the macro | 0.00754 | 0.00754 | 0.3772 | uA | schematic |
| Model search latency error | 4.378 | 5.773 / 5.177 | 8.463 | % | model against extracted |
| Model idle current error | 2.118 | 2.118 | 2.118 | % | model against schematic |
| Function errors (marta_crit) | 0 | 0 | 0 |  | schematic, extracted segments |
| Replay errors (marta_crit) | 0 |  | 0 |  | schematic, extracted segments |
| Sequencer read-back errors on the model | 0 |  | 0 |  | model |

<!-- end of electrical table -->

Sources: extracted means the matchline segments are simulated as extracted
from their drawn layout (capacitance only) with the other blocks as
schematics; schematic means every block as a schematic with junction areas
and estimated wire loads; model means the timed model in Icarus with
parameters from block simulations at the same corner.

### Leakage against 6T-based cells

| reference cell | ff, 1.95 V, 85 C | tt, 1.8 V, 27 C |
|---|---|---|
| tcam6t_ref: two 6T cells at the PC cell's device lengths | 0.576 | 0.925 |
| tcam6t_min: two conventional minimum-length 6T cells | 0.009 | 0.326 |

The figure is the PC cell's leakage over the reference cell's, the mean over
the three stored states with each cell at its own least-leakage bitline
level (leak bench, schematic). The first ratio compares topologies, the
second what the PC cell saves against present 6T-based tiles.

### Idle current by block

In idle the macro draws the currents below (idle bench on the whole macro,
each block type on its own supply, schematic, CI run of commit 0b63d60).
The cells' figure includes their matchline current, which the precharge
supplies.

| block type | count | ff, 1.95 V, 85 C | tt, 1.8 V, 27 C |
|---|---|---|---|
| cells | 256 | 0.017 uA | 3.8 nA |
| sense amplifiers (ml_sense) | 32 | 0.048 uA | 0.31 nA |
| searchline drivers | 16 | 0.018 uA | 0.17 nA |
| PRE_N buffer | 1 | 0.001 uA | 0.01 nA |
| wordline drivers | 16 | 0.100 uA | 1.71 nA |
| write drivers | 16 | 0.187 uA | 1.20 nA |
| bitline read | 32 | 0.006 uA | 0.34 nA |
| macro | | 0.377 uA | 7.5 nA |

Every PMOS that sits off in idle with VDD across it is at least 0.18 um
long. In this kit a 0.15 um pfet_01v8 leaks 35 to 50 nA a micron at ff,
85 C, so the periphery would otherwise draw about 20 uA.

### Supply power

At 100 M searches/s, random keys and one hit in 16, the whole macro draws
0.694 mW at tt (6.94 pJ a search, 27.1 fJ a ternary cell searched; CI
run of commit 0b63d60). The power bench runs the whole macro with the matchline segments extracted over
16 whole search cycles after a warm-up search.

### Write window against the number of riders

In WRITE1 the unselected halves of the column that store 0 ride on the
floating SRC node. The table is the rider sweep (`make riders`, schematic
write bench with the drawn segment extracted), from doc/rider_sweep.md. It
was made on an earlier tree (the fixed kick and a 6.0 ns WE1) and has not
been rerun with the plate regulator; the write bench's rider margins of the
current tree are in the electrical table.

| corner, 0 C | riders on SRC1 / SRC2 | flip half 1 / half 2 | rider margin SRC1 / SRC2 | column ready |
|---|---|---|---|---|
| fs | 15 / 1 | 2.76 / 2.61 ns | 0.496 / 0.434 V | 6.38 ns |
| fs | 8 / 8 | 2.66 / 2.66 ns | 0.466 / 0.466 V | 6.38 ns |
| fs | 1 / 15 | 2.56 / 2.76 ns | 0.429 / 0.496 V | 6.38 ns |
| ss | 15 / 1 | 2.94 / 2.84 ns | 0.435 / 0.373 V | 6.43 ns |
| ss | 8 / 8 | 2.89 / 2.89 ns | 0.403 / 0.404 V | 6.43 ns |
| ss | 1 / 15 | 2.84 / 2.94 ns | 0.369 / 0.436 V | 6.43 ns |

On that tree the flip stayed within half of a 6.0 ns WE1 pulse whatever the number of
riders, and the riders stay at least 0.369 V below their trip.

### Idle current against supply and temperature

![idle current](idle_vs_temp.png)

The curves are the model's idle current of the whole macro (the sum over the
block types of count times a fitted block current) with parameters from the
model bench at tt and at ff. The points are the whole macro on transistors
(idle bench, schematic). Made by `make plots`.

## Waveforms

![search](search_tt.png)

A one-symbol miss after a miss, then a hit, on the two extracted segments of
one word at tt (search bench).

![write1](write1_fs.png)

WRITE1 of half 1 of the critical column at fs, 1.6 V, 0 C (write bench,
schematic periphery on the extracted cell; `make plots`, tree of commit
2f076d2). Once WL has reached VDD the boost window opens and the plate
regulator lifts WL to its target, 1.83 V here, and holds it flat; S1
climbs through the access device while SRC1 rises on its foot, and S1B
trips at 4.07 ns after WE1 rises.

![layout](mlseg8_layout.png)

The drawn matchline segment: eight cells in mirrored pairs with the
precharge and sense amplifier at the end, 46.04 x 6.76 um.

## Timed model

`model/marta_model.sv` has the macro's pins plus `VDD` and `TEMP` (real
inputs) and `IDD_UA` (real output, idle current of the macro in uA). Use it
with `timescale 1ns/1ps` in Icarus (`iverilog -g2012`).

| behaviour | model |
|---|---|
| search | MATCH unknown from the precharge start, 1 after t_hit; a miss goes unknown t_sl after the key edge and 0 after t_eval(n) for n conducting stacks |
| write | the word changes when WL_IN falls, if the pulse met its minimum |
| read | Q unknown from the wordline rise, valid after t_access |
| broken rule or short pulse | the cells or outputs concerned become unknown and `rule_errors` counts it |

The equations, in ns with fF, uA and V:

| time | equation |
|---|---|
| t_eval(n) | max(t_sl, t_pbr) + c_ml (VDD - v_sa) / (n i_stack) + t_saf |
| t_hit | t_pbf + c_ml v_sa / i_pre + t_sar |
| t_pre min | max(1.0, t_pbf + 0.9 c_ml VDD / i_pre90) |
| t_w0 min | max(1.0, t_wl0 + 0.5 c_s VDD / i_w0) |
| t_w1 min | max(7.1, t_wl1 + (c_s + c_src) v_sw / i_w1) |
| t_access | t_wlr + c_bl (VDD - v_rd) / i_rd + t_rdo |
| t_blp min | max(2.0, 0.9 c_bl VDD / i_blp) |
| idle current | sum over blocks of count x exp(a + b dV + c dT + d dV dT + e dT^2 + f dV dT^2) |

Every current is the constant current that moves the node's capacitance over
its swing in the same time as the swept device current. The built-in values
are a copy of the model bench's parameter file at tt, 1.8 V, 27 C (CI run
of commit 0b63d60): they give 7.70 nA of idle current at tt, against the
whole macro's 7.54 nA on transistors in the same run. For another corner, pass the parameter file
that the model bench writes in its run folder (`+marta_params=FILE`). The
timing equations hold at the file's supply and temperature; the idle current
follows `VDD` and `TEMP` over the whole range.

The model bench (`signoff sim signoff/marta.toml model --corner C`) measures
every parameter at corner C from the blocks (the matchline capacitance on the
extracted segments), runs the model, and compares its search latency with
the extracted segments simulated in the same run.

## Test mode

The sequencer `rtl/marta_seq.sv` runs the production test from one pin. Its
pins, its timing at a 400 MHz clock and the recorded-vector format are in
doc/test_mode.md. Raise TEST and wait for DONE (377 cycles): PASS then
tells whether every result agreed, and FAIL_ADDR names the first word that
did not. Change TEST only while the lookup engine holds the macro's controls
at their idle levels; with TEST low the engine's controls pass straight to
the macro. The
recorded vectors of a sequencer run drive the transistor macro in the replay
bench at ss and ff.

## Limits of use

- WL_LEVEL: in WRITE1 the selected wordline is held at a target that
  tracks the NMOS threshold, wherever VDD is short of it: at 1.6 V about
  1.84 V at fs, 0 C and 1.76 V at fs, 85 C, flat for as long as WE1 is
  held. The target rises about 0.27 V per volt of VDD. Over VDD from 1.60
  to 1.95 V in 25 mV steps, every corner, 0 and 85 C, with the detector
  offset by 30 mV either way (3 to 4 sigma) and WE1 held 100 ns, WL
  peaks at 1.977 V and is above 1.95 V for at most 0.123 ns in a write,
  as WL_IN falls or at 1.95 V from the pull-up's release (wordline sweep,
  CI run of commit 0b63d60, schematic periphery on the extracted cell). WE1 may be held at most 100 ns.
- WRITE1 between the supplies: near the supply where the boost decision
  sits, a weak cell flips late under mismatch and can be left unwritten
  (study runs of commit 0b63d60, 200 samples: none unwritten at fs, 85 C,
  1.73 to 1.77 V, but the slowest flip at 1.77 V comes 7.19 ns after WE1
  rises; none at fs, 0 C, 1.83 to 1.86 V). The mismatch rows run at 1.6 V
  only; this band is open.
- SRC is released onto a weak foot. In WRITE1 the SRC switch opens, as the
  cell's mechanism needs, but an always-on NMOS of 0.42/1.0 a half column
  stays on SRC. It carries the selected cell's write current to ground, so
  SRC peaks at 0.10 to 0.26 V (write bench) instead of following the
  selected node up. The unselected
  halves that store 0 ride on SRC; they stay at least 0.31 V below their
  trip (write bench), and 0.41 V with one rider under mismatch (200
  samples at fs, 0 C). The foot draws nothing in hold or idle.
- Device stress: the stress bench runs a column with its drivers and
  sense amplifier through two writes, a read and two searches at 1.6, 1.75
  and 1.95 V and judges every MOS device against the kit's 1.95 V range.
  Besides the largest voltage across any two terminals it reports the gate
  pairs (gate to source, drain or body) and drain to source while the
  device conducts. A device counts as conducting when its gate is more
  than 0.32 V above the lower of source and drain (nfet), or more than
  0.10 V below the higher (pfet): the lowest constant-current threshold of
  the sizes used at ff, 85 C, less 0.1 V (`python3 tools/vt_floor.py ff
  85`). Time above 1.951 V is summed within each operation (each write,
  the read, each search and the idle tail). At 1.6 and 1.75 V every gate
  pair stays within 1.99 V and above 1.951 V for at most 0.08 ns, and no
  conducting device holds more than 1.951 V for over 0.43 ns (CI run of
  commit 0b63d60). At 1.95 V six stress rows are still open
  (signoff/pending): a fast WRITE0 fall couples the cell's SkB node
  0.28 V below ground (2.23 V on the coupling PMOS's gate, seen at a
  10 ps step; the bench's 50 ps step reads 2.195 V), the read wordline lifts the
  selected row's '1' nodes about 50 mV above VDD for 4 to 6 ns, the
  matchline amplifier reaches 2.25 V after a miss, and an inner
  compare-stack node cut off below ground holds 2.20 V across a searchline
  device that is off until the next search. No junction is forward biased
  by more than 0.33 V.
- Reads are for test only: the read-level wordline and the skewed read
  inverter trade speed for a small cell.
