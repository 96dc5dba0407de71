# MARTA test mode: sequencer, model and replay

The production tester drives MARTA through one pin, TEST. While TEST is low
the sequencer `marta_seq` passes the lookup engine's controls straight to the
macro. When TEST rises, the sequencer takes the macro's control pins, writes a
ternary pattern into all 16 words, searches it with keys that hold masks and
don't-cares, reads every word back, and then raises DONE with PASS and the
first failing word address on FAIL_ADDR. The timed model `marta_model` has the
macro's pins and stands in for the transistors in logic simulation.

## Sequencer pins

| pin | dir | width | meaning |
|---|---|---|---|
| CLK | in | 1 | test clock, 400 MHz at most (period 2.5 ns) |
| RST_N | in | 1 | asynchronous reset, active low |
| TEST | in | 1 | tester pin: high runs the test once, low returns to pass-through |
| F_WL_IN, F_D1, F_D2, F_SLD, F_SLBD | in | 16 each | lookup engine's controls (pass-through) |
| F_RD, F_WE0, F_WE1, F_PRE_N, F_BLPRE_N | in | 1 each | lookup engine's controls (pass-through) |
| WL_IN, D1, D2, SLD, SLBD | out | 16 each | to the macro |
| RD, WE0, WE1, PRE_N, BLPRE_N | out | 1 each | to the macro |
| MATCH, Q1, Q2 | in | 16 each | from the macro |
| DONE | out | 1 | test finished (held until TEST falls) |
| PASS | out | 1 | valid with DONE: no result differed |
| FAIL_ADDR | out | 4 | valid with DONE: first word in which a result differed (0 when PASS) |

In test mode every macro pin comes from a flip-flop through the multiplexer
that TEST selects, so each pin changes only at a rising CLK edge. Idle
levels: PRE_N low, BLPRE_N high, every other control low. Change TEST only
while the lookup engine holds its controls at these idle levels: the
multiplexer's select then moves while both of its inputs are idle, and its
path to the macro pins is timed over two cycles (a multicycle path in
flow/marta_seq.sdc).

## Sequencer timing (cycles of CLK, 2.5 ns)

Bit c of a bus is column c (symbol c) or word c. Symbol codes on (D1, D2),
as stored (S1, S2): '0' = (1, 0), '1' = (0, 1), X (mask) = (0, 0). Key codes
on (SLD, SLBD): '1' = (1, 0), '0' = (0, 1), don't-care = (0, 0).

Write of word w (10 cycles, from edge 0):

| edge | change |
|---|---|
| 0 | WE0 rises |
| 1 | WL_IN[w] rises (WRITE0 of the word) |
| 2 | WL_IN[w] falls |
| 3 | WE0 falls; D1, D2 take the word's codes |
| 4 | WE1 rises |
| 5 | WL_IN[w] rises (WRITE1) |
| 8 | WL_IN[w] falls |
| 9 | WE1 falls |
| 10 | next operation; after the last write, D1 and D2 return to 0 |

Search with key k (3 cycles; PRE_N has been low for at least one cycle):

| edge | change |
|---|---|
| 0 | PRE_N rises; SLD, SLBD take the key |
| 2 | MATCH sampled; PRE_N falls; SLD, SLBD return to 0 |

Read burst (RD high through all 16 words, 9 cycles a word):

| edge | change |
|---|---|
| 0 | RD rises (once, before the first word) |
| 1 | BLPRE_N falls (bitline precharge) |
| 2 | BLPRE_N rises |
| 3 | WL_IN[w] rises |
| 9 | Q1, Q2 sampled; WL_IN[w] falls |
| 10 | BLPRE_N falls for the next word (edge 1 of the next word); after the last word, RD falls |

Order of the test: the 16 writes (words 0 to 15), the searches, the 16 reads.
These keep every pin rule below with at least one full cycle of margin, except
that the key rises and falls on the same edge as PRE_N, as the search bench
also drives it. On transistors the key reaches the compare gates through the
searchline drivers while PRE_N reaches the precharge through its buffer, and
the replay checks that pairing at ss and ff.

## Pin rules (the model gives X when one is broken)

