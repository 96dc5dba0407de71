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

## The drawn cell and the device rating (stress bench)

Figures from study runs of the write and stress benches on copies of the
tree, at the corner named, unless a `signoff sim` run is named.

44. **A replica-flip detector overshot.** The first regulated assist
    stopped the kick when a replica half-cell flipped; the replica's flip
    came after WL had passed 1.95 V (2.08 to 2.11 V). Cause:
    the replica's flip time is the very delay the detector must beat. Fix:
    a level detector on WL itself (a replica access over a long NMOS).
45. **A static reference made of a PMOS moved with VDD and temperature.**
    A detector comparing WL with a PMOS threshold below VDD gave a target
    that rose with VDD and drifted with temperature. Cause: the reference
    rode on VDD and on the PMOS threshold, not on the NMOS one. Fix: both sides of the detector NMOS with their gates on WL, so that the
    target follows the NMOS threshold that the flip depends on (1.88 V at
    fs, 0 C; 1.69 V at tt, 27 C).
46. **A single comparator made the boost a bang-bang loop.** With one
    threshold and one plate driver, WL swung between 1.76 and 1.98 V.
    Cause: the detector's lag against the plate's full-swing step.
    Fix: a coarse comparator that stops the fast pull-up about 0.1 V below
    the target, and a slow pull-up and pull-down around it.
47. **A threshold-difference comparator had the wrong slope.** Comparing
    two NMOS thresholds gave a target that fell where it had to rise.
    Fix: one sense NMOS at the access's length (0.15) against PMOS current
    references.
48. **References gated by XA slowed the flip.** With the detector's PMOS
    references on only in the window, TR2 settled late and the flip over
    WE1 rose to 0.73. Fix: the references always on; in idle RS
    is 0 and they carry no current.
49. **A 20 um sense NMOS loaded RS.** Its gate slowed RS, so WL peaked at
    2.03 V. Fix: a 6 um sense device and the coarse comparator of item 46.
50. **The plate was dragged below ground at the end of WRITE1.** With the
    plate floated as WL fell, BST went to -0.77 V in the stress bench, a
    forward bias of the capacitor's junctions. Fix: XKNX pulls the plate
    down one gate after WL_IN falls, before the wordline does. The planted
    fault circuit_plate_release takes it out again (stress_forward 0.60 V).
51. **Reordering the logic stacks alone did not cut their dips.** Cut-off
    inner nodes of NAND stacks in wl_driver and write_driver were coupled
    0.17 to 0.3 V below ground by a falling input and stayed there for over
    100 ns (the device above then saw VDD plus the dip, 171 ns over 1.95 V).
    Putting the rarely moving input on top was not enough, because WL_IN
    falls alone in a read and WRITE0 and WE1 in another row's write. Fix: a
    pull-up on each inner node, on only while the device below it is off.
52. **Long pull-ups let the node be kicked above VDD.** The first stack
    pull-ups were 0.42/0.5; WL_IN's rising edge then lifted BAX to 2.16 V
    (2.25 V peak) and a data edge lifted A2X to 2.21 V (fs, 1.95 V) before
    the NMOS below took over. Fix: 0.42/0.15. A pull-up on G3X gated by QB
    left the node cut off above VDD for 100 ns at 85 C; it is gated by
    WL_IN. BD on top of the BOFN NAND was kicked 0.29 V above VDD through
    the delay line's weak output, so BA stays on top.
53. **The boost loop sets its latch more than once at 1.75 V.** At fs,
    1.75 V, 0 C SETN pulses while TR2 toggles, and each fall coupled QX to
    -0.26 V (2.01 V across XQ3 for 1.35 ns); TR2's rise lifted TY above VDD
    (0.45 ns over 1.95 V). Fix: a pull-up on QX gated by SETN and a
    pull-down on TY gated by QB.
54. **The end of the window cut off three more stack nodes.** The review
    of the assist found FX, SX and SEX without pull-ups: Q falls at the
    window's end while TR1 is still low, which left XFU3 at 2.0 V for 0.53
    ns (ss, 0 C, 1.75 V) and 0.58 ns at fs, 0 C, 1.85 V. Fix: pull-ups on FX
    and SX gated by Q, and on SEX gated by K1.
