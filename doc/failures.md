# Design failures met, their causes and fixes

Each entry: what failed, its cause, its fix. Figures are schematic figures
from `signoff sim` runs named beside them.

## pc_cell

1. **WRITE1 disturbed the column at sf with minimum-length devices.**
   First cut: access 0.55/0.15, driver 0.42/0.15, pull-up 0.42/0.5. In a
   16-cell column (15 unselected halves storing 0) the floating SRC1 rose to
   0.51 V at the flip against a trip of 0.55 V (sf, 1.6 V, 0 C): 40 mV of
   margin for the unselected cells. Cause: a strong driver leaves only a
   small I*R drop between Sk and SRCk, so SRCk follows Sk up to the trip.
   Fix: the driver made long and weak (L = 1.0 um) and the access wider
   (W = 0.84 um): SRC1 at the flip 0.29 V at sf, 0.39 V at fs, 0.46 V at ss.
   (Exploratory column runs at each corner, idealised drivers.)
2. **A long pull-up alone did not lower the trip at ss, 0 C.** With the
   pull-up at L = 1 to 2 um the SkB inverter still tripped at 0.60 V at ss:
   the trip is pinned near the pull-down's threshold, 0.80 V for
   nfet_01v8 at L = 0.15 um at ss, 0 C. Cause: this kit's nfet threshold
   falls with length (0.65 V at 0.5 um, 0.61 V at 1.0 um, measured by
   constant current at ss, 0 C). Fix: pull-down 0.84/0.5.
3. **A very weak driver stopped the flip at ss.** With the driver at L = 2
   to 3 um the selected cell no longer flipped within 7 ns at ss, 1.6 V,
   0 C. Cause: the fast first rise of Sk couples SkB up to 1.83 V through
   the long devices' gate overlap, and the pull-down, barely above its
   threshold at the NMOS-passed level (about 0.65 V), discharges it over
   tens of ns. Fix: driver L = 1.0 um, the shortest that keeps the margin.
   Still open: at ss the margin of SRC1 to the unselected trip is 0.13 V,
   short of the architecture's 0.2 V budget (signoff/pending).

## Column periphery (write_driver, wl_driver, bl_read) and the column benches

4. **Read level too low.** The wordline reached only 0.86 V at ss, 1.6 V,
   0 C (access overdrive about 0.06 V). Cause: a 4 um source follower against
   a 0.42/4 bleed. Fix: follower 20/1.0 with its body on WL, bleed 0.42/16:
   1.01 V at ss, overdrive 0.28 V (read bench, ss).
5. **WRITE0 slowed by the read follower.** WRITE0 took 2.61 ns at ss, 0 C.
   Cause: the follower's gate-to-WL capacitance loaded the write pull-up.
   Fix: the follower is on in writes too; WRITE0 2.27 ns, WRITE1 9.95 ns at
   ss, 0 C. Still over the 2 ns of the WRITE0 row at ss and sf: the SkB
   pull-up (0.42/1.0) takes 1.7 ns to bring SkB to 0.9 VDD (pending).
6. **Slow benches.** Write and read runs took 25 to 50 s. Cause: DC sweeps
   of a replica inverter re-solved the whole column at every point. Fix: a
   self-biased replica (input tied to output) for the trip and a slow gate
   ramp for the access threshold; 2.5 to 5 s a run. A ramped replica first
   read the trip 55 mV high from output lag; checked against the DC value.
7. **mc counted one fault twice, and read too briefly.** A late write also
   counted as a failed read, because the read was judged against an
   intermediate state; and a 7 ns read window gave a false read failure at
   ss. Fix: reads are judged against the final state, a disturb only where
   a node was clearly set when the read began; 12 ns read window in mc and
   read alike.
8. **WRITE1 half 2 does not flip within the WE1 pulse at fs, 0 C** (the
   corner with the slowest nfet here), and fails under mismatch at ss, 0 C
   (write_fail in 51 of 200 samples). Cause: 15 storage nodes ride on SRC2,
   about 10 fF each of SkB-inverter gate, and the NMOS-passed level is close
   to the pull-down's threshold. Open (signoff/pending).
9. **SRC1 overshoots the unselected trip at ss and sf, 0 C** when only one
   cell (the X) rides on it (second review case 1): margin -0.037 V at ss.
   No unselected cell has flipped in any run so far; open against the
   architecture's 0.2 V budget (signoff/pending).

