# MARTA: a 16 x 16 ternary CAM macro with PMOS-coupled storage

MARTA is a ternary content-addressable memory macro for the lookup engine of a
packet-forwarding router chip, at transistor level on SKY130 (nfet_01v8 and
pfet_01v8 only). It searches 16 words of 16 ternary symbols (0, 1 and X) in
one cycle and reports a match line per word. Its storage is the PMOS-coupled
ternary cell of Mohan and Sachdev ("Novel ternary storage cells and techniques
for leakage reduction in ternary CAM", sections II.D and III): two 5T half
cells whose storage pull-ups are fed from the other half, so that a stored 0
or 1 loses a PMOS leakage path and the unused fourth state cannot be held.
WRITE1 releases the column's driver source SRC onto a weak foot and, where
VDD is short of what the flip needs, lifts the selected wordline through a
boost capacitor whose plate a current-balance regulator holds at a level
that tracks the access device's threshold, without ripple and within the
devices' 1.95 V rating; reading back runs only in test, with the wordline
at VDD minus an NMOS threshold. Supply 1.6 to 1.95 V,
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
                                     (WE1 lifts the selected WL to its target: wl_driver)
 BLPRE_N -------->  [ bitline precharge + read inverters x32 ] -> Q1, Q2   bl_read

 TEST, CLK, RST_N -> [ marta_seq, SystemVerilog ] -> DONE, PASS, FAIL_ADDR[3:0]
                      (owns the control pins while TEST is high)
```

Encoding (S1, S2): 0 = (1, 0), 1 = (0, 1), X = (0, 0). Key 1 drives SL, key 0
drives SLB, a don't-care drives neither.

## Results

Figures come from the CI run of commit 0b63d60 on a clean clone
(`CI=true HOME=<empty> bash .ci/run`, 2026-12-25: 26 minutes 36 s on 8 cores,
150 CPU-minutes, exit 0). `signoff run signoff/marta.toml` ends **SIGNOFF
OPEN**: every row is met except six device-stress rows, which stand in
`signoff/pending` with their causes.
`signoff run signoff/mlseg8.toml` and `signoff run signoff/pc_cell.toml`
end SIGNOFF PASS. Each figure says where it comes from: **extracted** (the
matchline segments or the cell simulated as extracted from their drawn
layout, capacitance only, the other blocks as schematics), **schematic**
(junction areas, wire loads estimated from the drawn pitch) or **model**
(the timed model in Icarus, parameters from block simulations at the same
corner). Every column bench (write, read, mc, mcrider, rdhold, snm, leak,
stress, wlsweep) simulates the extracted cell with the periphery as
schematics. Corners: tt 1.8 V 27 C; ss 1.6 V 0 C; ff 1.95 V 85 C; sf (fast
NMOS, slow PMOS) 1.6 V 85 C; fs (slow NMOS, fast PMOS) 1.6 V 0 C; rows
marked "0/85" run at both temperature ends at each corner. The datasheet,
[doc/datasheet.md](doc/datasheet.md), has the pins, the timing, the
electrical table and the plots.

| row (specification) | limit | worst figure | where | source |
|---|---|---|---|---|
| search latency, one-symbol miss (0/85) | <= 3.0 ns | 2.364 ns | ss, 0 C | extracted |
| WRITE0 cycle (0/85) | <= 2.0 ns | 2.0 ns | every corner | schematic periphery, extracted cell |
| WRITE1 cycle, SRC released onto its foot (0/85) | <= 10 ns | 8.5 ns | every corner | schematic periphery, extracted cell |
| mismatch: hold, read, write, search, column hold (200 samples, ss, 0/85; WRITE0 judged at the end of its cycle) | 0 | 0 of 400 each | | extracted cell (search: extracted segments) |
| hold noise margin, mean - 3 sigma | >= 100 mV | 586.9 mV | ss, 0 C | extracted cell |
| hold noise margin, mean - 4 sigma (goal) | >= 100 mV | 581.2 mV | ss | extracted cell (sigma 5.6 mV) |
| leakage per cell, worst state, searchlines at mask | <= 10 nA | 0.085 nA | ff | extracted cell |
| supply power, 100 M searches/s, one hit in 16 | <= 1.0 mW | 0.694 mW | tt | schematic, extracted segments |
| model search latency error (0/85) | <= 15 % | 8.46 % | sf, 0 C | model against extracted |
| function at tt and at every corner (macro bench) | 0 | 0 of 356 checks | all five | extracted segments |
| sequencer on the model, read-back errors | 0 | 0 | ss, ff | model |
| replay of the sequencer's vectors on marta_crit | 0 | 0 of 292 checks | ss, ff | extracted segments |
| sequencer testbench failures; unknown outputs after reset | 0; 0 | 0; 0 | | RTL in Icarus |
| sequencer slack, slow / fast corner, 5% derate | >= 0 | +0.068 / +0.083 ns | 2.5 ns clock | routed (ORFS, sky130hd) |
| sequencer routing violations | 0 | 0 | | routed |
| stretch: leakage over a 6T-based cell | <= 0.8 | 0.574 | ff | extracted cell against schematic 6T cells |
| stretch: tester read-back access (0/85) | <= 15 ns | 8.50 ns | ss, 0 C | schematic periphery, extracted cell |

The project's own rows (doc/design_review.rst), same run:

| row | limit | worst figure | where |
|---|---|---|---|
| case1_column_hold, column_hold_peak: no unselected cell flips in a WRITE1 (0/85) | 1 | 1 | every corner |
| case1_margin_half1 / half2: riders' peak below their trip (0/85) | >= 0.2 V | 0.311 / 0.368 V | sf, 0 C |
| write_flip: the selected cell flips within 75% of WE1 (0/85) | <= 0.75 | 0.633 | ss, 0 C |
| mc_write0_cycle: WRITE0 done at the end of its 2.0 ns cycle, 200 samples (0/85) | 0 | 0 of 400 (slowest done 1.87 ns after WE0) | ss, 0 C |
| mc_fs_write, mc_fs_column_hold: mismatch at fs, 0 C, 200 samples | 0 | 0 and 0 | fs |
| mc_fs_write_hot: mismatch at fs, 85 C, 200 samples | 0 | 0 | fs, 85 C |
| mc_fs_column_hold_hot: mismatch at fs, 85 C, 200 samples | 0 | 0 | fs, 85 C |
| wl_write1_peak: highest WRITE1 wordline, VDD 1.60 to 1.95 V in 25 mV steps, detector +-30 mV, WE1 100 ns (0/85) | <= 2.2 V | 1.977 V | fs, 85 C, 1.95 V |
| wl_write1_over: WRITE1 wordline above 1.95 V, summed over the write, same sweep (0/85) | <= 0.5 ns | 0.123 ns | ss, 85 C |
| wl_plate_forward: boost plate's junctions at the end of the held WRITE1, same sweep (0/85) | <= 0.4 V | 0.151 V | ss, 85 C |
| wl_write1_fail: sweep points where WRITE1 does not flip within 7.5 ns (0/85) | 0 | 0 | |
| case2_ml_hold: a hit holds 10 us with PRE_N high (0/85) | 1 | 1 | every corner |
| case2_bl_hold: a '1' read holds over 1 us | 1 | 1 | ff |
| idle_current: the whole macro in idle | <= 2.56 uA | 0.377 uA | ff (7.5 nA at tt) |
| model_idle: model idle current against the whole macro | <= 20 % | 2.12 % | tt |
| model_rules: the model's X on short pulses and broken pin rules | 0 | 0 | tt |
| read_margin: read margin with the BL1-BL2 coupling of the extracted cells (0/85) | >= 0.2 V | 0.437 V | fs, 85 C |
| mc_fs_rider, mc_fs_rider_margin: one rider on SRC2, 200 samples | 0; >= 0.2 V | 0; 0.402 V | fs, 0 C |
| stress_peak: largest voltage across two terminals of any MOS device (0/85, 1.6, 1.75, 1.95 V) | <= 2.2 V | **2.247 V, open** | ss, 0 C (ml_sense) |
| stress_over: time above 1.95 V summed within one operation (0/85, three supplies) | <= 0.5 ns | **101.5 ns, open** | every corner (pc_cell compare stack) |
| stress_forward: worst forward-biased junction (0/85, three supplies) | <= 0.4 V | 0.328 V | fs, 0 C |
| stress_oxide_peak: largest gate pair (0/85, three supplies) | <= 2.2 V | **2.210 V, open** | ff, 0 C (bench buffer on Q2; the cell in WRITE0 2.23 V at a 10 ps step) |
| stress_oxide_over: gate pair above 1.95 V, summed within one operation | <= 0.5 ns | **6.12 ns, open** | ss, 85 C (the read wordline's lift of '1' nodes) |
| stress_hot_peak: drain to source while conducting | <= 2.2 V | **2.227 V, open** | ss, 0 C (ml_sense xsan1) |
| stress_hot_over: drain to source above 1.95 V while conducting, summed | <= 0.5 ns | **2.16 ns, open** | ss, 85 C |

Every open stress case is at the 1.95 V supply; at 1.6 and 1.75 V the
oxide and conducting pairs stay within the bound (worst gate pair 1.991 V,
at most 0.08 ns over in gate pairs and 0.43 ns in conducting pairs). The
wordline itself is within its rows at every supply; what remains is in the
drawn cell and amplifier and after logic edges (signoff/pending). The
stress bench runs at a 50 ps step limit, which misses the cell's 0.1 ns
SkB dip in a WRITE0: at 10 ps the same bench gives 2.232 V at sf, 0 C for
stress_oxide_peak, where 50 ps reads 2.195 V for that case
(doc/failures.md, item 89).

Planted faults, each a patch applied to a copy and caught by the row named:
fault-circuit-1 (the boost plate's hold-down gated by Q instead of QB, so
the plate is clamped while a boost is latched, row write1 at fs, 0 C),
fault-circuit-4 (the regulator's plate sink drawn at 9 um instead of
14 um, so the WRITE1 target sits too high, row wl_write1_over at
fs, 0 C: the access devices' gate above 1.95 V), fault-circuit-2 (the
matchline precharge at minimum width in the schematic, so the model needs
a longer precharge than the search gives, row model_latency at ss, 0 C),
fault-logic (the sequencer's read burst ends one word early, row
logic_bench), and fault-layout (an ML contact missing in the drawn segment,
LVS in mlseg8.toml). The three circuit faults run their bench at that one
corner through `tests/row_at_corner.sh`. The earlier fault-circuit-3 (the
plate pull-down XKNX left out) was taken out: with the regulator the plate
then dips 0.26 V below ground, within the junction row (doc/failures.md,
item 74).

Outside CI: `make full` runs the macro bench and the replay on the whole
16 x 16 macro (doc/full_macro.md); `make riders` (doc/rider_sweep.md) and
`make crossings` (doc/crossings.md) sweep the write window and the
process, supply and temperature crossings; `make plots` draws the
datasheet's waveforms and idle curve; `make flow` runs the sequencer's flow
on its own.

### CPU time

CPU time per bench (DR-8), from the CI run above; `make test` prints it
from the run folders. Each run is one single-thread process, or for the
model bench a sequence of them; the flow bench runs OpenROAD on two threads.
signoff ran six runs at a time, because a whole-macro run holds 5.2 GB.

| bench | runs | CPU minutes | longest run |
|---|---|---|---|
| search | 10 | 2.7 | 17 s |
| write | 10 | 2.6 | 18 s |
| read | 10 | 0.5 | 4 s |
| rdhold | 1 | 0.1 | 5 s |
| mc | 800 | 44.6 | 6 s |
| mcrider | 200 | 6.4 | 3 s |
| mcsearch | 400 | 18.9 | 5 s |
| snm | 400 | 7.5 | 2 s |
| leak | 1 | 0.1 | 7 s |
| idle | 2 | 6.6 | 311 s |
| power | 1 | 4.1 | 248 s |
| macro | 5 | 8.3 | 111 s |
| model | 13 | 7.1 | 128 s |
| replay | 2 | 11.2 | 346 s |
| seqtb | 1 | 0.1 | 8 s |
| stress | 10 | 12.0 | 80 s |
| wlsweep | 10 | 4.5 | 28 s |
| flow | 1 | 2.9 | 176 s |
| all | 1877 | 140.3 | 346 s |

The faults took 58 s (marta: the three circuit faults run their bench at
one corner through `tests/row_at_corner.sh`). The whole CI run took 26
minutes 36 s on 8 cores and 150 CPU-minutes (user and system time of
`.ci/run`), within the budget of 35 minutes and 180 CPU-minutes. On a
machine with two cores the same run needs at least 75 minutes of wall time,
within CI's 120.

The CI run of commit dab5446 took 58 minutes 34 s on 8 cores and 274
CPU-minutes: over the budget. Its decks and extracted netlists are those of
commit 375c43d, whose CI run took 26 minutes 35 s. On the machine of that
day each bench took 1.4 to 2.2 times its CPU time in the table, and the
whole macro's idle run at ff took 1394 s, its operating point reached
through gmin stepping; the tree of 375c43d took 28 minutes for that one run
on the same machine. At that speed two cores would need about 137 minutes,
past CI's 120. This is open (signoff/pending, ci-budget): no bench is
shortened yet.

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
The tap strips and their implants run to the cell's edges, so that cells
abut into one strip; at a block's ends (the segment's two ends, and both
sides of the cell drawn alone) the n-well goes 0.2 um past the n-tap and
each tap's implant 0.125 um past its tap, at the tap strip's height, which
the cell and the amplifier share. The sense amplifier sits at the cell-0
end, its wide PMOS as two fingers. Device sizes are the tables at the top
of the script. `make plot` writes `doc/mlseg8_layout.png`.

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

signoff's DRC does not report the kit's nsd.5a and psd.5a (diffusion or
tap enclosed by its nsdm or psdm by 0.125 um, except at a butted edge).
`make test` checks both rules on both drawn blocks with
`tests/implant_enclosure.py`; in the CI run of commit dab5446 both blocks
meet them.

`layout/pc_cell.py` writes the same cell on its own as
`build/gds/pc_cell.gds` (top cell `pc_cell`, ports labelled on metal and the
storage nodes S1, S1B, S2 and S2B on their crossing tracks), which
`signoff/pc_cell.toml` judges on DRC, LVS, extraction and the hold noise
margin. Every bench that holds pc_cell simulates the extracted cell, so the
column wires over the array, the row wires and the storage nodes' wiring
come from the layout. Only the wire from the array's edge into the
periphery, which is not drawn yet, is estimated (38 um of BL and SRC into
the write-driver and read strip, 10 um of SL and SLB from the searchline
drivers, 30 um of WL from the driver strip, at 0.2 fF/um). Wiring of one
extracted cell, every capacitor on the net summed (`signoff extract
signoff/pc_cell.toml pc_cell`):

| net | fF | net | fF |
|---|---|---|---|
| S1 | 2.42 | BL1, BL2 | 1.35 each |
| S1B | 2.29 | of which BL1-BL2 | 0.53 |
| S2 | 2.38 | SRC1, SRC2 | 0.98 each |
| S2B | 2.42 | SL, SLB | 1.42 each |
| WL | 1.46 | ML | 1.14 |

## Commands

    make demo    # the main job (about 2.5 minutes): the macro at tt writes a
                 # ternary pattern, searches it with masks and don't-cares,
                 # reads it back, and prints what it found against what it
                 # expected
    make test    # what CI runs (.ci/run): rebuilds and checks the generated
                 # files, checks the drawn blocks' implant enclosure, runs
                 # signoff on every configuration in signoff/, prints the
                 # time per bench and signoff/pending

Outside CI: `make full`, `make riders`, `make crossings`, `make plots`,
`make datasheet` (the datasheet's electrical table from the last `make
test`), `make flow` and `make flow-plot` (the sequencer's flow and its
picture), `make gds` (the drawn segment and cell) and `make plot` (the
segment's picture).

## Tools

- `signoff` (the project's sign-off command, on PATH): it judges the benches
  against the locked limits. Only **SIGNOFF PASS** is signed off; every open
  item is in `signoff/pending`.
- ngspice 45, with the SKY130 kit (sky130A) under `$PDK_ROOT`.
- Icarus Verilog 13 (`iverilog`, `vvp`) for the model and the sequencer.
- OpenROAD-flow-scripts at `$FLOW_HOME` with Yosys and OpenROAD, for the
  sequencer's flow on sky130hd.
- GNU make and Python 3 (generators, benches), KLayout's Python module
  (`$PYTHON_EXE`) for the layout scripts, and matplotlib for `make plots`
  only.

## Files

- `cells/`: one block a file, hand-written SPICE with the reason for each
  size beside the device: `pc_cell`, `sl_driver`, `ml_sense`, `write_driver`,
  `wl_driver`, `bl_read`, and the bench references `tcam6t_ref` and
  `tcam6t_min`. Levels above: `mlseg8` (8 cells and their sense amplifier,
  the drawn core, simulated as extracted), `marta_row` (two mlseg8),
  `marta_col` (the critical column), and, generated, `marta_crit` (critical
  row and column, the rest as loads derived from the cell's own capacitance)
  and `marta` (the whole macro).
- `model/marta_model.sv`: the timed real-number model. `tb/`: its
  testbenches (search latency, pin rules, idle sweep) and the sequencer's
  (self-checking bench and reset test).
- `rtl/marta_seq.sv`: the test sequencer. `flow/`: its ORFS configuration,
  constraints and routed-timing script (run by `tools/flow.sh`).
- `benches/`: plain ngspice decks, one a bench; most are written by the
  generators in `tools/` and say so in their first lines. Command benches:
  `tools/model_bench.py` (model), `tools/seqtb.py` (seqtb), `tools/flow.sh`
  (flow), `tools/stress.py` (stress: every MOS device's terminal voltages
  and junctions over a write, read and search sequence at 1.6, 1.75 and
  1.95 V).
- `tests/cases/seq_vectors.txt`: the sequencer's recorded vectors
  (generated by `tools/record_vectors.py`), which `tools/gen_replay.py`
  turns into the replay bench. `tests/faults/`: the planted faults.
  `tests/implant_enclosure.py`: the drawn blocks' nsd.5a and psd.5a.
- `signoff/`: `marta.toml` (benches, cells, the project's own rows), the
  locked limits copied from the project's lock, and `pending`.
- `layout/`: `mlseg8.py` (the drawn segment), `pc_cell.py` (the cell on its
  own) and `plot_layout.py`.
- `doc/`: `datasheet.md` (the user guide), `test_mode.md` (the sequencer's
  pins and timing, the model's pin rules, the vector format),
  `architecture.md` (the write path after the first cut's review and the
  regulated WRITE1 assist),
  `design_review.rst` (every review finding with its fix and the test that
  covers it), `failures.md` (each design failure, its cause and its fix),
  `full_macro.md`, `rider_sweep.md` and `crossings.md`.

In an ngspice 45 subcircuit call of 100 or more nodes the supply node vdd
in the 100th place or later is left unconnected without a message
(doc/failures.md, item 17), so the 135-pin macro is a netlist fragment at
the deck's top level, not a subcircuit.