| rule | value |
|---|---|
| at most one of WE0, WE1, RD high | |
| WL_IN rises after its mode pin (WE0, WE1 or RD) | t_mode >= 0.1 ns |
| WL_IN falls before its mode pin falls | t_wlo >= 0.3 ns |
| D1, D2 set before WE1 rises | t_dset >= 0.5 ns |
| D1, D2 held after WE1 falls | t_dhold >= 0.3 ns |
| WL_IN high in WRITE0 | >= t_w0min (model) |
| WL_IN high in WRITE1 | >= t_w1min (model) |
| PRE_N low before the key edge | >= t_premin (model) |
| SLD, SLBD at 0 while PRE_N is low | |
| BLPRE_N low | only while RD is high, for >= t_blpmin (model); BLPRE_N high before WL_IN rises |
| D1 = D2 = 1 in WRITE1 | refused: that symbol becomes X |

A WL_IN with no mode pin high leaves the word untouched (the wordline
interlock), as on transistors. PRE_N may stay high and a read may last as
long as needed: the matchline and bitline keepers hold a hit and a '1'.

## Recorded vectors

The sequencer bench writes every change of the macro's input pins and every
sample that the sequencer takes, with the value that it expects, to a text
file, one event a line:

    # marta_seq vectors, CLK 2.5 ns
    pin  <time_ns> <PIN> <0|1>          e.g. pin 2.000 WL_IN_3 1
    expect <time_ns> <PIN> <0|1>        e.g. expect 46.000 MATCH_5 0

PIN is the macro's pin name as in cells/marta_crit.spice (WL_IN_3, D1_0,
PRE_N, MATCH_5, Q2_15). Times are those of the CLK edges in the model run.
The replay bench applies the pin lines as PWL sources with 0.1 ns edges
through 200 ohm and checks each expect line at its time against 0.9 VDD
and 0.1 VDD.

## Running the test

Raise TEST and hold it. The sequencer samples TEST through two flip-flops,
takes the macro's pins at the second rising edge and starts the first write
three edges later. It writes all 16 words, runs 20 searches, reads every word
back and then raises DONE. PASS is high when every sampled MATCH, Q1 and Q2
bit was as expected (an unknown bit counts as a difference). Otherwise
FAIL_ADDR holds the first word in test order whose result differed: the word
being read, or for a search the lowest word whose MATCH bit differed.
Searches come before reads, so a search failure is reported ahead of any
read failure. DONE, PASS and FAIL_ADDR hold for as long as TEST stays high.

Drop TEST to end the run. The pins return to the lookup engine two edges
later and DONE, PASS and FAIL_ADDR clear one edge after that. A run that is
cut short this way leaves no result, and the next rise of TEST starts a new
run from the first write.

| part of the run | CLK cycles |
|---|---|
| TEST high to the first pin change (WE0 of word 0) | 5 |
| writes, words 0 to 15 | 160 |
| searches | 60 |
| read burst, RD high | 145 |
| RD low to DONE | 7 |
| TEST high to DONE | 377 (942.5 ns) |

Word w, column c stores symbol (w + c) mod 3, with 0 for '0', 1 for '1' and
2 for X. Every word and every column therefore holds all three symbols, and
words w and w + 3 hold the same pattern. The keys are listed with column 0
first.

| keys | key | words that hit |
|---|---|---|
| 0 to 15 | word k's symbols, with '1' at its masks for odd k and '0' for even k | every word of k's class (w mod 3 = k mod 3) |
| 16 | all don't-care | all 16 |
| 17 | '1' in column 0, don't-care elsewhere | w mod 3 = 1 or 2 |
| 18 | '0' in column 15, don't-care elsewhere | w mod 3 = 0 or 2 |
| 19 | word 1's symbols in columns 0 to 7 with '0' at its masks, don't-care in 8 to 15 | w mod 3 = 1 |

Keys k and k + 3 differ only at the masks of their class, and key 19 differs
from key 1 only at word 1's masks, so every mask is searched with both '0' and
'1'. Keys 17 and 18 make a one-symbol miss in every word that holds the other
symbol in that column.