## Cell benches (snm, leak) and tcam6t_ref

10. **Hold margin quantised to the sweep step.** Sweeping x and
    interpolating put the square on the 10 mV step, because the transfer
    curves are almost vertical. Fix: sweep the rotated coordinate u through
    forcing sources in the circuit; checked against a vertex walk within
    2 mV.
11. **Forcing resistors left on** between sweeps read half 2's margins as 0;
    the states_held check caught it. Fix: all four set before every sweep.
12. **Wrong bitline level for the leakage comparison.** The least-leakage
    level first came out at VDD because the bitline drivers' current was not
    counted. Fix: ammeters on the bitline drivers; both cells leak least with
    bitlines at 0.

## Search path (sl_driver, ml_sense) and the row benches

13. **The sense amplifier barely skewed.** Ratioing or lengthening its NMOS
    moved the trip by less than 0.03 V: at ss this kit's nfet threshold is
    high and falls with length. Fix: two minimum NMOS in series under a
    1.5 um PMOS, 0.04 to 0.08 V higher and 0.04 ns faster at ss; the trip
    is still only 0.46 to 0.64 VDD across corners (a DC study).
14. **A stalled hit drooped without a keeper.** With PRE_N held high the hit
    word's matchline fell to 0.91 V after 1 ms at sf, 1.6 V, 85 C, still
    falling (second review, case 2). Fix: a 0.42/2.0 keeper PMOS from the
    sense amplifier's output; the miss is 0.11 ns slower at sf, 85 C.
15. **The 10 us stall took over 10 minutes to simulate.** With no maximum
    step, ngspice used the 10 ps print step as its maximum over the whole
    stall. Fix: the search bench's transient has a 2 ns maximum step; the
    latency edges are measured on the fine points before the stall.
16. **A first power figure of 0.213 mW was wrong.** It came from the array
    written as one subcircuit of 162 ports, whose rows ran without supply
    (item 17). Fix: the array is a netlist fragment; 0.594 mW at tt.

## Tools

17. **A long subcircuit call left the rows without supply (ngspice 45).** The
    first macro deck called marta_crit (135 pins) and marta_row (101 ports):
    the rows ran without VDD (their storage nodes sat at 0.97 V) and 283 of
    356 checks failed at tt. Cause, measured on test subcircuits: in a call
    of 100 or more nodes, the supply node vdd (also the name of a .param) in
    the 100th place or later is not connected; ngspice puts a stray node
    '{vdd}' in its place, without a message. Calls of 99 nodes connected in
    every test; plain names past the 100th connected in a resistor test.
    Fix: marta_crit, marta and marta_array are netlist fragments at the
    deck's top level; the macro writes a row out as its two mlseg8 (54
    ports); marta_row (100 ports) takes its supply under a name apart from
    any parameter.
18. **A check line that starts with 'error' voids a signoff run.** The macro
    deck printed 'error: ...' for each mismatch, which signoff reads as an
    ngspice error. Fix: such lines start with 'mismatch:'.

## Write path after the first cut's review (RV-1 to RV-3)

Each entry is one attempt at the rows write1, mc_write and the riders'
margins, with its figure. Runs: `signoff sim signoff/marta.toml write
--corner C` on the schematic, with the write bench of the first cut (9 ns
WE1) unless the entry names the reworked bench.

19. **Attempt 1, a longer access.** Access 1.5/0.5 in place of 0.84/0.15:
    half 2 flipped at 9.55 ns of the 9 ns WE1 at fs, 0 C (no figure), rider
    margin 0.023 V with one rider. Cause: at 1.6 V, slow NMOS, 0 C, the
    access is a source follower whose level at a few uA is 0.74 to 0.77 V
    whatever its length (a DC study of W = 1 um devices at fs, 0 C), just
    above the SkB trip (0.64 V); the lower threshold of a long device is
    spent on its smaller current.
20. **Attempt 2, a weaker driver.** Driver 0.42/2.0 with the longer access:
    half 2 did not flip at all at fs, 0 C (S2 crept from 0.55 to 0.66 V over
    6 ns). Cause: the same source-follower ceiling; a weaker driver only
    slows SRC's rise and with it the node's.
