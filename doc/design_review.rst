Second review of the plan: cases
================================

Cases found by reading the plan and the specification (the issue "Cases from a
second review of the plan"), each run on the shortest simulation that shows
it. Only the cases that held for the plan are entered here. Figures are
schematic figures from the benches named beside them, in the signoff run of
2026-12-22 (signoff run signoff/marta.toml) unless another run is named.

Case 1: the worst column data for writing is the easiest for hold
------------------------------------------------------------------

Held. A stored 0 in an unselected half rides on the floating SRCk during a
WRITE1 (its driver is on), so the fewer zeros a column holds, the smaller
SRCk's capacitance and the further it overshoots once the selected cell
trips. A column of all-mask cells (the natural critical column for write
speed) hides this.

What was done: the write and mc benches now hold 14 zeros and one X in the
unselected cells; WRITE1 on half 1 (only the X rides on SRC1), then WRITE0 and
WRITE1 on half 2 (all fifteen ride on SRC2), both judged. The riders' peak
against the trip is printed for each half (rider1_margin, rider2_margin).

Result: no unselected cell flipped in any run (column_hold_ok = 1 at every
corner and temperature; column_hold_fail 0 in all 400 mismatch runs, 200
samples at ss, 0 and 85 C), but with one rider the margin goes negative at 0 C:
-0.027 V at ss and -0.016 V at sf in half 1, and 0.128 V even at tt, 0 C (write bench, rider1_margin). The 0.2 V budget of
the architecture is therefore not met. Kept as the project's rows
case1_column_hold (met) and case1_margin_half1, case1_margin_half2 (pending).

Case 2: floating matchlines and bitlines have no maximum time
-------------------------------------------------------------

Held for the matchline. After PRE_N rises a hit's matchline floats; without
a keeper it drifted to 0.91 V after 1 ms of PRE_N high at sf, 1.6 V, 85 C and
was still falling (a 1 ms stall run of the search bench with the keeper
removed, at sf, 1.6 V, 85 C; a design study, not a CI bench). ml_sense now has a weak keeper (PMOS
0.42/2.0 fed back from the sense amplifier), which loses to one compare stack
and costs the miss 0.11 ns at sf, 85 C. The search bench holds a hit for
10 us with PRE_N high at every corner (hold_ok = 1; lowest matchline 1.49 V,
ss, 85 C). Kept as the project's row case2_ml_hold.

For the bitline the case's estimate did not hold: at ff, 1.95 V, 85 C a
precharged bitline reading '1' drooped 5 mV/us without a keeper (a 1 us
read with the keeper removed, a design study, not a CI bench; the off
current of this kit's nfet_01v8 is far below the estimate's 1 nA per cell).
bl_read has a keeper all the same (0.42/4 PMOS from the read inverter), and
the rdhold bench holds a read for 1 us at ff, 85 C. Kept as the project's row
case2_bl_hold.

With both keepers the transistors need no maximum PRE_N-high or read time;
it is shown to 10 us and 1 us. The model, not built yet, must still give X
for a pulse shorter than its minimum; its description in signoff/pending
says it takes no maximum for these two times.