55. **The target's spread left no room under 1.95 V.** With the replica
    1.68/0.15 over 0.6/0.5 the target had a sigma of 20 mV at fs, 0 C,
    1.75 V (60 DC mismatch samples); the review's +3 sigma case (a 36 mV
    gate offset) took WL to 2.05 V and the ripple over 1.95 V every cycle.
    Doubling the reference PMOS and the divider foot did not help (19.5 and
    20.3 mV), nor a 24 um sense NMOS. Cause: the replica pair dominates.
    Fix: replica 3.36/0.15 over 1.2/0.5 (13 mV, 100 samples) and the
    references 0.6 wide to bring the mean back to 1.87 V. The flip over
    WE1 at fs, 85 C rose from 0.53 to 0.64.
56. **The target falls faster with temperature than the flip's need.** At
    fs, 85 C (outside the mismatch rows) 5 of 200 samples did not flip
    within WE1 with the first slow pull-down (item 58), 1 with the
    0.42/0.5 one, and 2 of 200 after item 55 (`signoff sim
    signoff/marta.toml mc --corner fs`); ss, 85 C has none. Cause: the
    target drops about 0.14 V from 0 to 85 C. Fix for none yet: a
    reference with less temperature slope. Listed in signoff/pending.
57. **The stress bench still counts devices above 1.95 V.** After items 50
    to 56 (`signoff sim signoff/marta.toml stress`) the wordline stays
    within the rating and no junction passes 0.33 V, but four kinds of
    case remain. (a) The compare stack's inner node (N1, N2) of a cell
    whose S falls while its searchline is low is coupled 0.23 to 0.24 V
    below ground by the storage device's gate and is cut off: a DC study
    at fs, 0 C gives 13 pA into it at -0.234 V, and a transient study of
    the two extracted devices alone left it at -0.210 V after 3 us. The
    searchline device then holds VDD plus the dip (2.19 V at 1.95 V,
    1.99 V at 1.75 V) until the next search that turns it on: 106 ns in
    the bench, unbounded in use. The same happens after every miss to each
    cell whose searchline was high over S = 0. (b) The storage nodes are
    held by 0.42/0.5 devices, sized for the trip and the idle current, so
    a wordline or bitline edge coupled through the drawn wiring leaves them
    16 to 21 mV past a rail for 2 to 5 ns, and a fast WRITE0 fall of Sk
    couples SkB 0.26 V below ground for 2 ns (2.21 V across the SkB
    pull-up). (c) The sense amplifier's NSA stack node dips 0.30 V below
    ground after a miss (2.25 V for 3.6 ns at ss, 0 C). (d) At 1.95 V, 56
    periphery devices are above 1.95 V for more than 0.5 ns at some corner
    after logic edges, the worst in bl_read (2.18 V for 4.2 ns). At the
    1.95 V supply the bound leaves no room for a node coupled past a rail.
    Fix for none yet: (a) needs a cell that never cuts off the stack node
    (a device more per stack, or another search protocol), (a) and (b) a
    redrawn cell, (c) a stack-node pull-up in the amplifier, which is drawn
    in the segment, (d) gates whose outputs are held through their edges.
    Both rows stay in signoff/pending with their best figures.