21. **Attempt 3, a lower trip and a bounded SRC.** Pull-up 0.42/3.0,
    pull-down 2.0/0.5, access 1.5/0.15, and a weak always-on foot (0.42/2.0)
    on each SRC: half 2 flipped at 6.95 ns at fs, 0 C (ss, 0 C: 5.79 ns),
    rider margin 0.19 V at ss, 0 C against the cell's own trip (0.55 V). The
    window is open but the flip sits in the pull-down's subthreshold region,
    past 75% of any WE1 that fits the 10 ns cycle, with no room for
    mismatch. Cause: the passed '1' is pinned by the access threshold, and
    the trip by the pull-down's, at the same corner.
22. **Fix: a boosted wordline in WE1.** With the wl_driver's supply raised by
    0.2 V in a study (a bench edit, not a design), the flip of attempt 3's
    cell came at 1.67 ns. The wl_driver now kicks WL above VDD once it has
    reached VDD in WE1 (doc/architecture.md). With a 2.0/1.0 capacitor the
    kick was 0.1 V and the flip 3.43 ns at fs, 0 C; with 4.0/1.0, 0.2 V
    (2.26 V peak at ff, 1.95 V, 85 C) and 2.17 ns. The cell went back to
    its first sizes with a stronger pull-up (0.42/0.5, trip 0.68 V at fs,
    0 C) and the SRC foot 0.42/1.0: every corner writes with rider margins
    of 0.31 V or more.
23. **The read bleed drained the boost.** Mismatch at fs, 0 C (40 samples,
    mc bench with a 6 ns WE1): 3 write failures; in sample 29 half 2 never
    flipped while WL sagged from 1.80 to 1.72 V over 4 ns. Cause: the
    always-on bleed of the read level (0.42/16) sinks 2.6 uA from the
    boosted wordline. Fix: the bleed is gated by RD, since only a read
    needs it; 0 failures in the same 40 samples.
24. **Flip margin under mismatch.** With the pull-down at 0.84/0.5 the worst
    flip over 40 samples at fs, 0 C was 4.10 ns of the 6 ns WE1. Fix:
    pull-down 1.26/0.5, which lowers the trip by 14 mV: nominal flip 2.5 ns,
    worst of 40 samples 3.30 ns (ss, 0 C: 3.12 ns).
25. **The wrong-phase SRC switch is not caught by the write rows.** Driving
    the SRC switches from H1 and H2 (on during WRITE1, off otherwise) left
    the write passing at fs and ss (flip 3.15 ns against 2.5 ns): with the
    boost the cell writes even with SRC grounded, and in hold the foot keeps
    SRC at 0. This is a finding about the design, not a failure: the
    floated SRC now buys about 0.6 ns of the flip. The planted circuit fault
    is therefore a slip in the boost's kick driver, which the write row
    catches (tests/faults/circuit_boost_polarity.patch).

## mlseg8 layout (layout/mlseg8.py, signoff/mlseg8.toml)

26. **Local interconnect too close under the compare stack.** The first
    draft failed DRC on li spacing (KLayout li.3, 16 places; Magic, 64 edge
    pieces): the searchline gate's contact pad, with its 0.08 um li
    extension upward, came 0.10 um from the ML contact's li. Fix: that pad
    extends its li along the row instead. Run: `signoff run
    signoff/mlseg8.toml --only drc` on the first draft.
27. **N-well short of the n-tap at the ends of the segment.** Magic reported
    diff/tap.10 (N-well overlap of N-tap below 0.18 um) in 16 places at the
    two ends, because the tap and the well both stop at the cells' edges.
    Fix: the top cell carries the n-well 0.2 um past both ends. Same run.
28. **Initial states lost on the extracted segment.** Every search run
    stopped with "ngspice: .ic syntax error" once mlseg8 was simulated from
    its layout. Cause: the extracted segment is flat, so cell 0's node s1 is
    xc0_s1 inside mlseg8, not a node of a subcircuit xc0. Fix: the bench
    generators (tools/rowbench.py, gen_macro.py, gen_power.py,
    gen_mcsearch.py) name the inner nodes of a drawn segment that way;
    `signoff sim signoff/mlseg8.toml search --corner ss` then gave 2.216 ns.
29. **The extracted search row was held to the searchline driver's layout.**
    With sl_driver listed as a cell of signoff/mlseg8.toml, the whole run
    failed the row with "sl_driver has no layout yet; met on the schematic".
    Fix: the row decks include the driver's schematic themselves, as bench
    fixture; signoff/marta.toml lists sl_driver and drops that copy. The
    whole run then passed (SIGNOFF PASS, worst 2.216 ns at ss, 0 C,
    extracted).

