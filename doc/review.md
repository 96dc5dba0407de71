# MARTA review table

Each finding of the design review of the plan (the MARTA design review,
DR-1 to DR-9) with the bench or run that shows it and its status. Figures
are schematic figures from the signoff run of 2026-12-22
(`signoff run signoff/marta.toml`, 1230 runs, repeated by the clean-clone
CI run) unless another run is named.

| finding | shown by | status |
|---|---|---|
| DR-1 WRITE1 could never flip the cell (both drivers on SRCk) | pc_cell: only the bitline-side driver on SRCk; write bench (write1 at every corner, 0 and 85 C), mc (write_fail) | the cell flips at every corner but fs, 0 C, where half 2 (15 riders) misses the 9 ns WE1; mc_write 51 of 400 at ss, 0 C. Open: signoff/pending (write1, mc_write) |
| DR-2 write margin and column-hold margin the same few tens of mV | write bench prints SRCk peaks, the riders' peaks and their margins to the trip of a replica SkB inverter (src1_margin, src2_margin, rider1_margin, rider2_margin); mc (column_hold_fail) | no unselected cell flipped in any run (column_hold_fail 0 of 400; case1_column_hold met), but the 0.2 V budget is missed: rider1_margin -0.027 V at ss, 0 C. Open: signoff/pending (case1_margin_half1, case1_margin_half2) |
| DR-3 every falling wordline was a WRITE0 | wl_driver interlock; macro bench: a WRITE1 ending with WE1 and WL_IN on the same edge, one with WE1 falling first, a read ending with RD and WL_IN together, one with RD first, and a stray WL_IN with no mode pin, each followed by a check of every real cell | met: macro errors 0 at tt, ss, sf, fs and ff (356 checks each) |
| DR-4 the read wordline left the access below threshold at 1.6 V | wl_driver's follower (20/1.0, body on WL) and bleed (0.42/16); read bench prints the read level, the access threshold and the overdrive, and the read disturb margin; mc (read_fail) | overdrive 0.28 V at ss, 0 C (0.23 V at fs, 0 C, in the column run of the read bench at fs); access 7.58 ns at ss, 0 C; mc_read 0 of 400; read disturb margin 0.26 V at ff, 85 C (column study). Met on the schematic |
| DR-5 idle matchlines floated into the sense amplifier | idle is PRE_N low; leak bench: a word with one specified symbol and 15 X through the real ml_sense at ff; idle bench: the whole macro at its idle inputs, each block type on its own ammeter | at ff, 85 C the sense amplifier draws 1.41 nA (sa_d_na), as much as on an all-0 word (sa_a_na): leakage of its PMOS, no crowbar current (ML and MATCH at 1.95 V). Met (leak bench at ff, `signoff sim`, after the idle rework). Idle current of the whole macro: 0.282 uA at ff, 1.95 V, 85 C (idle bench, `signoff sim`) |
| DR-6 the write figures timed a pulse, not a cycle | write bench: from the mode pin to column ready (four nodes within 10% of their rails, WL, SRC and bitlines below 0.1 VDD); no figure when the cell is not written and held; the flip time printed beside it | implemented; write0 missed at ss and sf (2.33 ns worst), write1 at fs, 0 C (no figure). Open: signoff/pending |
| DR-7 search latency could pass with an unfinished precharge | search bench: the one-symbol miss on a miss-after-miss cycle (MATCH above 0.9 VDD, then below 0.1 VDD) and the hit on a hit-after-miss cycle, the later reported; mcsearch strobes at 3 ns | met: 2.15 ns at ss, 0 C (10 runs); mc_search 0 of 400 |
| DR-8 the CI plan was over its CPU budget | `make test` prints the time of every bench from the run folders (tools/bench_times.py); README, results | 74.7 CPU-minutes for the whole run, longest run 6.0 min (macro), in the clean-clone CI run of 2026-12-22: within 300 and 20 |
| DR-9 the mask state's PMOS leakage threatened the 10 nA row | every PMOS of the cell at L >= 0.5 um; leak bench, worst stored state at ff | met: 0.085 nA per cell at ff, 1.95 V, 85 C; the mask state leaks least (0.029 nA), states 0 and 1 most |

The smaller points of the review: the hold margin's sigma is 4.8 mV here
(mean - 3 sigma 574.5 mV at ss, 0 C, 200 samples), not 35 mV; the 6T ratio is
0.24 at ff (stretch row, met), set mostly by the 6T's short drivers.

The second review's cases are in doc/design_review.rst.
