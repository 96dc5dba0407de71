# MARTA: a 16 x 16 ternary CAM macro with PMOS-coupled storage

MARTA is a ternary content-addressable memory macro for the lookup engine of a
packet-forwarding router chip, at transistor level on SKY130 (nfet_01v8 and
pfet_01v8 only). It searches 16 words of 16 ternary symbols (0, 1 and X) in
one cycle and reports a match line per word. Its storage is the PMOS-coupled
ternary cell of Mohan and Sachdev ("Novel ternary storage cells and techniques
for leakage reduction in ternary CAM", sections II.D and III): two 5T half
cells whose storage pull-ups are fed from the other half, so that a stored 0
or 1 loses a PMOS leakage path and the unused fourth state cannot be held.
WRITE1 floats the column's driver source SRC and boosts the selected
wordline above VDD; reading back runs only in test,
with the wordline at VDD minus an NMOS threshold. Supply 1.6 to 1.95 V,
0 to 85 C, no trim.

Every block is on transistors and meets its rows at every corner, at 0 and
85 C and under mismatch; the matchline segment (mlseg8) is drawn by a
klayout.db script and judged on its extracted layout. A timed real-number
model (`model/marta_model.sv`) takes its parameters from block simulations
at each corner, and a test sequencer (`rtl/marta_seq.sv`) runs the
production test from one pin; its recorded vectors drive the transistor
macro in the replay bench. The user guide is the datasheet,
[doc/datasheet.md](doc/datasheet.md); every open point is listed in
`signoff/pending`.

## Block diagram

```
                     SLD[15:0]  SLBD[15:0]
                            |
                 [ searchline drivers x16 ]         sl_driver
                            |  SL, SLB (columns)
 WL_IN[15:0] -> [ wordline ] --WL-->  [ 16 rows x 16 PC cells ] --ML--> [ precharge + SA ] -> MATCH[15:0]
 RD WE0 WE1 -> [ drivers x16]        (a row = 2 x mlseg8,        ^ PRE_N      ml_sense
                 wl_driver            second precharge/SA off)    (PRE_N buffer: an sl_driver)
                            |  BL1, BL2, SRC1, SRC2 (columns)
 D1, D2, WE0, WE1, RD -> [ column write drivers + SRC float switches x16 ]    write_driver
                                     (WE1 boosts the selected WL above VDD: wl_driver)
 BLPRE_N -------->  [ bitline precharge + read inverters x32 ] -> Q1, Q2   bl_read

 TEST, CLK, RST_N -> [ marta_seq, SystemVerilog ] -> DONE, PASS, FAIL_ADDR[3:0]
                      (owns the control pins while TEST is high)
```

Encoding (S1, S2): 0 = (1, 0), 1 = (0, 1), X = (0, 0). Key 1 drives SL, key 0
drives SLB, a don't-care drives neither.

## Results

Figures come from the CI run of this tree on a clean clone
(`CI=true HOME=<empty> bash .ci/run` on commit aad4923, 2026-12-23: 17 min
on 8 cores, exit 0; `signoff run signoff/marta.toml` SIGNOFF OPEN with only
the pending rows failing, `signoff run signoff/mlseg8.toml` SIGNOFF PASS).
The search latency is simulated on two **extracted** segments (mlseg8 as
drawn) with the rest schematic, in both configurations; every other figure
is a **schematic** figure (junction areas, wire loads estimated from the
drawn pitch). No figure comes from a model yet. Corners: tt 1.8 V 27 C;
ss 1.6 V 0 C; ff 1.95 V 85 C; sf (fast NMOS, slow PMOS) 1.6 V 85 C; fs
(slow NMOS, fast PMOS) 1.6 V 0 C; rows marked "0/85" run at both
temperature ends at each corner.

| row (specification) | limit | worst figure | where | status |
|---|---|---|---|---|
| search latency, one-symbol miss (0/85) | <= 3.0 ns | 2.364 ns | ss, 0 C | met (extracted segments) |
| WRITE0 cycle (0/85) | <= 2.0 ns | 1.8 ns (column ready at 1.37 ns) | every corner | met (schematic) |
| WRITE1 cycle, SRC floated (0/85) | <= 10 ns | 7.0 ns (column ready at 6.43 ns) | every corner | met (schematic) |
| mismatch: hold failures (200 samples, ss, 0/85) | 0 | 0 of 400 | | met (schematic) |
| mismatch: failed or disturbing reads | 0 | 0 of 400 | | met (schematic) |
| mismatch: WRITE0 or WRITE1 failures | 0 | 0 of 400 | | met (schematic) |
| mismatch: wrong hit or miss | 0 | 0 of 400 | | met (schematic) |
| mismatch: unselected cells flipped by a WRITE1 | 0 | 0 of 400 | | met (schematic) |
| hold noise margin, mean - 3 sigma | >= 100 mV | 589.0 mV | ss, 0 C | met (schematic) |
| hold noise margin, mean - 4 sigma (goal) | >= 100 mV | 584.2 mV | ss, 0 C | met (schematic; sigma 4.8 mV) |
| leakage per cell, worst state, searchlines at mask | <= 10 nA | 0.085 nA | ff | met (schematic) |
| supply power, 100 M searches/s, one hit in 16 | <= 1.0 mW | 0.790 mW | tt | met (schematic cells, extracted segments) |
| model latency error against extracted | <= 15 % | | | not built (pending) |
| function at tt (macro errors) | 0 | 0 of 356 checks | tt | met (schematic, extracted segments) |
| function at every corner | 0 | 0 of 356 checks | tt ss ff sf fs | met (schematic, extracted segments) |
| sequencer on the model, replay, logic bench, reset, flow | | | | not built (pending) |
| stretch: leakage over a 6T-based cell | <= 0.8 | 0.576 | ff | met (schematic) |
| stretch: tester read-back access (0/85) | <= 15 ns | 8.68 ns | ss, 0 C | met (schematic) |

The project's own rows (doc/design_review.rst), same run:

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| case1_column_hold: no unselected cell flips in either WRITE1 (0/85) | 1 | 1 | | met |
| case1_margin_half1: riders' peak below their trip, one rider on SRC1 (0/85) | >= 0.2 V | 0.311 V | sf, 0 C | met |
| case1_margin_half2: the same, fifteen riders on SRC2 (0/85) | >= 0.2 V | 0.383 V | sf, 0 C | met |
| column_hold_peak: every unselected node on its side of the trip through the run (0/85) | 1 | 1 | | met |
| write_flip: the selected cell flips within 75% of WE1 (0/85) | <= 0.75 | 0.49 (2.94 ns of 6.0 ns) | ss, 0 C | met |
| mc_fs_write, mc_fs_column_hold: mismatch at fs, 0 C, 200 samples | 0 | 0 and 0 | fs | met (worst flip 4.20 ns) |
| case2_ml_hold: a hit's matchline holds 10 us with PRE_N high (0/85) | 1 | 1 | | met |
| case2_bl_hold: a '1' read holds over 1 us | 1 | 1 | ff | met |
| idle_current: the whole macro in idle | <= 2.56 uA | 0.282 uA | ff | met (6.0 nA at tt) |

Outside CI, recorded from the same tree: `make riders` (doc/rider_sweep.md)
writes with 1, 8 and 15 riders on either SRC at fs and ss, 0 C, flip 2.56 to
2.94 ns, rider margins 0.369 V or more; `make crossings` (doc/crossings.md)
passes search, write and read at ss 1.95 V 0 C, ff 1.6 V 85 C, fs 1.95 V 0 C
and sf 1.95 V 85 C. Both are schematic runs of `signoff sim` with the drawn
segment extracted.

## Datasheet notes

### Timing of a write

| pulse or rule | value |
|---|---|
| WE0 pulse | 1.2 ns; WRITE0 cycle 1.8 ns |
| WE1 pulse | 6.0 ns; WRITE1 cycle 7.0 ns |
| WL_IN rises after the mode pin | 0.1 ns |
| t_wlo, WL_IN falls before WE0, WE1 or RD | 0.3 ns |
| D1, D2 set before WE1 / held after it | 0.5 ns / 0.3 ns |
| D1 = D2 = 1 | written as X (refused by the write driver) |

The write bench runs WRITE0, WRITE1, a WRITE0 of another word of the same
column and two searches of the written word (a hit and a miss) back to back
at these cycles, and gives the cycle figures only when every operation is
right, the shared lines (WL, SRC1, SRC2, BL1, BL2) are back within 10% of
their idle rails before the next one, and every cell still holds 100 ns
later.

### The boosted WRITE1 wordline

In WE1 only, once WL has reached VDD, the wordline driver releases its
pull-up and a capacitor lifts WL by about 0.13 VDD for the rest of the pulse:
1.82 V at ss and fs, 1.6 V; 2.07 V at tt, 1.8 V; 2.26 V at ff, 1.95 V, 85 C
(schematic, write bench). Above about 1.75 V of supply the boosted level
exceeds the 1.95 V that the kit's models cover for the access gates of the
selected row. The stress lasts one WE1 pulse per table update; it is listed
in `signoff/pending` (wordline-boost-stress) for the owner. Reads and WRITE0
are never boosted. doc/architecture.md explains why the boost is needed: at
1.6 V, slow NMOS, 0 C an NMOS-passed '1' sits at the SkB inverter's trip.

### SRC in WRITE1

The SRC switch of the written half opens in WE1 (SRC floats), but an
always-on weak foot (NMOS 0.42/1.0 per half column) stays on SRC and bounds
it: SRC peaks at 0.10 to 0.28 V whatever the number of riders, and the
riders (unselected halves storing 0) stay at least 0.31 V below their trip
(sf, 0 C). With the boost, the float shortens the flip by about 0.6 ns. The
foot draws current only during WE1.

### Leakage against the 6T-based cells

| reference | ff, 1.95 V, 85 C | tt, 1.8 V, 27 C |
|---|---|---|
| tcam6t_ref: 6T topology at the PC cell's lengths (the stretch row) | 0.576 | 0.925 |
| tcam6t_min: conventional minimum-length 6T | 0.009 | 0.326 |

PC cell leakage over the reference cell's, mean over the three stored
states, each cell at its own least-leakage bitline level (leak bench; ff
from the CI run, tt from `signoff sim signoff/marta.toml leak --corner tt`).
The first ratio compares topologies, the second what the PC cell saves
against the present tiles.

### Idle current

In idle (PRE_N low, searchlines at mask, WL low, bitlines and SRC held at 0,
BLPRE_N high) the macro draws 0.282 uA at ff, 1.95 V, 85 C, against the
project's row of 2.56 uA (10 nA a cell, the periphery shared over the 256
cells). The idle bench holds the whole macro at its idle inputs, puts each
block type on its own supply ammeter and averages over 150 to 250 ns of the
transient. Figures are schematic, from the CI run above ("now") and from
the same bench on the blocks before the idle rework ("before", a `signoff
sim` run of the first cut's blocks, before the boosted write path).

| block type | count | ff before | ff now | tt before | tt now |
|---|---|---|---|---|---|
| cells (with their matchline current) | 256 | 0.017 uA | 0.017 uA | 3.9 nA | 3.8 nA |
| sense amplifiers (ml_sense) | 32 | 2.08 uA | 0.048 uA | 11.6 nA | 0.31 nA |
| searchline drivers | 16 | 4.11 uA | 0.018 uA | 17.5 nA | 0.17 nA |
| PRE_N buffer | 1 | 0.26 uA | 0.001 uA | 1.1 nA | 0.01 nA |
| wordline drivers | 16 | 5.54 uA | 0.123 uA | 22.6 nA | 0.93 nA |
| write drivers | 16 | 6.58 uA | 0.070 uA | 30.2 nA | 0.55 nA |
| bitline read | 32 | 2.70 uA | 0.005 uA | 18.1 nA | 0.26 nA |
| macro | | 21.27 uA | 0.282 uA | 105 nA | 6.0 nA |

The periphery's idle current came from PMOS that are off in idle with VDD
across them. In this kit a 0.15 um pfet_01v8 leaks 35 to 50 nA/um at ff,
85 C, and a 0.18 um one 0.1 to 2.5 nA/um for 0.73 of the drive at ss, 0 C
(`python3 tools/pfet_sweep.py ff 1.95 85`). Every such PMOS is therefore
0.18 um long (0.2 or 0.25 um where its speed does not matter) and widened
to keep its drive; the kick driver of the wordline boost hangs from a
header that is off in idle. The longer sense amplifier PMOS lowers its trip
and costs the miss about 65 ps: 2.364 ns at ss, 0 C on the extracted
segment (CI run). The drawn segment carries the new sense amplifier sizes.

### Supply power

The power bench runs the whole macro (cells/marta.spice, every block on
transistors, the drawn segments as extracted) through a warm-up search and
16 searches at 100 M searches/s. Its window is the 16 whole cycles from the
precharge that recharges the warm-up's misses, so it holds 16 recharges and
16 evaluations. At tt it gives 0.790 mW, 7.90 pJ a search and 30.9 fJ a
ternary cell searched (CI run; schematic blocks, extracted segments).

### CPU time

CPU time per bench (DR-8), from the CI run above; `make test` prints it
from the run folders, each run being one single-thread ngspice:

| bench | runs | CPU minutes | longest run |
|---|---|---|---|
| search | 10 | 3.1 | 22 s |
| write | 10 | 2.0 | 15 s |
| read | 2 | 0.1 | 2 s |
| rdhold | 1 | 0.1 | 3 s |
| mc | 600 | 25.6 | 4.1 s |
| mcsearch | 400 | 19.8 | 5.2 s |
| snm | 400 | 6.6 | 1.7 s |
| leak | 1 | 0.1 | 7 s |
| idle | 2 | 6.4 | 211 s |
| power | 1 | 5.0 | 300 s |
| macro | 5 | 35.1 | 435 s |
| all | 1432 | 103.7 | 435 s |

Within the budget of 300 CPU-minutes a run and 20 minutes a bench run; the
whole CI run took 17 minutes on 8 cores.

## Layout

`layout/mlseg8.py` draws the matchline segment with klayout.db shapes and
writes `build/gds/mlseg8.gds` (`make gds`; never committed). The PC cell is
drawn once: half 2 is the mirror image of half 1, except the four tracks
that cross the storage nodes between the halves, and odd cells are mirrored
so that neighbours meet on the same half. From the tap at the bottom, a
cell holds the pull-down pair (VSS shared on the axis), the compare stacks
(VSS on the axis, ML at the ends), the storage strips (bitline, access,
node, driver, SRC) and the PMOS (VDD on the axis) under the n-tap. Column
wires (BL1, BL2, SRC1, SRC2, SL, SLB) run in metal 2 over the whole height,
so that they continue when rows abut; WL, ML, VDD and VSS run in metal 1
along the row, the rails centred on the cell's edge for rows mirrored in y.
The sense amplifier sits at the cell-0 end, its wide PMOS as two fingers.
Device sizes are the tables at the top of the script. `make plot` writes
`doc/mlseg8_layout.png`.

![mlseg8](doc/mlseg8_layout.png)

Figures from `signoff run signoff/mlseg8.toml` in the CI run above (SIGNOFF
PASS: DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction
with capacitance only, the search row at every corner and both temperatures,
and the planted layout fault caught by LVS); all extracted:

| figure | value |
|---|---|
| cell (pitch of the 16 x 16 array) | 4.800 um x 6.760 um |
| segment, 8 cells and sense amplifier | 46.04 um x 6.760 um |
| mlseg8.area_um2 | 342.5 um2 |
| mlseg8.wiring_fF (every net of the segment) | 120.6 fF |
| ML wiring of one segment (summed from the extracted netlist) | 11.7 fF |
| WL wiring of one segment | 11.6 fF |
| search latency, worst (ss, 0 C) | 2.364 ns |
| search latency, best (ff, 0 C) | 1.732 ns |

The column benches take their column wire loads from the drawn row height:
16 rows of 6.76 um, 108 um of wire a column.

## Commands

    make demo    # the main job (about 7 minutes): the macro at tt writes a
                 # ternary pattern, searches it with masks and don't-cares,
                 # reads it back, and prints what it found against what it
                 # expected
    make test    # what CI runs (.ci/run): rebuilds and checks the generated
                 # decks, runs signoff on every configuration in signoff/,
                 # prints the time per bench and signoff/pending

Outside CI: `make riders` (the WRITE1 rider sweep), `make crossings`
(process, supply and temperature crossings), `make gds` and `make plot`
(the drawn segment and its picture).

## Tools

- `signoff` (the project's sign-off command, on PATH): it judges the benches
  against the locked limits. Only **SIGNOFF PASS** is signed off; today the
  verdict is SIGNOFF OPEN, with every open item in `signoff/pending`.
- ngspice 45, with the SKY130 kit (sky130A) under `$PDK_ROOT`.
- GNU make and Python 3 (for the netlist and bench generators), and
  KLayout's Python module (`$PYTHON_EXE`) for the layout scripts.

## Files

- `cells/`: one block a file, hand-written SPICE with the reason for each
  size beside the device: `pc_cell`, `sl_driver`, `ml_sense`, `write_driver`,
  `wl_driver`, `bl_read`, and the bench references `tcam6t_ref` and
  `tcam6t_min`. Levels above: `mlseg8` (8 cells and their sense amplifier,
  the drawn core, simulated as extracted once its layout is built),
  `marta_row` (two mlseg8), `marta_col` (the critical
  column), and, generated, `marta_crit` (critical row and column, the rest
  as loads derived from the cell's own capacitance) and `marta` (the whole
  macro, used by the power and idle benches).
- `benches/`: plain ngspice decks, one a bench; most are written by the
  generators in `tools/` and say so in their first lines.
- `tools/pfet_sweep.py`: off leakage and drive of pfet_01v8 against length
  and width at one corner (`python3 tools/pfet_sweep.py ff 1.95 85`), the
  table behind the lengths of the idle-off PMOS.
- `signoff/`: `marta.toml` (benches, cells, the project's own rows), the
  locked limits copied from the project's lock, and `pending`.
- `layout/`: `mlseg8.py` (the drawn segment) and `plot_layout.py` (its
  picture). `tests/faults/`: the planted faults (fault-circuit-1 in the
  wordline boost, fault-layout in the segment), each a patch that signoff
  applies to a copy.
- `doc/`: `architecture.md` (the write path after the first cut's review),
  `design_review.rst` (every review finding with its fix and the test that
  covers it), `failures.md` (each design failure, its cause and its fix, and
  each attempt at a missed row), `rider_sweep.md` and `crossings.md`
  (generated by `make riders` and `make crossings`).

In an ngspice 45 subcircuit call of 100 or more nodes the supply node vdd
in the 100th place or later is left unconnected without a message
(doc/failures.md, item 17), so the 135-pin macro is a netlist fragment at
the deck's top level, not a subcircuit.
