MARTA review table
==================

Every finding of MARTA's reviews, with its failing case, its severity, the
fix (or the reason for none), the test or run that covers it, and its status.
The findings come from the review of the plan (DR-1 to DR-9, in "MARTA design
review"), the second review of the plan (cases 1 and 2), the review of the
first cut (RV-1 to RV-7, same document, section "Review of the first cut")
the review of the write-path change (WR-1 onwards, held on
doc/architecture.md by a reviewer who had no part in the change), and the
findings on the test-mode contract (TM-1 onwards, doc/test_mode.md) made
while the sequencer, its flow and the replay were built against it, the
review of the built macro (RB-1 to RB-9, "MARTA design review", section
"Review of the built macro"), the review of the WRITE1 assist (WA-1
onwards, held on doc/architecture.md, section "WRITE1 assist within the
rating", by a reviewer who had no part in it), the review of the regulated
assist (RC-1 to RC-7, "MARTA design review", section "Review of the
regulated WRITE1 assist"), and the review of the plate regulator that
answers it (RR-1 onwards, held on doc/architecture.md, section "A WRITE1
regulator without ripple", on commit 40e2295, by a reviewer who had no part
in it and ran its own decks), and the review of the target's temperature
slope (RT-1 onwards, held on doc/architecture.md, section "A WRITE1 target
that follows the flip's need over temperature", on commit 0f64dba, by a
reviewer who had no part in it and ran its own decks), and the finding that
WRITE0 missed its stated cycle under mismatch (W0-1). Figures are
schematic figures unless marked extracted. "CI run" is the whole
``signoff run`` of signoff/marta.toml and signoff/mlseg8.toml in ``.ci/run``
on a clean clone of commit e99bece (2026-12-23); the figures quoted from it
are in the README's results. Rows RB-1 onwards quote ``signoff sim`` runs of
the tree of commit e63ca9d and its CI run on a clean clone (marta SIGNOFF
OPEN on the two stress rows, mlseg8 and pc_cell SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by; status
   * - DR-1
     - Both drivers of a half on the floating SRCk: SRCk rises in common
       mode and WRITE1 never flips the cell, at any corner.
     - high
     - Only the bitline-side driver (Sk to SRCk) sits on SRCk; the SkB
       pull-down goes to VSS (pc_cell).
     - Rows write1 and mc_write (write and mc benches). Met.
   * - DR-2
     - Write margin and the riders' hold margin were the same few tens of
       mV at ss and fs, 1.6 V, 0 C.
     - high
     - First cut: long driver, low trip. Then, with RV-1 to RV-3: boosted
       WE1 wordline, a weak foot that bounds SRC, higher trip.
     - Rows case1_margin_half1 and case1_margin_half2 (at least 0.2 V),
       case1_column_hold, column_hold_peak, mc_column_hold and
       mc_fs_column_hold. Met (rider margin at least 0.30 V, sf, 0 C).
   * - DR-3
     - A falling wordline at the WRITE0 bitline level erases a fresh '1'
       (same-edge or reversed pin changes, a stray WL_IN).
     - high
     - wl_driver interlock; pin rules (WL_IN falls t_wlo before the mode
       pin, RD rises before WL_IN).
     - Macro bench: same-edge and reversed pin changes, checked cell by
       cell (rows function_tt and function). Met at every corner.
   * - DR-4
     - The VDD - Vtn read level left the access below threshold at ss,
       1.6 V, 0 C; at ff the level could creep up.
     - high
     - Read follower 20/1.0 with its body on WL; a bleed that fixes the
       level, now gated by RD (WR-2 below, failure 23).
     - Read bench (overdrive 0.28 V at ss, 0 C; read_access 8.7 ns), rdhold
       at ff, mc_read. Met.
   * - DR-5
     - With PRE_N high after a search a hit's matchline floats into the
       sense amplifier.
     - medium
     - Idle is PRE_N low; a keeper in ml_sense.
     - Leak bench (word with one specified symbol at ff), idle bench, row
       case2_ml_hold. Met.
   * - DR-6
     - The write figures timed the bench's pulse, not the cycle.
     - high
     - Cycle from the mode pin to the column ready; see RV-6 for the rework.
     - Rows write0 and write1. Met.
   * - DR-7
     - Search latency could pass with an unfinished precharge.
     - high
     - Miss-after-miss and hit-after-miss timing; mcsearch strobes at 3 ns.
     - Rows search_latency (both configurations, extracted in mlseg8.toml)
       and mc_search. Met.
   * - DR-8
     - The CI plan was about three times over its CPU budget.
     - medium
     - Column and row mismatch benches apart, macro on marta_crit, the full
       array outside CI.
     - ``make test`` prints the time per bench; README. Within budget.
   * - DR-9
     - The mask state's two PMOS leakage paths threatened the 10 nA row.
     - medium
     - Every PMOS of the cell at L of 0.5 um or more.
     - Row leakage at ff. Met (0.085 nA a cell).
   * - Case 1
     - The column data that is worst for writing is the easiest for hold: a
       column of all-mask cells hides the riders on SRC.
     - high
     - The write and mc benches hold 14 zeros and an X; both halves judged;
       the rider sweep (1, 8 and 15 riders) in doc/rider_sweep.md.
     - Rows case1_column_hold, case1_margin_half1/2, column_hold_peak.
       Met.
   * - Case 2
     - Floating matchlines and bitlines have no maximum time.
     - medium
     - Keepers in ml_sense and bl_read.
     - Rows case2_ml_hold (10 us) and case2_bl_hold (1 us at ff). Met. The
       model part comes with the model.
   * - RV-1
     - WRITE1 of a half with 15 riders does not complete at fs, 0 C: the
       NMOS-passed '1' sits about 0.1 V above the trip.
     - high
     - A wordline boosted about 0.13 VDD above VDD in WE1 only
       (doc/architecture.md); three sizing-only attempts are in
       doc/failures.md (19 to 21).
     - Rows write1, write_flip (flip within 75% of WE1), mc_write,
       mc_fs_write. Met (flip 2.76 ns at fs, 0 C).
   * - RV-2
     - With one rider, the rider charges up to its own trip (-0.027 V at
       ss, 0 C).
     - high
     - An always-on weak foot on each SRC bounds it while floated.
     - Rows case1_margin_half1, column_hold_peak; rider sweep. Met.
   * - RV-3
     - WRITE0 cycle 2.33 ns at ss, set by the weak SkB pull-up.
     - high
     - Stronger pull-up (0.42/0.5), made possible by the boost; the cycle
       now ends when the column is ready (RV-6).
     - Row write0 (1.8 ns stated, column ready at 1.37 ns at most). Met.
   * - RV-4
     - The idle periphery draws about 1000 times the cells' current.
     - high (product)
     - Idle-off PMOS made long or stacked, idle levels chosen for the
       macro.
     - Idle bench and its project row idle_current (at most 2.56 uA). Met:
       0.282 uA at ff, 1.95 V, 85 C, against 21.3 uA before.
   * - RV-5
     - The second segment's sense amplifier stays powered on ML.
     - medium
     - ml_sense has an enable (SAE); the second segment ties it low, which
       opens the SA's foot and holds SAO high.
     - Idle bench (sense amplifiers), search bench. Met.
   * - RV-6
     - The write figures time the pulse, not the cell; the power bench
       leaves out half the macro.
     - medium
     - The write bench runs WRITE0, WRITE1, another word's WRITE0 and two
       searches back to back at the stated cycles and gives the figures only
       when all pass and the cells hold 100 ns later; the power bench covers
       every block on transistors over whole cycles.
     - Rows write0, write1, write_flip, power. Met.
   * - RV-7
     - The 6T reference compared device lengths, not topologies.
     - low
     - tcam6t_ref takes the PC cell's lengths; tcam6t_min is the
       minimum-length 6T and the leak bench prints ratio_6t_min.
     - Row leakage_vs_6t (stretch; 0.58 at ff); ratio_6t_min 0.009 at ff,
       0.33 at tt (leak bench).
   * - WR-1
     - Mismatch at fs, 1.6 V, 0 C (the write corner): 2 of 110 write-bench
       seeds leave a half unflipped; the locked mc rows run at ss only.
     - high
     - WR-2's fix and a pull-down of 1.26/0.5; project rows mc_fs_write and
       mc_fs_column_hold (200 samples at fs, 0 C).
     - mc_fs_write, mc_fs_column_hold, mc_write. Met in the CI run (worst
       flip of its 200 samples at fs, 0 C: 4.20 ns of the 6 ns WE1).
   * - WR-2
     - The always-on read bleed (0.42/16) drains 2.6 uA from the boosted
       wordline; WL sags 0.12 V over the pulse at fs, 0 C.
     - high
     - The bleed is gated by RD (doc/failures.md, 23).
     - mc_fs_write; read bench at ff (read disturb margin 0.29 V at 85 C,
       a signoff sim run outside the rows' corners). Met.
   * - WR-3
     - The wordline load is an estimate; at fs, 0 C a 50% heavier load
       slowed the flip to 5.65 ns and 75% more stopped it (reviewed tree).
     - medium
     - None needed after WR-2's fix: flip 3.26 ns at +50% and 3.96 ns at
       twice the load (study runs of the write bench with CWL0 raised); the
       drawn segment's WL wire is 23 fF a row against 19 fF estimated.
     - Study runs, recorded here; not a CI row.
   * - WR-4
     - The boosted wordline reaches 2.26 V at ff, 1.95 V, 85 C (2.07 V at
       tt), above the kit's model range of 1.95 V for VGS and VDS.
     - medium
     - None in this issue: a supply-aware boost needs a reference that the
       macro lacks. The level is stated in the datasheet; the stress lasts
       only for a WE1 pulse of a rare table update.
     - Superseded by RB-1: the fixed kick is replaced by the regulated
       assist. Stress rows below.
   * - WR-5
     - Junctions forward-biased by the boost at ff: XWP passes 0.68 uA from
       WL to VDD.
     - low
     - None: part of WR-4's level.
     - Write bench at ff (writes and holds).
   * - WR-6
     - The kick driver's off PMOS add about 170 nA a row of idle current at
       ff.
     - medium
     - A header gated by WL_IN and WE1 together; idle-off PMOS of the boost
       path lengthened.
     - Idle bench: wordline drivers 0.123 uA for all 16 at ff. Met.
   * - WR-7
     - The architecture page gave a 6 ns WE1 while the benches used 9 ns,
       and the write bench ran no other-word WRITE0 or search.
     - medium
     - The bench was reworked to the page's timing and sequence (RV-6).
     - Rows write0, write1, write_flip. Met.
   * - WR-8
     - WE1 falling 0.3 ns before WL_IN (a broken pin rule) leaves the cell
       at 1.46 V and a 10.4 ns cycle at sf, 0 C.
     - low
     - None: the pin rules forbid it; the model gives X.
     - Model rule testbench (row model_rules: RD falling before WL_IN
       leaves the word unknown). Met.
   * - WR-9
     - With t_wlo = 0.3 ns the boosted wordline is still at 0.40 to 0.57 V
       when WE1 falls.
     - low
     - None: no write was lost in any run, t_wlo = 0 included.
     - Macro bench same-edge cases (DR-3). Met.
   * - WR-10
     - The foot on SRC means that SRC settles at 0.10 to 0.28 V in WRITE1
       rather than floating.
     - medium (conformance)
     - The switch still opens (the specification's mechanism); the foot and
       its effect on the riders are stated in the datasheet, for the
       owner's ruling.
     - Rows case1_margin_half1/2 (rider margin at least 0.30 V). Met.
   * - TM-1
     - The contract said every macro pin comes straight from a flip-flop,
       but each pin passes the TEST multiplexer. Its select register fans out
       to 85 multiplexers and missed the 2.0 ns clock by 0.98 ns at the slow
       corner (flow, ss 1.60 V -40 C, 5% derate).
     - high
     - Test clock 2.5 ns (400 MHz), and the select's path to the pins timed
       over two cycles. TEST may change only while the lookup engine holds
       its controls idle, and the sequencer's pin registers stay idle for
       three edges after the select rises, so both multiplexer inputs are
       steady while it moves.
     - Rows flow_slack_slow, flow_slack_fast, flow_violations (flow bench).
       Met in the CI run: +0.068 and +0.083 ns, no violation.
   * - TM-2
     - The contract claimed a full cycle of margin on every pin rule, but
       the key rises and falls on the same edge as PRE_N, against the rule
       that SLD and SLBD stay at 0 while PRE_N is low.
     - low
     - None in the logic: the search bench drives the pins the same way,
       and the model checks the rule 1 ps after an edge. The contract now
       says so.
     - Replay at ss and ff (row seq_replay) on the transistor macro. Met:
       0 errors in 292 checks at each.
   * - TM-3
     - Nothing said when TEST may change; a TEST edge while the lookup
       engine drives the macro switches the pins in mid-operation.
     - medium
     - Rule in doc/test_mode.md and the datasheet: change TEST only with the
       engine's controls idle.
     - Stated; the sequencer testbench checks pass-through and the idle
       pins around TEST edges (row logic_bench).
   * - RB-1
     - The fixed WRITE1 kick drove WL to 2.26 to 2.29 V at 1.95 V at every
       corner, for as long as WE1 is held.
     - high
     - A regulated assist (wl_driver): a detector on a replica access device
       holds WL near a target that follows the NMOS threshold, and releases
       the pull-up only when VDD is short of the target.
     - Stress bench (rows stress_peak, stress_over, stress_forward) at every
       corner, 0 and 85 C, 1.6, 1.75 and 1.95 V, with WE1 held 100 ns; write
       rows and mc rows. WL within the rating (highest 1.96 V, over 1.95 V
       for at most 0.19 ns, at 1.75 V). The stress rows stay open (RB-2).
   * - RB-2
     - Other nodes above VDD: the kick header VK for 140 ns after WE1, RG
       and the cell's SkB spikes at the kick.
     - high (VK), low (spikes)
     - The header is gone with the fixed kick. Every inner stack node of
       wl_driver and write_driver that can be cut off has a pull-up (or
       pull-down) that is on only while the device next to it is off. The
       stress bench judges every MOS device of the column and its drivers.
     - Stress bench. At 1.6 and 1.75 V no periphery device is over
       1.95 V for more than 0.2 ns. Open: the cell's compare stack node cut
       off below ground (106 ns over 1.95 V), its storage nodes coupled
       past a rail (2.21 V peak), the amplifier's NSA node after a miss
       (2.25 V for 3.6 ns), and at 1.95 V 56 periphery devices over the
       rating for 0.5 to 4.2 ns after edges. signoff/pending
       (marta:spec:stress_peak, marta:spec:stress_over); doc/failures.md,
       item 57.
   * - RB-3
     - SRC does not float: the foot holds the riders, and no bench drew
       mismatch for one rider at fs, 0 C.
     - medium
     - The foot is accepted as part of the float switch and stated in the
       datasheet; a one-rider mismatch bench (mcrider).
     - Rows mc_fs_rider and mc_fs_rider_margin (200 samples, fs, 0 C): no
       rider flips, worst margin 0.409 V. Met.
   * - RB-4
     - Two drawn segments do not make a row (WL open, ML gap); LVS on one
       segment cannot see it.
     - high
     - Issue "Draw the row and the periphery at the array's pitch".
     - Open.
   * - RB-5
     - The benches simulated a cell lighter than the drawn one, with the
       BL1-BL2 coupling as ground.
     - medium
     - pc_cell drawn on its own (layout/pc_cell.py) with its own
       configuration. Every column bench simulates the extracted cell, with
       the row's other cells on the driven wordline, and the read margin is
       taken against a read-inverter replica with the coupling in.
     - Write, read, mc, mcrider and rdhold benches on the extracted cell;
       rows write_flip (worst 0.648, ss, 85 C), read_margin (worst
       0.443 V, fs, 85 C), hold_snm in signoff/pc_cell.toml. Met.
   * - RB-6
     - The model gives clean answers where the transistors would not.
     - high
     - Issue "A model and timing that an integrator can use".
     - Open.
   * - RB-7
     - The datasheet lacks the timing that a chip's timing flow needs.
     - medium
     - Issue "A model and timing that an integrator can use".
     - Open.
   * - RB-8
     - No macro layout, abstract or subcircuit netlist with VSS as a pin.
     - high
     - Issue "The whole macro drawn, abstracted and extracted".
     - Open.
   * - RB-9
     - The whole macro searches 0.18 ns slower than the row bench, and the
       generated whole-macro netlist added column wire that the extracted
       cells carry.
     - medium
     - The column wire is no longer added where extracted cells carry it.
       A search bench that stands for the whole macro comes with the issue
       "A model and timing that an integrator can use".
     - Partly open.
   * - WA-1
     - FX, SX and SEX, inner nodes of the boost logic's NAND stacks, had no
       pull-up: at the window's end XFU3 held 2.0 V for 0.53 ns (ss, 0 C,
       1.75 V) and 0.58 ns (fs, 0 C, 1.85 V).
     - high
     - Pull-ups on FX and SX gated by Q, on SEX gated by K1.
     - Stress bench: no periphery device over 1.95 V for more than 0.2 ns
       at 1.6 and 1.75 V. Met there; 1.85 V is not a bench supply.
   * - WA-2
     - The target's mismatch (sigma 19 to 20 mV at fs, 0 C) lets a +3 sigma
       detector drive WL to 2.05 V and the ripple over 1.95 V every cycle.
     - high
     - Replica pair doubled (3.36/0.15 over 1.2/0.5): sigma 13 mV, target
       1.84 to 1.91 V in 100 DC samples; references 0.6 wide to keep the
       mean at 1.87 V.
     - DC study only (doc/failures.md, item 55). Open: no mismatch case in
       the stress bench (signoff/pending, wordline-target-mismatch).
   * - WA-3
     - The target falls with temperature, so the flip at 85 C is slow
       (3.94 ns at ss, 85 C) and a mismatch sample at ss, 85 C flipped at
       4.88 ns, 0.81 of WE1.
     - medium
     - None yet: WE1 stays 6.0 ns. The architecture page's WE1 reason is
       updated.
     - Rows write_flip (0.656, met) and mc_write at ss, 0 and 85 C (0 of
       400, met). At fs, 85 C, outside the rows, 2 of 200 samples do not
       flip: signoff/pending (wordline-target-tempco).
   * - WA-4
     - The plate BST is dragged 0.17 to 0.22 V below ground by WL's fall in
       every write (the capacitor stays inverted), and BA's fall kicks the
       delay node D1 to -0.23 V (2.17 and 2.18 V, within 2.2 V).
     - medium-low
     - None in the circuit; the architecture page no longer says that the
       plate cannot be dragged below ground.
     - Stress bench, row stress_forward (0.33 V at most, met).
   * - WA-5
     - The new TY pull-down holds VDD across XSD1 in idle: 34 nA a driver at
       ff, 85 C.
     - low
     - XSD1 1.0/0.18.
     - Idle bench, row idle_current.
   * - WA-6
     - The page's claim that the drivers are within the rating fails the
       bench's own 1 mV criterion at 1.95 V (xdn1 2.7 ns, xkpf 1.7 ns).
     - low
     - The page states it: at 1.95 V 56 periphery devices are over the
       rating for more than 0.5 ns after edges.
     - Stress bench; signoff/pending (marta:spec:stress_over).
   * - WA-7
     - Figures on the page unlike the netlist: RS level, the detector's
       current, the worst supply (1.70 V), the ss row from an older
       netlist, XBOK's length, the latch near the target.
     - low
     - Corrected; every figure in the section now comes from one stress
       run of the tree. The 1.70 V case is stated as not covered by a row.
     - Review of the page.
   * - RC-1
     - WRITE1 fails under mismatch at fs, 85 C, 1.6 V: 2 of 200 samples do
       not flip within the 6.0 ns WE1, and no row runs mismatch there.
     - high
     - The plate regulator (doc/architecture.md, "A WRITE1 regulator
       without ripple") holds WL at the target without troughs, and WE1
       goes to 7.5 ns (WRITE1 cycle 8.5 ns). With the first cut's target
       (0.13 V lower at 85 C than at 0 C) the CI run of 1aae12a still gave
       5 of 200 at fs, 85 C; the target's slope was then halved (section
       "A WRITE1 target that follows the flip's need over temperature").
     - Rows mc_fs_write_hot and mc_fs_column_hold_hot (200 samples, fs,
       85 C), beside mc_fs_write and the locked ss rows; write_flip at
       every corner (0.635, ss, 0 C, commit 2f076d2). ``signoff sim
       signoff/marta.toml mc`` on commit 2f076d2: 0 of 200 at fs and ss,
       0 and 85 C, slowest flip 5.98 ns. Between the supplies: RT-1.
   * - RC-2
     - The boosted wordline goes above 1.95 V between the benched supplies
       (1.965 V at 1.70 V, fs, 0 C) and on every ripple cycle with the
       detector 3 sigma high (2.021 V, 4.72 ns over in 30 ns); WE1 has no
       maximum.
     - high
     - No ripple (the regulator), a target set so that the highest
       supply at which the latch sets leaves WL at 1.94 V with the
       detector 40 mV high, and WE1 at most 100 ns in the datasheet.
     - Wordline sweep (tools/wlsweep.py; every corner, 0 and 85 C, VDD
       1.60 to 1.95 V in 50 mV steps, detector offset +-40 mV, above
       5 sigma of the 7.6 mV measured, WE1 held 100 ns), rows
       wl_write1_peak (1.981 V), wl_write1_over (0.117 ns), wl_write1_fail
       (0) and wl_plate_forward (0.168 V), all met (commit 2f076d2, 25 mV
       steps, offset +-30 mV); fault-circuit-4 (the plate sink 9 um
       instead of 14) fails wl_write1_over at fs, 0 C.
   * - RC-3
     - The target's fall from 0 to 85 C, its ripple and its spread take
       more room than lies between the flip's need at 85 C and the rating
       at 0 C.
     - high (architecture)
     - Ripple removed; the spread is now 7.6 mV (40 samples, fs, 0 C);
       the decision to boost follows the target over temperature; WE1
       gives the hot flip its time. The target's fall from 0 to 85 C went
       from 0.13 V to 83 mV (short replica foot, plate sink 14/0.35); it
       rises about 0.27 V per volt of VDD, stated.
     - As RC-1 and RC-2; fresh reviewers worked RC-1 to RC-3 through the
       regulator on commit 40e2295 (rows RR-1 to RR-7) and through the
       target's slope on commit 0f64dba (rows RT-1 to RT-5).
   * - RR-1
     - (review of the regulator, on commit 40e2295) Row wl_write1_over is
       missed at fs, 0 C: at 1.90 V with the detector 40 mV high the latch
       sets and WL holds 1.951 V for 97.8 ns; a 10 mV sweep shows the boost
       latching up to 1.92 V, which the 50 mV grid steps over. The 40 mV
       offset is about 5 sigma of the target (8.5 to 8.7 mV in 80 samples
       of every device), and the fault aimed at that row is masked.
     - high
     - Plate sink 44/0.35 (target 30 mV lower); the sweep at 25 mV steps
       with the offset at +-30 mV (about 4 sigma); the fault's sink drawn
       at 29 um.
     - Wordline sweep rows at every corner, 0 and 85 C; faults check.
   * - RR-2
     - RC-1 moved rather than went: TR2 tripped 36 to 42 mV below the
       target, so at fs, 85 C, 1.70 and 1.72 V the boost was refused and 2
       and 4 of 200 mismatch samples did not flip (13 flips past 0.75 of
       WE1 at 1.72 V); TR2 hovered and Q made runts.
     - high
     - TR2's sink the exact quarter of the plate sink (11/0.35): the boost
       now latches up to about 15 mV below the target (fs, 85 C: at
       1.72 V, WL 1.751 V). The study's latch-every-WRITE1 variant left
       WL floating at VDD plus the pull-up's release kick, 1.99 V for 98 ns
       at 1.95 V, and was not kept.
     - ``signoff sim signoff/marta.toml mc --corner fs --at temp=85 --at
       vdd=1.72`` (200 samples), and the wordline sweep's write_fail row.
       No row runs mismatch between 1.6 V and 1.95 V; stated in
       signoff/pending (wordline-mismatch-supply).
   * - RR-3
     - WL kicks 35 to 40 mV above VDD for 0.13 to 0.19 ns at the end of
       every write (WRN rising while WL floats, before the pull-down turns
       on), 1.99 V at 1.95 V; the old driver did the same.
     - medium
     - None in this change: the rows bound WL at 2.2 V and its time over
       1.95 V at 0.5 ns summed, which the kick meets (at most 0.2 ns).
     - Rows wl_write1_peak and wl_write1_over.
   * - RR-4
     - The datasheet still gave WE1 6.0 ns, a 7.0 ns WRITE1 cycle and
       t_w1 5.6 ns, with no maximum WE1.
     - medium
     - Datasheet: WE1 7.5 to 100 ns, WRITE1 cycle 8.5 ns, t_w1 7.1 ns.
     - Datasheet, "Timing".
   * - RR-5
     - The offset injection shifts the target and TR2 together and runs
       on nominal cells, so it cannot show a decision gap or a weak cell.
     - medium
     - Stated in the sweep's description; the mc rows at fs and ss, 0 and
       85 C, 1.6 V carry the weak cells. The gap between TR2 and the
       target is narrowed (RR-2).
     - As RR-2.
   * - RR-6
     - A 0.3 ns glitch on WL_IN inside WE1 can now leave the half
       unwritten (fs, 0 C, 1.6 V, detector 40 mV low).
     - low
     - Pin rule in the datasheet (WL_IN stays high for the whole WRITE1);
       the model's X comes with the issue "A model and timing that an
       integrator can use".
     - Datasheet, "Timing"; model open.
   * - RR-7
     - An unboosted WRITE1 draws 515 uA in its driver at ff, 85 C, 1.95 V
       (330 uA before), more than the page's "about 0.1 mA".
     - low
     - The page states the measured figure.
     - Review run (one driver, ff, 85 C).
   * - RC-4
     - The stress rows count off-state drain to source voltage (xsan1 at
       30 pA, the compare stack's XMS1 at 11 pA) with oxide stress, and
       take the longest piece over the rating instead of the sum.
     - medium
     - The stress bench sums time over the rating within each operation
       and adds the gate pairs (oxide) and drain to source while
       conducting (hot carriers; gate 0.32 V past the lower of source and
       drain for an nfet, 0.10 V below the higher for a pfet, from the
       lowest thresholds at ff, 85 C less 0.1 V). bl_read's keeper split
       so that RB no longer follows the bitline; the write driver's
       bitline pull-down turns on more slowly.
     - Rows stress_oxide_peak, stress_oxide_over, stress_hot_peak and
       stress_hot_over (stress bench, every corner, 0 and 85 C): open at
       1.95 V, in signoff/pending, with the cases that remain (the cell's
       SkB dip in WRITE0, the read wordline's lift of the '1' nodes, the
       drawn amplifier); doc/failures.md, items 59 to 64.
   * - RC-5
     - A WL_IN low for 0.3 ns inside WE1 restarts the boost window; the
       flip then comes at 4.71 ns (fs, 0 C), 5.13 ns (ss, 0 C).
     - low
     - Pin rule in the datasheet: WL_IN stays high through the whole of a
       WRITE1. The model's X for a broken rule comes with the issue "A
       model and timing that an integrator can use".
     - Datasheet, "Timing". Model: open (that issue).
   * - RC-6
     - The assist costs 41 devices a row and a detector current in each
       of sixteen untrimmed copies.
     - medium
     - The regulator takes the wordline driver from 97 to 84 devices a
       row; the detector stays in each row, because with the plate
       regulator its spread (7.6 mV) no longer sets the window, and a
       shared one would need a switch on each row's wordline and plate.
       The driver's width at the 6.76 um row pitch is stated with its
       drawing (issue "Draw the row and the periphery at the array's
       pitch").
     - Device count from cells/wl_driver.spice; idle_current row.
   * - RC-7
     - CI takes 54 minutes on 8 cores and 234 CPU-minutes; the main job
       announces 7 minutes and takes 15.
     - medium
     - KLU and a 200 ps step in the macro bench, KLU in the idle bench,
       a 200 ps step in the power bench (doc/failures.md, item 66); the
       plate-release fault, which reran the stress bench at every corner,
       is gone, and the new fault runs the short wordline sweep; the demo
       states its measured time.
     - The CI run quoted in the README (time and CPU-minutes per bench).
   * - RT-1
     - (review of the target's slope, on commit 0f64dba) WRITE1 fails under
       mismatch at fs, 85 C, 1.73 V: 7 of 200 unwritten, the latch clear
       and the half's SkB stuck near 1.43 V. TR2, with its sink at 5/0.35,
       trips 48 to 53 mV below the target at 1.70 to 1.72 V.
     - high
     - Plate sink 14/0.35 and TR2's sink 4.5/0.35, so that TR2 trips
       closer to the target at 85 C. With the 2.0 um WL pull-up (commit 2f076d2) study runs give 0 of
       200 at fs, 85 C, 1.72 to 1.75 and 1.77 V, and 1 of 200 at 1.76 V
       (slowest flip 6.88 ns at 1.75 V).
       The first cut fails there too (8 of 200 at 1.73 V). Closing it needs
       a target that does not rise with VDD (doc/failures.md, items 81 and
       82).
     - Study runs of the mismatch bench at the supplies named; open in
       signoff/pending (wordline-mismatch-supply).
   * - RT-2
     - WRITE1 fails under mismatch at fs, 0 C, 1.83 V: 4 of 200 unwritten
       where the boost is refused; sample 92 flips unboosted at 1.84 V in
       6.96 ns, 0.93 of WE1.
     - high
     - As RT-1. On commit 2f076d2: 0 of 200 at fs, 0 C, 1.83, 1.84 and
       1.86 V (slowest flip 4.91 ns).
     - As RT-1.
   * - RT-3
     - A weak cell's need falls about 90 mV from 0 to 85 C, not 70 mV, and
       rises with VDD: at 1.74 V a WL of 1.740 V does not flip sample 92,
       which a WL of 1.741 V flips at 1.6 V.
     - low
     - The page and the cell's comments give 70 to 90 mV and state the
       rise with VDD as the cause of the band of RT-1.
     - doc/architecture.md.
   * - RT-4
     - The detector draws 0.347 mA at fs, 0 C (0.26 mA before) and
       0.44 mA at ff, 85 C, 1.95 V (0.27 mA), more than "about as before".
     - low
     - The page states the review's figures.
     - Review run (DC, replica pair).
   * - RT-5
     - Smaller items: Q pulses to about 1 V at the end of an unboosted
       window as WE1 falls (TR2 sits near 0.8 V all window); the mismatch
       bench judges the write at 8.95 ns while WE1 ends at 8.0 ns, so a flip
       just after WE1 would pass; signoff/pending still listed
       mc_fs_write_hot.
     - low
     - The runt clears with WL_IN already low and drives nothing that
       matters then; none. The write is judged after the storage nodes
       settle, and every flip is also timed (flip_max_ns, slowest 5.98 ns
       of 7.5 ns); the judging time stays. mc_fs_write_hot left
       signoff/pending once met.
     - Mismatch bench; signoff/pending.
   * - W0-1
     - At the end of the 1.8 ns WRITE0 cycle, SkB short of 0.75 VDD in 180
       of 200 samples (ss, 0 C).
     - high
     - 2.0 ns cycle; WRN and ENN one gate on the mode pins.
     - Row mc_write0_cycle. Met.
