# Replay and full-macro runs

The sequencer's recorded vectors (Test mode, section "Recorded vectors") are
replayed on transistors in two ways. The replay bench runs them on
marta_crit, the critical row and column, and is judged in CI at ss and ff
(row seq_replay). `make full` runs them, together with the macro bench's
program, on the whole 16 x 16 macro (cells/marta.spice), where every cell is
real and every expect line and every result is checked. A full run takes 10
to 40 minutes of one core, so it stays outside CI.

Every figure on this page comes from ngspice runs of the schematic cells with
the drawn mlseg8 extracted (capacitance only), as signoff simulates it. None
comes from the model.

## The replay bench

`tools/gen_replay.py` reads the vectors and writes `benches/replay.sp`
(`make decks`; `make check-generated` fails when the committed deck no longer
matches the vectors). Every input pin is a PWL source with 0.1 ns edges
through 200 ohm, and every MATCH and Q output carries 10 fF. Each cell starts
at the complement of the symbol that the vectors leave in it ('1' for an X),
so every write has to flip it. An expect line is checked at its own time
against 0.9 VDD for a 1 and 0.1 VDD for a 0. A mismatch line is printed for
each miss, followed by one line per search and per word read, `checks` and
`errors`. The deck starts 2 ns before the first pin change, and its
mismatch lines quote the vectors' time.

marta_crit holds real cells only in word 0 and in column 0, and a missing
cell acts as a mask. The deck therefore checks the lines whose expected bit
the netlist can give and leaves out the rest:

| expect lines (current vectors) | count | on marta_crit |
|---|---|---|
| MATCH_0 | 20 | checked |
| MATCH_w (w >= 1), expected hit | 120 | checked |
| MATCH_w (w >= 1), miss made in column 0 | 90 | checked |
| MATCH_w (w >= 1), miss made outside column 0 | 90 | left out |
| Q1_0 and Q2_0, every word | 32 | checked |
| Q of columns 1 to 15, word 0 | 30 | checked |
| Q of columns 1 to 15, words 1 to 15 | 450 | left out |
| total | 832 | 292 checked, 540 left out |

The generator also decodes the stored pattern from the pin lines and counts
the expect lines that disagree with it. With the current vectors none do.

Run it with `signoff sim signoff/marta.toml replay --corner ss` (or `ff`).
On the vectors of the sequencer's good-model run at the 2.5 ns clock (1108
pin changes, 916.5 ns of transient) the CI run of commit e99bece gave 0
errors in 292 checks at ss and at ff, in at most 321 s a run. The deck is
solved with KLU and a 200 ps maximum step (doc/failures.md, item 41).
Earlier runs on the 2.0 ns vectors (734 ns, 50 ps step, commit 5fb68fb)
gave the same 0 errors in 292 checks in 8.0 min at ss and 9.8 min at ff.

## Running make full

    make full                           # tt
    make full FULL_CORNERS="ss ff"      # other corners of signoff/marta.limits.toml

`make full` builds the drawn segment (`make gds`) and then runs
`tools/full_macro.py`, which does the following:

1. Extracts mlseg8 with `signoff extract signoff/marta.toml mlseg8` into
   `build/full/extracted`, the same netlist that `signoff sim` simulates.
2. Writes `build/full/macro.sp` (`gen_netlists.py macro full`) and
   `build/full/replay.sp` (`gen_replay.py full`) with the CI benches'
   generators.
3. Writes a header for each corner as `signoff sim` does: the kit's models
   from `$PDK_ROOT/sky130A/libs.tech/combined` for the corner's process,
   resistors and capacitors, its temperature, `.param vdd`, the schematics
   of the cells listed in `signoff/marta.toml` and the extracted mlseg8.
4. Runs `ngspice -b` on one thread in `build/full/BENCH/CORNER`, beside a
   `.spiceinit` that selects the same compatibility mode as signoff, at
   most two runs at once.

Each run's log is `build/full/BENCH/CORNER/run.log`, and the table of the
runs goes to `build/full/results_CORNERS.md`. A run passes when ngspice exits
normally, prints no error, reports `checks` and gives `errors = 0`. The
command exits non-zero when any run fails.

A full replay holds about 4.5 GB at its peak (the full macro bench, on the
same netlist, was not measured), so two runs at once need about 10 GB free. To run one bench at a time, call the
script directly, for example `python3 tools/full_macro.py ss ff --benches
replay --jobs 1`.

The full macro bench is the macro bench's program unchanged (6 writes with
same-edge and reversed pin changes, a stray wordline, 6 searches, 5 reads,
two state checks), with every read checking all 16 columns and every state
check all 256 cells, 1376 checks in all. Words 6 to 15 are not written and start at
their pattern. The full replay checks all 832 expect lines.

## Results of make full

Run with `make full` (tt) on commit e99bece's vectors and netlists, with
nothing else heavy on the machine:

| bench | corner | errors | checks | run time (one core) |
|---|---|---|---|---|
| macro | tt, 1.8 V, 27 C | 0 | 1376 | 9.3 min |
| replay | tt, 1.8 V, 27 C | 0 | 832 | 16.3 min |

Both ran at once. Every figure is schematic with the drawn segments
extracted.

## Runs not made

On the current vectors the full macro bench and the full replay were run at
tt only: not at ss, ff, fs or sf, nor under mismatch. Earlier full runs at
ss and ff on the 2.0 ns vectors did not finish (doc/failures.md, item
43). The replay bench on marta_crit runs only at ss and ff, the corners that its row names.