58. **The slow plate pull-down was twelve times the slow pull-up.** With
    XKNS at 0.84/0.25 against the 0.42/0.5 pull-up, each correction threw
    the plate down by about 1 V and WL swung between 1.64 and 1.91 V every
    3.6 ns (fs, 0 C, 1.6 V, stress bench). Fix: XKNS 0.42/0.5, a swing of
    1.74 to 1.90 V. The loop still oscillates (doc/architecture.md, "Costs
    and limits" of the assist).
59. **Summed time and the oxide and hot-carrier rows fail at every corner.**
    With the stress bench's time over the rating summed within each
    operation and the new figures (`signoff sim signoff/marta.toml stress
    --corner X` for tt, ss, ff, sf and fs at 0 and 85 C, before any circuit
    change), stress_over is 101.5 ns everywhere (the compare stack node of
    item 57, within the held WRITE1), stress_oxide_v 2.201 to 2.229 V,
    stress_oxide_ns 3.8 to 6.2 ns, stress_hot_v 2.201 to 2.229 V and
    stress_hot_ns 1.6 to 3.1 ns. Cause: the peaks are the cell's SkB dip in
    WRITE0 (item 57 (b): XMC2 gate to body and the SkB pull-up conducting,
    at every corner) and the amplifier's NSA node (xsan1 conducting by the
    bench's rule with Vgs 0.32 to 0.33 V, 2.227 V at ss, 0 C and 2.208 V at
    fs, 0 C). The times are at 1.95 V, where a node coupled 2 to 50 mV past
    a rail for a few ns is enough: at fs, 0 C about 190 devices have a gate
    pair above 1.951 V for more than 0.5 ns within one operation (the read
    wordline's rise lifts every '1' storage node of the selected row about
    50 mV above VDD for 4 to 6 ns; the search and the WRITE1 wordline do
    the same in other cells, the amplifiers and the wordline driver), and
    bl_read's read PMOS conducted with RB 4 mV below ground for 2.5 to
    3.1 ns. Fix: item 61 for bl_read; the rest is open (signoff/pending).