## Idle current (idle bench) and the power bench

30. **The periphery drew 1000 times the cells' idle current.** The first
    idle run of the whole macro gave 21.27 uA at ff, 1.95 V, 85 C: cells
    0.017 uA, sense amplifiers 2.08, searchline drivers 4.11, PRE_N buffer
    0.26, wordline drivers 5.54, write drivers 6.58, bitline read 2.70
    (`signoff sim signoff/marta.toml idle --corner ff`, schematic, first-cut
    blocks). Cause: every PMOS that is off in idle with VDD across it was a
    0.15 um pfet_01v8, which leaks 35 to 50 nA/um at ff, 85 C. At 0.18 um
    the same device leaks 0.1 to 2.5 nA/um and at 0.2 um below 0.2 nA/um,
    for 0.73 and 0.63 of the drive at ss, 0 C (`python3 tools/pfet_sweep.py
    ff 1.95 85`, single devices). Fix: those PMOS at L = 0.18 (0.2 and 0.25
    where speed does not matter), widened to keep their drive; 0.237 uA at
    ff.
31. **The longer sense-amplifier PMOS slowed the miss by 70 ps.** With the
    SA PMOS at 2.0/0.18, equal in drive at ss to the old 1.5/0.15, the
    search latency at ss, 0 C went from 2.12 to 2.19 ns (search bench,
    schematic segment). Cause: the higher threshold lowers the SA trip by 35
    to 50 mV (DC sweep of the SA inverter), and the PMOS works near
    threshold while ML falls through the trip, so equal on-current does not
    give equal speed. A third series NMOS won back 10 ps, a 3.0 um PMOS and
    a 1.26 um output NMOS 35 ps, but neither fits the drawn segment: its SA
    PMOS are two fingers under the n-tap, and a wider output NMOS breaks
    licon.14 (Magic). Kept: SA PMOS 2.0/0.18, output inverter 0.84/0.18 and
    1.7/0.18 (its two devices share one gate line, so one length); 2.364 ns
    at ss, 0 C on the extracted segment, against 2.298 ns with the first
    sizes (`signoff sim signoff/marta.toml search --corner ss`).
32. **The longer WE and ANY inverter PMOS slowed WRITE0.** At 1.26/0.2 they
    cost WRITE0 20 ps at ss, 0 and 85 C (2.35 ns against 2.33, write bench).
    Cause: their gates hang on the NOR gates' 0.42 um pull-downs. Fix:
    1.26/0.18: 2.33 ns again.
33. **Wider drains on the bitline slowed the read.** The BL pull-up at
    4.0/0.18 and the precharge at 1.5/0.2 took the read access at ss, 0 C
    from 7.58 to 7.73 ns (read bench). Cause: the added drain junction and
    overlap on a bitline that a read-level cell discharges with a few uA.
    Fix: pull-up 3.5/0.18 and precharge 1.0/0.2: 7.63 ns.
34. **The WRITE1 boost brought the idle current back over the row.** With
    the boost path of wl_driver as it first came from main, the macro drew
    2.96 uA at ff (wordline drivers 2.80 uA; idle bench on the merged tree).
    Cause: the kick driver rests with K1, BST and BA low, so three more
    0.15 um PMOS (3.36, 0.84 and 0.42 um wide) sit off with VDD across them
    in each of the 16 drivers. Fix: 0.18 um devices brought it to 0.285 uA;
    main's own fix, taken in the merge, hangs the kick driver's PMOS from a
    header and draws BA's PMOS 0.5 um long: 0.282 uA (wordline drivers
    0.123 uA).
35. **The power bench neared its 20-minute limit.** On the whole macro with
    the drawn segments extracted it took 1109 s at tt (`signoff sim
    signoff/marta.toml power --corner tt`, 0.790 mW). Cause: some 6,000
    devices on ngspice's default sparse solver. Fix: `.option klu` in the
    deck; the same deck run by hand with KLU took 879 s and gave the same
    figures (0.790289 mW). A 200 ps maximum step saved only another 100 s
    and moved the figure by 0.2 %, so the step stays at 100 ps.

## The timed model (model bench)

