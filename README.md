# MARTA: a 16 x 16 ternary CAM macro with PMOS-coupled storage

MARTA is a ternary content-addressable memory macro for the lookup engine of a
packet-forwarding router chip, at transistor level on SKY130 (nfet_01v8 and
pfet_01v8 only). It searches 16 words of 16 ternary symbols (0, 1 and X) in
one cycle and reports a match line per word. Its storage is the PMOS-coupled
ternary cell of Mohan and Sachdev ("Novel ternary storage cells and techniques
for leakage reduction in ternary CAM", sections II.D and III): two 5T half
cells whose storage pull-ups are fed from the other half, so that a stored 0
or 1 loses a PMOS leakage path and the unused fourth state cannot be held.
WRITE1 floats the column's driver source SRC; reading back runs only in test,
with the wordline at VDD minus an NMOS threshold. Supply 1.6 to 1.95 V,
0 to 85 C, no trim.

This is the first cut: every block on transistors, working at the typical
corner and, for the main function, at every corner; the open points are
listed in `signoff/pending`. The core (mlseg8) is drawn by a klayout.db
script and judged on its extracted layout; the model and the test sequencer
are not built yet.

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
 BLPRE_N -------->  [ bitline precharge + read inverters x32 ] -> Q1, Q2   bl_read

 TEST, CLK, RST_N -> [ marta_seq, SystemVerilog ] -> DONE, PASS, FAIL_ADDR[3:0]   (not built yet)
```

Encoding (S1, S2): 0 = (1, 0), 1 = (0, 1), X = (0, 0). Key 1 drives SL, key 0
drives SLB, a don't-care drives neither.

## Results

Every figure below is a **schematic** figure (junction areas and estimated
wire loads; nothing is extracted yet), from the run
`signoff run signoff/marta.toml` of 2026-12-22 on this tree (1230 ngspice
runs, in the CI run named below; `make test` repeats it). Corners: tt 1.8 V 27 C; ss 1.6 V 0 C; sf
1.6 V 0 C; fs 1.6 V 85 C; ff 1.95 V 85 C; rows marked "0/85" also run at both
temperature ends at each corner.

| row (specification) | limit | worst figure | where | status |
|---|---|---|---|---|
| search latency, one-symbol miss (0/85) | <= 3.0 ns | 2.26 ns | ss, 0 C | met (extracted segments, `signoff run signoff/mlseg8.toml`, see Layout) |
| WRITE0 cycle (0/85) | <= 2.0 ns | 2.33 ns | ss, 85 C | **missed**; no figure at fs, 0 C (pending) |
| WRITE1 cycle, SRC floated (0/85) | <= 10 ns | no figure | fs, 0 C | **missed**: half 2 does not flip in the 9 ns WE1; 9.95 ns at ss, 0 C (pending) |
| mismatch: hold failures (200 samples, ss, 0/85) | 0 | 0 | | met |
| mismatch: failed or disturbing reads | 0 | 0 | | met |
| mismatch: WRITE0 or WRITE1 failures | 0 | 51 of 400 runs | ss, 0 C | **missed** (pending) |
| mismatch: wrong hit or miss | 0 | 0 | | met |
| mismatch: unselected cells flipped by a WRITE1 | 0 | 0 | | met |
| hold noise margin, mean - 3 sigma | >= 100 mV | 574.5 mV | ss, 0 C | met |
| hold noise margin, mean - 4 sigma (goal) | >= 100 mV | 569.7 mV | ss, 0 C | met (sigma 4.8 mV) |
| leakage per cell, worst state, searchlines at mask | <= 10 nA | 0.085 nA | ff | met |
| supply power, 100 M searches/s, one hit in 16 | <= 1.0 mW | 0.594 mW | tt | met |
| model latency error against extracted | <= 15 % | | | not built (pending) |
| function at tt (macro errors) | 0 | 0 of 356 checks | tt | met |
| function at every corner | 0 | 0 of 356 checks | tt ss sf fs ff | met |
| sequencer on the model, replay, logic bench, reset, flow | | | | not built (pending) |
| stretch: leakage over a 6T-based cell | <= 0.8 | 0.24 | ff | met |
| stretch: tester read-back access (0/85) | <= 15 ns | 7.58 ns | ss, 0 C | met |

The project's own rows, from the second review of the plan
(`doc/design_review.rst`): a WRITE1 disturbs no unselected cell of a column
of 14 zeros and an X (met); the riders' margin to their trip, 0.2 V budget
(missed: -0.027 V at ss, 0 C, pending); a hit holds over 10 us with PRE_N
high (met); a '1' read holds over 1 us at ff (met).

### Idle current

In idle (PRE_N low, searchlines at mask, WL low, bitlines and SRC held at 0,
BLPRE_N high) the macro draws 0.282 uA at ff, 1.95 V, 85 C, against the
project's row of 2.56 uA (10 nA a cell, the periphery shared over the 256
cells). The idle bench holds the whole macro at its idle inputs, puts each
block type on its own supply ammeter and averages over 150 to 250 ns of the
transient. Figures are schematic, from `signoff sim signoff/marta.toml idle
--corner ff` and `--corner tt` on this tree; "before" is the same bench on
the blocks before the idle rework (and before the boosted write path).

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
and costs the miss about 65 ps: 2.36 ns at ss, 0 C on the extracted
segment (`signoff sim signoff/marta.toml search --corner ss`). The drawn
segment carries the new sense amplifier sizes.

### Supply power

The power bench runs the whole macro (cells/marta.spice, every block on
transistors, the drawn segments as extracted) through a warm-up search and
16 searches at 100 M searches/s. Its window is the 16 whole cycles from the
precharge that recharges the warm-up's misses, so it holds 16 recharges and
16 evaluations. At tt it gives 0.790 mW (0.790 mW over the window shifted to
the key edges), 7.90 pJ a search and 30.9 fJ a ternary cell searched
(`signoff sim signoff/marta.toml power --corner tt`, extracted segments).

CPU time per bench (DR-8), from the CI log of the same tree on a clean clone
(`CI=true HOME=<empty> bash .ci/run`, 2026-12-22: 11 min 7 s on 8 cores,
SIGNOFF OPEN, exit 0); `make test` prints it from the run folders, each run
being one single-thread ngspice:

| bench | runs | CPU minutes | longest run |
|---|---|---|---|
| search | 10 | 2.2 | 15 s |
| write | 10 | 0.8 | 6 s |
| read | 2 | 0.1 | 2 s |
| rdhold | 1 | 0.1 | 3 s |
| mc | 400 | 13.5 | 3.3 s |
| mcsearch | 400 | 15.0 | 3.9 s |
| snm | 400 | 8.2 | 2.2 s |
| leak | 1 | 0.1 | 6 s |
| power | 1 | 5.7 | 340 s |
| macro | 5 | 29.3 | 360 s |
| all | 1230 | 74.7 | 360 s |

Within the budget of 300 CPU-minutes a run and 20 minutes a bench run.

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

Figures from `signoff run signoff/mlseg8.toml` (SIGNOFF PASS: DRC in the
kit's KLayout deck and Magic's full rules, LVS, extraction with capacitance
only, the search row at every corner, and the planted layout fault):

| figure | value |
|---|---|
| cell (pitch of the 16 x 16 array) | 4.800 um x 6.760 um |
| segment, 8 cells and sense amplifier | 45.92 um x 6.760 um |
| mlseg8.area_um2 | 341.6 um2 |
| mlseg8.wiring_fF (every net of the segment) | 120.4 fF |
| ML wiring of one segment | 11.7 fF |
| search latency, worst (ss, 0 C), extracted | 2.26 ns |
| search latency, best (ff, 0 C), extracted | 1.69 ns |

The row pitch is 6.76 um, against the 4.5 um that the column benches
assume for their column wire loads (72 um for 16 rows); the drawn column is
108 um long.

## Commands

    make demo    # the main job: the macro at tt writes a ternary pattern,
                 # searches it with masks and don't-cares, reads it back,
                 # and prints what it found against what it expected
    make test    # what CI runs (.ci/run): rebuilds and checks the generated
                 # decks, runs signoff on every configuration in signoff/,
                 # prints the time per bench and signoff/pending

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
  `wl_driver`, `bl_read`, and the bench reference `tcam6t_ref`. Levels above,
  included by the decks: `mlseg8` (8 cells and their sense amplifier, the
  core to be drawn), `marta_row` (two mlseg8), `marta_col` (the critical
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
  picture). `tests/faults/`: the planted layout fault.
- `doc/`: `review.md` (the design review's findings DR-1 to DR-9 and the runs
  that show them), `design_review.rst` (the second review's cases),
  `failures.md` (each design failure, its cause and its fix).

In an ngspice 45 subcircuit call of 100 or more nodes the supply node vdd
in the 100th place or later is left unconnected without a message
(doc/failures.md, item 17), so the 135-pin macro is a netlist fragment at
the deck's top level, not a subcircuit.