60. **A slower bitline fall does not save SkB in WRITE0.** Study decks
    (the stress bench's 1.95 V deck at fs, 0 C cut to 4 ns, BL2 forced
    through 100 ohm in place of write_driver's XO2N, raised to VDD at WE0's
    rise and ramped down from WL's rise) gave S2B minima of -0.293 V as
    built (10 ps steps), -0.348, -0.250 and -0.167 V for ramps of 0.3, 0.6
    and 1.0 ns, and -0.177 V for a fast step to 0.8 V followed by 0.7 ns to
    0; S2B stayed below -1 mV for 0.21 to 0.43 ns in each, and with the
    1.0 ns ramp S2 was still at 1.24 V at 1.9 ns, too late for the 2.0 ns
    WRITE0. Cause: S2B is cut off while S2 passes below about 0.7 V (the
    pull-down XMN2 is off and the 0.42/0.5 pull-up barely on) and the
    pull-up needs about 1 ns to restore it, so any fall of S2 that fits the
    WRITE0 couples it below ground; the dip does not come from the bitline.
    Not fixed: it needs the cell (a stronger SkB pull-up, less S-to-SkB
    coupling) or a slower wordline rise in WRITE0 (wl_driver), and neither
    was changed here.
61. **The bitline keeper coupled RB to the bitline.** bl_read's keeper was
    one 0.42/4 PMOS gated by RB, 14 fF of gate between RB and the bitline.
    When a neighbouring '0' read pulls a '1' bitline down by 0.3 V, RB was
    held 3.8 mV below ground for about 4 ns (fs, 0 C, 1.95 V), so the
    output inverter had 1.954 V from gate to drain (stress_oxide_ns 4.26 ns
    on xr2.xqn) and the read PMOS conducted with 1.954 V across it
    (stress_hot_ns 2.50 ns on xr2.xrp). A study deck without the keeper
    gave 0.29 ns. Fix: the keeper's weakness moved to an always-on 0.42/4
    PMOS with its gate on VSS (XKL), switched by a 0.42/0.25 PMOS on RB
    (XKS). Run on the stress bench at every corner, 0 and 85 C: xr2.xrp
    is no longer the worst of stress_hot_ns anywhere (its own worst is
    1.67 ns at ss, 85 C, with RB 1.2 mV below ground), and stress_hot_ns
    fell from 2.50 to 2.16 ns at fs, 0 C (now xwld.xdn1). Rows read_access (8.50 ns at ss, 0 C),
    read_margin (0.437 V at fs, 85 C) and case2_bl_hold stay met (`signoff
    sim signoff/marta.toml read rdhold`).
62. **A keeper node left floating jumped to -6 V.** The first split keeper
    put the 0.42/4 device (gate on VSS) on the bitline side. In idle the
    bitline is at 0, so that device was off and KX floated at about
    0.67 V; as XKS turned on, KX jumped to -6.05 V for one step (fs, 0 C,
    1.6 V) and stress_peak_v read 7.7 to 12.8 V. Fix: the long device on
    the VDD side, so that KX is always held by an on device.
63. **A slower release of the bitline pull-down at the start of a read.**
    RD's rise turns off the write driver's bitline pull-down 0.5 ns before
    the precharge starts, and the pull-down's gate edge couples the floating
    bitline to -43 mV (fs, 0 C, 1.95 V), which puts 2.02 V across bl_read's
    devices from gate to drain for 0.9 to 1.6 ns. A study deck with the
    RD-gated NOR devices XD1N2 and XD2N2 at 0.42/1.0 (PD falls in about
    0.4 ns instead of 0.2 ns) still left -30 mV for 0.46 ns. Not kept:
    the gain does not bring the pairs within the rating, and the write
    driver was left as it was.
64. **The bitline fell in 0.07 ns at the end of a WRITE1 or a read.** The
    write driver's bitline pull-down (2.0/0.15) is turned on by a NOR whose
    series PMOS were 2.0/0.15, so a bitline at VDD fell in 0.066 ns at the
    end of a WRITE1 and 0.116 ns at the end of a read (study deck of the
    stress bench at ff, 85 C, 1.95 V, with item 61). That edge kicked
    bl_read's RB to -0.09 V and Q to 2.04 V, and at the end of the read
    left Q at -0.16 V and the tester's input buffer 2.214 V from gate to
    drain, a new oxide peak above 2.2 V at ff, 85 C and sf, 0 C once RB
    had lost the old keeper's load. Fix: the NOR's series PMOS at
    0.42/0.15 (XD1P1, XD1P2, XD2P1, XD2P2): the bitline falls in 0.14 and
    0.15 ns and RB dips to -0.06 V (0.42/0.25 gave 0.17 ns, no better).
    Rows write0 (1.8 ns), write1, write_flip (0.656), case1_* and
    column_hold_peak stay met at every corner (`signoff sim
    signoff/marta.toml write`). The buffer's pair fell to 2.08 V at ff,
    85 C but rose to 2.216 V at ff, 0 C (item 65).
65. **Q rang with the tester's buffer at the end of a read.** With item 64
    the stress bench at ff, 0 C still had Q at -0.165 V and 2.216 V from
    gate to drain on the tester's input buffer at the end of the read: the
    0.42/0.15 XQN pulls the small node Q down fast, and the buffer's output
    rising couples it below ground. Fix: XQN at 0.42/0.25. A study deck at
    ff, 0 C gave 2.131 V (0.42/0.5 gave 2.118 V but a '0' read 50 ps
    later; 0.42/0.25 left it where it was).

## CI time

66. **A whole CI run took 57 minutes.** The CI run of e63ca9d took 57
    minutes on 8 cores and 233 CPU-minutes, against at most 35 minutes and
    180 CPU-minutes wanted, and each macro bench run took up to 921 s.
    Cause, measured with `rusage all` in copies of the run decks (run by
    hand under /tmp with a `.spiceinit` holding `set ngbehavior=hsa`): the
    macro bench gave its transient no step limit, so ngspice held every
    step to the 20 ps print step (10,266 time points for 195 ns, none
    rejected), and it ran on the default sparse solver, as did the idle
    bench. Matrix loading took three quarters of the time. In a
    whole-macro run (idle, power and the model's idle run at tt) a further
    140 to 190 s go to the operating point: on each of its 27 iterations
    ngspice clears the matrix row of every node set by .ic (1,056 of them)
    against every node of the circuit. Fix: KLU and a 200 ps step limit in
    the macro bench (2,152 time points, 172 rejected), KLU in the idle
    bench and a 200 ps limit in the power bench, which already used KLU.
    CPU time of one run (`signoff sim signoff/marta.toml BENCH --corner C`,
    user seconds, on a machine shared with other runs):

    | bench, corner | before | after | figures before and after |
    |---|---|---|---|
    | macro, tt | 747 s | 110 s | 0 errors of 356 checks; every check level within 0.45 mV |
    | macro, ss | 821 s | 110 s | 0 errors of 356 checks; every check level within 4.3 mV |
    | idle, tt | 400 s | 203 s | macro_ua 8.078 and 8.088 nA (+0.13 %); 0 state errors |
    | idle, ff | 401 s | 294 s | macro_ua 500.30 and 500.29 nA (-0.003 %); 0 state errors |
    | power, tt | 470 s | 401 s | supply_mw 0.69503 and 0.69362 mW (-0.20 %); 0 search and state errors |
    | replay, ss | 415 s | not changed | 0 errors of 292 checks |

    The macro bench at ss before and at tt after, the idle bench at ff
    before and both power figures come from the same run decks run by
    hand. The power bench's own signoff runs took 395 and 414 s under
    different load, so its gain shows best in its time points (2,108 and
    1,435). The macro bench prints the same search and read lines before
    and after at both corners; the largest level change, at ss, is a MATCH
    low level (-0.005 and -4.3 mV, judged against 0.16 V). Tried and not
    kept: the replay at a 500 ps limit (337 s against 414 s at ss, levels
    within 3.1 mV, too little gain), and .ic on S1 and S2 alone in the idle
    bench, whose operating point then took longer (stopped after 7 minutes
    against 3). The faults' serial reruns at the end of a run (911 s in the
    CI run above) are unchanged.

## The WRITE1 regulator (review RC-1 to RC-3)

Study runs are the write bench's column (schematic periphery on the
extracted cell) with the detector's offset as a DC source on the replica's
gate; the sweep figures come from `signoff sim signoff/marta.toml wlsweep`.