36. **The model's idle current was 58% high at tt.** Fitted per block as
    ln I = a + b dV + c dT + d dV dT through 1.6 and 1.95 V at 0 and 85 C,
    the model gave 9.54 nA at tt, 1.8 V, 27 C against 6.02 nA for the whole
    macro on transistors (model bench, `signoff sim signoff/marta.toml model
    --corner tt`). The same fixtures simulated at 1.8 V, 27 C summed to
    6.02 nA, so the blocks were right and the interpolation wrong. Cause: a
    block's idle current is a floor (junction and gate leakage) plus a
    subthreshold part that only dominates when hot, so ln I bends over
    temperature. Fix: a third fit temperature (40 C, no corner's) and
    ln I quadratic in temperature: 6.01 nA at tt (0.2%), 0.28177 against
    0.28179 uA at ff.
37. **The model's WRITE1 minimum pulse was 0.16 ns at tt.** From the access
    current charging the storage node alone, against a flip of 2.6 to
    2.9 ns on transistors. Cause: until SkB falls, the node climbs together
    with SRC, which carries the column's riders (182 fF). Fix: the riders'
    capacitance in the equation, and every pulse minimum at least the width
    verified on transistors (WL_IN 5.6 ns in WRITE1, 0.8 ns in WRITE0,
    PRE_N low 1.0 ns, BLPRE_N low 2.0 ns).
38. **The model read its parameter file wrongly without failing.** Names
    held in SystemVerilog string variables compared wrongly in Icarus 13;
    vvp printed "VVP ERROR" lines, kept the built-in values and exited with
    0, so the first model bench runs reported the built-in figures.
    Likewise $isunknown on a two-bit vector returned true for 2'b00 and
    wrote an unknown into every WRITE1 cell. Cause: Icarus's support for
    string methods and $isunknown. Fix: names read into bit vectors,
    unknowns tested with a reduction XOR, and the model bench fails on any
    VVP ERROR or FATAL line.

## Replay and the full-macro runs (make full)

39. **The replay's summary lines voided a run.** The first replay deck, on
    stand-in vectors at ss (`signoff sim signoff/marta.toml replay --corner
    ss`), gave 0 errors in 149 checks, but signoff voided the run on 36
    ngspice errors such as `&f17.: no such variable`. Cause: the summary
    line printed a '.' for each bit that marta_crit cannot answer, and a '.'
    right after `$&f17` is read as part of the vector's name. Fix: the bits
    of each word or column are printed as a group, and groups are separated
    by spaces.
40. **make full reported a passing run as failed.** The macro bench on the
    whole macro at tt gave 0 errors in 1376 checks (9.7 min), but the
    script's filter for ngspice errors also matched the bench's own
    `errors = 0` line. Fix: the filter takes "error" only as a whole word
    at the start of a line or followed by a colon, as ngspice prints its
    errors.
41. **The replay timed out at ss in CI.** On the 2.5 ns vectors (925 ns of
    pins) the replay took 668 s at ss on a lightly loaded machine, but in
    the whole CI run (commit 1efdfd4, eight benches at a time) it had not
    finished after 20 minutes. Cause: the transient's 50 ps step limit over
    long idle stretches. Fix: a 200 ps limit. The same deck run by hand at
    ss took 312 s against 672 s at 50 ps (100 ps: 406 s), with 0 errors in
    292 checks and every sampled level within 0.11 mV of the 50 ps run.
42. **Whole-macro runs were killed for memory in CI.** In the same CI run
    the power bench and the idle bench at tt ended with exit code -9. Cause:
    a whole-macro ngspice run holds 4.6 GB, and the model bench added three
    of them (tt, ff and ff at 85 C) to the power and idle benches' three,
    beside a full-macro run outside CI, on a 24 GB machine. Fix: the model
    bench runs the whole macro at tt only (row model_idle at tt, where the
    model interpolates), and `make test` runs signoff six runs at a time.
43. **The first full replays at ss and ff did not finish.** In the first
    `make full FULL_CORNERS="tt ss ff"` the replays at ss and ff ended with
    ngspice exit -9 after 26.9 and 3.9 min. They were stopped to leave
    memory for a whole CI run on the same machine, in which the
    out-of-memory killer had already stopped two whole-macro benches (item
    42). Cause: a full replay holds about 4.6 GB, as does each whole-macro
    bench, on a machine of 23 GB. Fix: make full reports each run's peak
    memory, and it is run with no whole-project signoff run beside it.