67. **A plate driven by a PMOS source tracked VDD.** The first linear
    plate stage, a PMOS 3.0/0.5 with its gate on QB against the sink on RS,
    settled without ripple, but its current has VDD across the gate: the
    target rose 0.35 V per volt, to 2.006 V at 1.85 V (fs, 0 C) and 2.04 V
    with the detector 40 mV high. Fix: a pull-up current set by WL
    (item 70).
68. **A follower from TR2 onto the plate ran out of headroom.** An NMOS
    from VDD with its gate on TR2 lifts the plate to at most VDD minus a
    threshold, about 0.56 V at 1.6 V: WL held at 1.78 V at fs, 0 C and
    the flip took 3.7 ns. Fix: as item 67.
69. **A differential pair on RS was slow.** RS and a diode reference sit at
    about 0.75 V, so the pair's tail had no headroom and the pair ran in
    weak inversion: the plate took 2 to 5 ns to rise and the flip up to
    6 ns at fs, 0 C. Larger devices made it slower. Fix: as item 67.
70. **The plate sink's barrier lowering moved the target with VDD.** With
    the WL-set pull-up (NMOS 0.84/1.0, gate on WL, into a PMOS mirror) and
    a sink 20/0.15 on RS, the plate settles lower at a higher VDD and the
    short sink's threshold falls with its drain: 0.33 V per volt. A sink
    36/0.35 gave 0.2 V per volt. What is left comes from the pull-up's drain
    on the mirror's diode (VDD minus a PMOS Vgs), in triode: a DC study with
    the mirror on a fixed 1.6 V took the pull-up's VDD dependence away.
71. **The latch set at 1.90 V with the detector 40 mV high.** With the
    sink 36/0.35 and TR2 a replica tripping 20 mV below the target, the
    wordline sweep at fs, 0 C held WL at 1.971 V for 97.4 ns at 1.90 V
    (wl_write1_over 97.39 ns; every other corner 0.13 to 0.20 ns). Cause:
    the target's rise with VDD (item 70) keeps it above VDD up to 1.90 V.
    Fix: sink 44/0.35 and TR2's sink 15/0.35, the target 30 mV lower; the
    sweep then gives at most 0.196 ns (ss, 0 C, at 1.95 V, where WL only
    overshoots VDD at its edges).
72. **The VDD-flat comparator refused the hot boost.** TR2 as the old
    comparator (sense 6.0/0.15 against a PMOS reference with its gate on
    VSS) moves little with VDD but falls 0.15 V from 0 to 85 C. Set low
    enough (reference 0.42/1.0) to stay clear at 1.90 V at fs, 0 C, it
    left the latch clear at fs, 85 C, 1.6 V with the detector 40 mV low,
    and that half did not flip. Fix: the replica TR2 of item 71.
73. **A pull-up in saturation was too slow.** A source follower on WL into
    a diode and two mirrors (each device in saturation) took the VDD
    dependence away (the target fell 26 mV from 1.6 to 1.85 V), but at
    WL = VDD the follower carries little current: the flip took 7 to 12 ns
    at fs, 0 C, 1.6 V. Not kept.
74. **The plate-release fault no longer fails a row.** Without XKNX the
    plate now dips 0.255 V below ground at the end of the held WRITE1
    (wordline sweep, fs, 0 C; 0.13 V with it), within the 0.4 V junction
    row, because the regulator keeps the plate near 1 V instead of 1.5 V
    and the hold-down XKNE pulls it as the window ends. The fault
    (fault-circuit-3) was taken out; XKNX stays for the halved dip.
75. **The wordline sweep on the whole column fixture took minutes.** Its
    first form ran the write bench's column (16 cells, three row drivers,
    the searchline and matchline periphery): more than 6 minutes for the
    16 points of one corner on the loaded machine. Fix: the row's and the
    column's other cells each as one pc_cell with m = 15, one wordline
    driver, the write driver and the read circuits: about 15 s a corner.

76. **Five of 200 samples do not flip at fs, 85 C in the CI run.** The
    CI run of 1aae12a gave mc_fs_write_hot 5 of 200: two flip at 7.48 ns,
    at the end of WE1, and three hold WL at the target (1.69 V in sample
    92, a rerun of its deck with WL saved) while the written half's SkB
    sags only to 1.41 V. A `signoff sim` run of the tree before TR2's sink
    changed gave 0 of 200 on its own samples. Cause: the target falls about
    0.13 V from 0 to 85 C at fs, the weak cell's need about 70 mV, and the
    target cannot rise at 0 C. Tried: a wider replica foot (2.0/0.5 for
    1.2/0.5) flattens the slope (fs, 85 C at 1.83 V with the sink at
    32/0.35) but pulls RS so low that at 0 C the plate runs to its limit
    (1.55 V) and WL is set by the plate's range, not by the loop. Fixed
    by item 79.
77. **The regulator's pull-up stack node was cut off below ground.** The
    stress bench at every corner (before the fix) gave stress_forward
    0.468 V and stress_peak 2.40 V at fs, 0 C: at the window's end BA falls
    before WL, and WL's fall coupled PUX, between XPU and its enable, 0.45 V
    below ground. Fix: a pull-up on PUX gated by BA (stress_forward 0.328 V
    again at fs, 0 C).
78. **The model's search testbench wrote with a 6 ns WL_IN.** With the
    7.1 ns minimum of WL_IN in WRITE1 the model flagged the write, the
    search words went unknown and model_latency read 4,088 % at ss, 0 C.
    Fix: the testbench holds WL_IN 8 ns.

## The target's temperature slope (review RC-1, again)

Study figures come from `python3 tools/target_study.py` (a DC study of the
regulator's balance, read from the cell) and from `signoff sim` runs of the
mismatch bench at the supplies named, 200 samples each.

79. **The target fell twice as fast as the flip's need.** The target is the
    sum of two NMOS gate-source drops (the replica's and the plate sink's),
    and each falls with temperature. In the DC study the first cut's
    replica drop fell from 1.120 to 1.029 V and RS at the target from 0.708
    to 0.671 V between 0 and 85 C (fs, 1.6 V): 147 mV in all, 130 mV in the
    transient sweep. Fix: a short replica foot (0.84/0.15 under a 6.72/0.15
    replica) and a narrower plate sink (14/0.35), which run both drops at a
    current density nearer their zero-temperature bias: the target falls
    83 mV (1.838 V at fs, 0 C and 1.755 V at 85 C, wordline sweep), and
    mc_fs_write_hot gives 0 of 200 with its slowest flip at 5.94 ns.
80. **A small replica foot widened the target's spread.** With 3.36/0.15
    over 0.42/0.15 the target had a sigma of 15.3 mV in 80 DC mismatch
    samples (fs, 0 C, 1.6 V), against 9.7 mV for the first cut, so the
    sweep's 30 mV offset was only 2 sigma. Fix: both devices doubled
    (8.1 mV at 0 C, 9.0 mV at 85 C).
81. **A wider TR2 sink refused the boost at 85 C between the supplies.**
    To keep the latch's upper edge at fs, 0 C below where the target's rise
    with VDD holds WL above 1.95 V, TR2's sink went to 5/0.35 against a
    13/0.35 plate sink. It then tripped 29 mV below the target at fs, 85 C,
    and the review of the change found 7 of 200 unwritten at fs, 85 C,
    1.73 V and 4 of 200 at fs, 0 C, 1.83 V, each with the latch clear and
    the half's SkB stuck near 1.4 V (6 of 200 at 1.72 V here). Fix: plate
    sink 14/0.35 and TR2's sink 4.5/0.35; 0 of 200 at fs, 85 C, 1.6 and
    1.72 V and at fs, 0 C, 1.80 to 1.90 V, but 3, 3 and 1 of 200 at fs,
    85 C, 1.73, 1.74 and 1.75 V and 1 of 200 at fs, 0 C, 1.84 V. The first
    cut fails in the same band (8, 5 and 1 of 200 at fs, 85 C, 1.73, 1.74
    and 1.75 V). With the slower WL pull-up of item 83 the decision moves:
    0 of 200 at fs, 85 C, 1.72 to 1.75 and 1.77 V and at fs, 0 C, 1.83 to
    1.86 V, 1 of 200 at fs, 85 C, 1.76 V. Open in signoff/pending
    (wordline-mismatch-supply).
82. **The target's rise with VDD could not be taken out by sizing.** It
    sets the latch's upper edge and with it the band of item 81. In the DC
    study a cascode on the pull-up with its gate on WL had no headroom under
    the mirror's diode at 1.6 V, and with its gate on RS the pull-up
    followed RS as the sink does and the balance lost its crossing. A sink
    gated by VDD lowered the target at 1.6 V more than at 1.9 V, and a
    boost capacitor ratio of 0.3 or 0.4 for 0.21 moved the target 5 to
    10 mV. A mirror on a fixed 1.6 V supply took the slope away, so the
    slope is the pull-up's drain on the mirror's diode. Not fixed.

## The cell's SkB dip in WRITE0 (stress rows)

83. **A slower WRITE0 wordline trades WRITE0 under mismatch for oxide
    stress.** The cell's SkB is coupled 0.25 to 0.28 V below ground when a
    fast WRITE0 pulls Sk down (item 60), 2.231 V across the coupling PMOS's
    gate at sf, 0 C, 1.95 V. A weaker WL pull-up in wl_driver slows the
    wordline's rise: at 1.5 um (4.5 before) the stress bench gave 2.182 V
    but mc_write failed 6 of 400 at ss, 0 C (WRITE0 incomplete at the end
    of WE0); at 2.5 um it gave 2.202 V. Fix: 2.0 um, 2.199 V at sf, 0 C
    (stress_oxide_peak met at every corner) and 0 of 400 at ss; write_flip
    goes from 0.616 to 0.635 (ss, 0 C). stress_hot_peak stays open at
    2.227 V at ss, 0 C (the drawn amplifier's xsan1).


## CI time, again

84. **The CI run of e407844 took 37 minutes 13 s and 203 CPU-minutes.**
    That is over the 35 minutes and 180 CPU-minutes of the budget. No run
    was added, and benches whose circuits did not change took 1.26 to 1.6
    times their CPU time of the CI run of 9653655 (snm 11.5 against 7.7
    CPU-minutes), so most of the rise is the machine. Tried on one mismatch
    deck (fs, 85 C): KLU took 5.2 s against 3.6 s, and a 50 ps print step
    with a 400 ps step limit took 2.8 s but moved the slowest flip from 4.13
    to 4.56 ns. Neither was kept. The mismatch bench (800 runs, 55
    CPU-minutes) is where a saving must come from. Open.
85. **The DC study's mismatch draws did not repeat.** tools/target_study.py
    first set ngspice's random seed in the run folder's `.spiceinit`; two
    runs of the same 80 samples gave a sigma of 7.9 and 8.0 mV at fs, 0 C
    and 10.0 and 7.7 mV at fs, 85 C. Fix: the seed as `.option seed` in the
    deck, as the signoff decks carry it; repeated runs now agree (8.1 mV at
    0 C, 9.0 mV at 85 C), and the figures of items 79 and 80 and of the
    cell's comments are from that form.

## WRITE0 at its stated cycle

86. **WRITE0 was not done at the end of its 1.8 ns cycle under mismatch.**
    The mismatch bench judged the WRITE0 3.15 ns after WE0 rose. Judged at
    the end of the stated cycle (each node of the cleared half within 25%
    of its rail), 182 of 200 samples failed at ss, 0 C and 13 of 200 at
    ss, 85 C (WE0 1.2 ns, WL_IN 0.8 ns). Cause: WL starts 0.3 ns after WE0
    (a NOR, an inverter and the NAND before the pull-up) and rises on the
    2.0 um pull-up; Sk falls about 0.85 ns after WE0, and the cell's SkB
    then takes about 0.9 ns to climb from its dip 0.23 V below ground to
    0.75 VDD through its 0.42/0.5 pull-up. Fix: items 87 and 88.
87. **A 2.0 ns cycle with WE0 1.4 ns and WL_IN 1.0 ns was not enough on its
    own.** 0 of 200 failed at ss, 0 C with the bench's 200 ps step, but 1
    of 200 with a 20 ps step (sample 164 done at 2.01 ns). A longer WL_IN
    gained 0.03 ns per 0.1 ns (sample 164, WL_IN 1.2 ns: 1.98 ns), since the
    SkB climb starts once Sk is down. A 3.0 um pull-up took 0.15 ns off but
    deepened the SkB dip at sf, 0 C, 1.95 V by 15 mV; with the follower off
    in WRITE0, a 5 um pull-up was as slow as 2.0 um with it. Fix: WRN and ENN
    each one gate on the mode pins (an AND-OR-invert), so that WL starts
    0.06 ns sooner; the dip at sf and ff, 0 C, 1.95 V is within 1 mV of the
    former driver's. With the 2.0 ns cycle, 0 of 400 at ss (0 and 85 C) and
    0 of 400 at fs; the slowest WRITE0 done 1.87 ns after WE0 (ss, 0 C, CI
    run of 0b63d60), and 1.87 ns with the whole pin load of WE0, WE1 and
    RD lumped on the bench's pins (study run).
88. **The mismatch deck's 200 ps step limit read the written nodes ahead
    of time.** Sample 164's SkB at the end of the cycle read 1.213 V at a
    200 ps step limit, 1.198 V at 100 ps, 1.185 V at 50 ps and 1.180 V at
    20 ps, and the slowest WRITE1 flip at ss, 0 C moved from 5.92 to 6.41 ns
    of the 7.5 ns WE1 at 100 ps. Fix: a 100 ps step limit, about 9% more
    time than 200 ps; the WRITE0 then has 0.13 ns in hand at its slowest
    sample, and a 50 ps study of the 400 samples at ss also found none
    failing.
89. **stress_oxide_peak was met only through the stress bench's 50 ps
    step.** The cell's SkB dip in a WRITE0 lasts about 0.1 ns. With a 10 ps
    step limit the tree of 61c427b gives 2.233 V from the coupling PMOS's
    gate to its body at sf, 0 C, 1.95 V and 2.218 V at ff, 0 C, where its CI
    run gave 2.199 V; item 83's figures share that error, and no pull-up
    size meets 2.2 V (0.27 V dip at 1.0 um). This tree gives 2.232 and
    2.218 V at 10 ps. At 50 ps it reads 2.210 V at ff, 0 C on the tester's
    input buffer of Q2, where Q2 alternates in sign on each step after RD
    ends the read (trapezoidal ringing). A 10 ps step takes the stress bench
    3.5 times as long. Open (signoff/pending).

## Implant at the drawn blocks' ends

90. **The tap strips' implant ended flush with the tap at a block's ends.**
    Both drawn blocks broke the kit's nsd.5a and psd.5a (0.125 um
    enclosure of tap by nsdm and psdm) at the four ends of their tap
    strips, which signoff's DRC does not report. Cause: the strips and their
    implants run to the cell's edges for abutment, and only the n-well was
    carried past the ends. Fix: each end carries the tap strip's implant
    0.125 um past the tap, at the strip's height; the extracted netlists are
    unchanged, and `make test` checks both rules.
