# MARTA write path

This page describes how MARTA writes a word, as changed after the review of
the first cut ("MARTA design review", section "Review of the first cut",
findings RV-1 to RV-3). The blocks, pins and encoding are those of the MARTA
architecture; only the write path differs. Every figure here is a schematic
figure from `signoff sim signoff/marta.toml write --corner C`. The figures
in "The change" and its table come from the tree of the commit that
introduced the change (18222a7), the version that the review of the change
read; "After the review" gives what changed since and its figures.

## Why the first cut missed

A WRITE1 passes a '1' into the storage node Sk through the access NMOS. With
the wordline at VDD the node can rise only to the access device's
source-follower level, VDD minus a body-affected threshold. At 1.6 V, slow
NMOS (fs or ss) and 0 C that level is about 0.74 V at 1 uA (a DC study of a
W = 1 um access at fs, 1.6 V, 0 C; 0.77 V for L = 0.15 um, 0.74 V for
L = 0.5 and 1.0 um), which is where the SkB inverter trips (0.60 to 0.64 V).
The SkB pull-down then works below threshold and the flip takes 8 ns or
never comes (RV-1). A longer access does not help, since its lower threshold
is spent on its smaller current at the same node voltage (access 1.5/0.5:
flip of half 2 at 9.55 ns at fs, 0 C, against 10.45 ns). Lowering the trip
alone trades the WRITE1 flip against WRITE0 and the riders' margin (RV-2,
RV-3): with a pull-up of 0.42/3.0 and a pull-down of 2.0/0.5 the flip came at
6.95 ns at fs, 0 C, with 0.21 V of rider margin.

## The change

Three parts, one for each side of the window:

1. **A boosted wordline in WE1** (wl_driver). Once WL has reached VDD, the
   driver releases its pull-up and a capacitor (an NMOS gate of 4.0/1.0 um,
   gate on WL) is kicked from 0 to VDD, which lifts WL by about 0.13 VDD for
   the rest of the WE1 pulse. The kick waits for four slow inverters after
   WL_IN and WE1 are both high, and ends the moment WL_IN falls. WE0 and
   reads are never boosted, so the read level and the DR-3 interlock are as
   before.
2. **A bound on the floated SRC** (write_driver). The SRC switch still opens
   for WRITE1 (SRC floats as the specification asks), but an always-on weak
   foot (NMOS 0.42/1.0, about the cell driver's size) now stays on SRCk.
   With few riders SRCk can no longer charge up to the selected node: it
   settles near half of it. With many riders their capacitance holds it
   lower still. The foot carries no current in hold or idle (SRC at 0).
3. **A higher trip** (pc_cell). The SkB pull-up goes from 0.42/1.0 to
   0.42/0.5 (still DR-9's shortest PMOS length), which puts the trip at 0.57
   to 0.75 V. That raises the riders' margin and brings SkB back to 0.9 VDD
   within a WRITE0 cycle (RV-3).

The other cell devices keep their sizes (access 0.84/0.15, driver 0.42/1.0,
pull-down 0.84/0.5, coupling 0.42/0.5, compare 0.65/0.15); the pull-down
became 1.26/0.5 after the review.

## Operation of WRITE1

1. D is set, then WE1 rises. The write driver raises BLk to VDD and opens
   the SRCk switch, leaving only the foot.
2. WL_IN rises. WL climbs to VDD through the pull-up and the read follower.
3. About 0.5 to 1 ns later the pull-up is released and the kick lifts WL to
   VDD + 0.2 V (1.6 V supply) or VDD + 0.3 V (1.95 V).
4. Sk rises well above the trip. SkB falls, turning off the driver, and the
   coupling PMOS completes the '1'. The flip comes 0.8 to 3.2 ns after WE1.
5. WL_IN falls t_wlo before WE1. The kick ends and WL falls, then WE1 falls,
   BLk returns to 0 and the switch grounds SRCk again.

## Figures (schematic, column of 14 zeros and an X)

| corner | temp | WL peak (V) | flip half 1 (ns) | flip half 2 (ns) | trip (V) | rider margin, 1 rider (V) | rider margin, 15 riders (V) |
|---|---|---|---|---|---|---|---|
| tt 1.8 V | 0 | 2.07 | 1.25 | 1.29 | 0.70 | 0.43 | 0.54 |
| ss 1.6 V | 0 | 1.82 | 2.65 | 2.93 | 0.63 | 0.37 | 0.45 |
| ss 1.6 V | 85 | 1.84 | 2.11 | 2.21 | 0.65 | 0.42 | 0.52 |
| fs 1.6 V | 0 | 1.82 | 2.73 | 3.23 | 0.68 | 0.44 | 0.50 |
| sf 1.6 V | 0 | 1.84 | 1.77 | 1.81 | 0.57 | 0.31 | 0.39 |
| sf 1.6 V | 85 | 1.85 | 1.55 | 1.59 | 0.59 | 0.37 | 0.46 |
| ff 1.95 V | 85 | 2.26 | 0.83 | 0.85 | 0.75 | 0.53 | 0.66 |

Hold margin (mean - 3 sigma, 20 samples at ss, 0 C): 591 mV. Read access at
ss, 0 C: 7.7 ns, read disturb margin 0.50 V. Leakage at ff: 0.084 nA a cell.

## Costs and limits

- **Gate stress.** The fixed kick described here put up to 2.26 V on the
  access gates at 1.95 V (RB-1). It is replaced by the regulated assist of
  the section "WRITE1 assist within the rating" below.
- **Foot current.** During WE1 the foot carries the selected cell's write
  current (a few uA) to ground. It draws nothing otherwise.
- **Wordline driver.** Twenty more devices per row (the delay line, the kick
  driver and the capacitor).

## Timing that the benches use

| pulse or rule | value |
|---|---|
| WE0 pulse | 1.4 ns |
| WE1 pulse | 7.5 ns since the plate regulator (section "A WRITE1 regulator without ripple"); 6.0 ns before, with the worst nominal flip at 3.94 ns (ss, 85 C) |
| WL_IN rises after the mode pin | 0.1 ns |
| t_wlo, WL_IN falls before the mode pin | 0.3 ns |
| D set before WE1 / held after it | 0.5 ns / 0.3 ns |

A write cycle runs from the mode pin's rising edge to the column ready for
the next operation: WL, SRC1, SRC2, BL1 and BL2 back within 10% of their idle
rails. The write bench shows readiness directly by running WRITE0, WRITE1, a
WRITE0 of another word of the same column and a search of the written word
back to back at the cycle it states. The mismatch bench judges the WRITE0
at the end of its cycle: each node of the cleared half within 25% of its
rail there, and within 10% before the next write.

## After the review

The change was reviewed by one reviewer who had no part in it, on the
commit above (doc/design_review.rst, findings WR-1 to WR-10). Three changes
followed; the first two had also been found by the project's own mismatch
runs before the review reported:

- The read bleed of the wordline (0.42/16, always on) drained 2.6 uA from
  the boosted wordline at fs, 0 C, so WL sagged by 0.12 V over the pulse and
  about 1% of halves failed to flip under mismatch. The bleed is now on only
  while RD is high.
- The SkB pull-down went from 0.84/0.5 to 1.26/0.5 (trip 14 mV lower):
  nominal flip 2.8 ns at fs, 0 C, worst of 40 mismatch samples 3.3 ns.
- The kick driver's idle-off PMOS hang from a header that turns on only
  while WL_IN and WE1 are both high (idle current).

The bench and the datasheet now use the same pulse widths (the table
above), and the write bench runs the sequence described there. With these,
at fs, 0 C, a wordline load 50% above the estimate gives a flip at 3.26 ns
and twice the estimate 3.96 ns (a study run with the bench's WL load raised).

Of the two findings left open by that review, the boosted wordline's level
is closed by the regulated assist below, and the foot on SRC is accepted as
part of the float switch (RB-3): SRC is released onto a weak foot, not left
without any path, and a mismatch case with one rider covers it.

## WRITE1 assist within the rating

The review of the built macro ("MARTA design review", section "Review of the
built macro", RB-1 and RB-2) found that the fixed kick above drove WL to
2.26 to 2.29 V at 1.95 V and left the kick header above 1.94 V for 140 ns
after each WE1. The kit's 1.8 V devices are rated for 1.95 V between any two
terminals. This section describes the assist that replaced the kick; the
blocks, pins, pulse widths and the WRITE1 mechanism (SRC released onto its
foot, BLk at VDD, the coupling PMOS completing the '1') are unchanged.

### What the flip needs

RB-1 measured that the flip depends on the absolute WL level, about 1.80 to
1.85 V at fs, 0 C, and not on VDD: without any kick the cell flips from
about 1.75 V of supply. So WL is not lifted by a share of VDD but brought to
a target that sits a fixed amount above the access device's threshold, and
only when VDD is short of it.

### The circuit (wl_driver)

1. **Window.** XA = NAND(WL_IN, WE1) and its inverse BA, delayed through
   four slow inverters to BD; BOFN = NAND(BA, BD) opens the window once WL
   has reached VDD through the pull-up. K1 = INV(BOFN).
2. **Level detector.** A replica of the cell's access device (3.36/0.15,
   gate on WL) from VDD over a long NMOS (1.2/0.5, gate on WL) gives RS,
   about 0.73 V at the target, 1.1 V below WL. RS depends on WL and on the
   NMOS threshold, and little on VDD. RS is held at 0 while WL is not
   enabled, so the detector draws nothing in idle; while WL is up in a
   write (WRITE0 too) it draws 0.18 to 0.29 mA (fs, 0 C, 1.6 V, DC).
3. **Two comparators.** The same sense NMOS (6.0/0.15, the access's length)
   on RS against two always-on PMOS references: 0.6/0.5 gives TR2 (WL below
   the target) and 0.6/2.5 gives TR1 (WL more than about 0.12 V below it).
4. **Latch.** SETN = NAND(K1, TR2) sets Q in the window if WL at VDD is
   short of the target; the window's end clears it. Only with Q set is the
   WL pull-up released (WRN needs QB high as well as WL_IN and a mode
   pin). With VDD above the target the latch stays clear, the pull-up
   holds WL at VDD and no node floats. Within a few tens of mV of the
   target the latch may set and WL settles just above VDD (1.775 V at tt,
   0 C, 1.75 V).
5. **Plate.** The boost capacitor (NMOS 5.5/1.0, gate on WL) has its plate
   BST driven by a fast pull-up while TR1 is high, a slow pull-up
   (0.42/0.5) while TR2 is high, and a slow pull-down (0.42/0.5) while TR2
   is low. It is held at 0 whenever no boost is latched (XKNE, gate QB) and
   pulled down by XA one gate after WL_IN falls (XKNX), so that the plate
   is at 0 before WL comes down. The capacitor stays inverted, so WL's fall
   still takes BST 0.17 to 0.22 V below ground for a few hundred ps (2.17 V
   gate to drain on XKNE, within the 2.2 V bound).
6. **Stack nodes.** Every inner node of a NAND stack in wl_driver and
   write_driver whose lower device can be off while an input moves has a
   pull-up (a pull-down in the one PMOS stack) that is on only while the
   device next to it is off. They are 0.42/0.15, except the one on BOX
   (0.42/0.5, below the slow delay line). Without them a falling input
   coupled the cut-off node 0.17 to 0.3 V below ground for over 100 ns, and
   the device above it held VDD plus that dip.

### Figures

WL in the 100 ns WRITE1 of the stress bench (`signoff sim
signoff/marta.toml stress`, schematic periphery on the extracted cell, the
tree that adds this section), from 20 to 100 ns of the pulse, and its
highest value over the pulse:

| corner, temp | 1.6 V: held, peak | 1.75 V: held, peak | 1.95 V |
|---|---|---|---|
| fs, 0 C | 1.76 to 1.90 V, 1.92 V | 1.81 to 1.91 V, 1.95 V | VDD |
| fs, 85 C | 1.67 to 1.76 V, 1.76 V | VDD | VDD |
| ss, 0 C | 1.72 to 1.90 V, 1.93 V | 1.79 to 1.92 V, 1.96 V | VDD |
| ss, 85 C | 1.66 to 1.76 V, 1.76 V | VDD | VDD |
| tt, 0 C | 1.65 to 1.79 V, 1.84 V | 1.775 V, 1.79 V | VDD |
| sf, 0 C | 1.62 to 1.65 V, 1.67 V | VDD | VDD |
| tt, 85 C; ff; sf, 85 C | VDD to 1.62 V | VDD | VDD |

At 1.75 V the fast pull-up's overshoot keeps the access gates above 1.95 V
for 0.19 ns at most in one piece (ss, 0 C), within the 0.5 ns that the
rating allows. The bench runs 1.6, 1.75 and 1.95 V only; the review of this
change found the worst supply near 1.70 V (WL 1.99 V for 0.36 ns at fs,
0 C, before the detector was resized), which no row covers.

The write rows on the extracted cell (`signoff sim signoff/marta.toml
write`, same tree): WRITE1 flip over WE1 0.140 to 0.656 (worst ss, 85 C,
flip 3.94 ns; fs, 85 C 0.637), rider margin at least 0.308 V (sf, 0 C, one
rider), write0 1.8 ns and write1 7.0 ns at every corner. Mismatch, 200
samples (`signoff sim signoff/marta.toml mc --corner ss` and `--corner
fs`): no write, hold, read or column-hold failure at ss, 0 and 85 C, nor at
fs, 0 C. With one rider at fs, 0 C (`mcrider --corner fs`): no rider flips,
worst margin 0.409 V.

### Costs and limits

- **Regulation ripple.** The loop is a relaxation oscillator around the
  target, not a linear regulator: the slow pull-up and pull-down step the
  plate and the detector lags, so WL swings with a period of about 3 ns
  (at fs, 0 C, 1.6 V between 1.76 and 1.90 V). The flip comes during the
  first rise, so the ripple costs the write little, but WL dips below the
  1.80 V that RB-1 gives for the flip once the cell has flipped.
- **Target spread.** The replica pair's mismatch moves the target with a
  sigma of 13 mV (1.84 to 1.91 V in 100 DC samples at fs, 0 C, 1.75 V,
  mean 1.87 V). With the ripple on top, a +3 sigma detector comes within
  about 10 mV of 1.95 V. The stress bench has no mismatch case yet.
- **Target against temperature.** The target falls by about 0.14 V from
  0 to 85 C (fs, 1.6 V: 1.86 and 1.73 V, DC), faster than the flip's need.
  At fs, 85 C two of 200 mismatch samples did not flip within the 6 ns WE1
  (a condition outside the mismatch rows, which run ss and fs at 0 C); at
  ss, 85 C none failed.
- **Devices.** The wordline driver grows from 56 to 97 devices a row (the
  detector, two comparators, the latch, the plate drivers and the stack
  pull-ups) and the write driver from 40 to 44 a column.
- **Device stress still open.** No junction is forward biased by more than
  0.33 V. At 1.6 and 1.75 V no device of the wordline driver, the write
  driver, the read circuit or the searchline driver is above 1.95 V for
  more than 0.2 ns. At 1.95 V the supply leaves no room: edge coupling
  takes nodes past a rail, and 56 devices outside the cells and the
  amplifier are above 1.95 V for more than 0.5 ns at one corner or more
  (mostly logic gates after an edge, 0.5 to 3 ns). bl_read's read
  inverter was the worst (2.18 V, and 4.2 ns with RB held 4 mV below
  ground by its keeper's gate); with the split keeper and the slower
  bitline fall (doc/failures.md, items 61 to 65) its worst pair is
  2.13 V (2.18 V before), a gate pair is over 1.951 V for at most 3.5 ns
  in one operation (4.9 ns before, both at ss, 85 C), and its read PMOS
  conducts with more than 1.951 V for 1.7 ns (3.1 ns before). In the drawn blocks the compare
  stack's inner node of a cell is cut off below ground after its storage
  node falls or after a miss, so its searchline device holds 2.19 V for as
  long as the node stays cut off (106 ns in the bench); the storage nodes
  are coupled past a rail for 2 to 5 ns (2.21 V across the SkB pull-up
  after a fast WRITE0 fall); and the sense amplifier's NSA node dips
  0.30 V below ground after a miss (2.25 V for 3.6 ns at ss, 0 C). Rows
  stress_peak and stress_over stay in signoff/pending (doc/failures.md,
  item 57), with the oxide and hot-carrier rows (items 59 to 63).

## A WRITE1 regulator without ripple

The review of the regulated assist ("MARTA design review", section "Review
of the regulated WRITE1 assist", RC-1 to RC-3) found its window narrower
than its own spread. At fs, 85 C two of 200 mismatch samples did not flip
within the 6 ns WE1, while at fs, 0 C, between the benched supplies and
with the detector 3 sigma high, WL passed 1.95 V on every ripple cycle. A
higher target cures the first and worsens the second. Three things took
the room: the relaxation ripple (about 0.15 V), the spread of a detector
built from small devices, and the target's fall from 0 to 85 C.

### The change

Only the plate drive and the boost decision of wl_driver change. The
window, the replica detector (RS), the latch, the plate hold-downs, the
boost capacitor and every pin stay as they were.

1. **Plate regulator.** The plate BST is no longer stepped by fast and slow
   logic pull-ups and a pull-down. A pull-up current set by WL (an NMOS
   0.84/1.0 with its gate on WL, mirrored 1:4 into BST by PMOS 1/0.5 and
   4/0.5) works against a sink on RS (an NMOS 44/0.35 near its threshold).
   The pull-up grows slowly with WL and the sink quickly, so the two cross
   at one WL level, the target, and the plate settles there as a one-pole
   loop: BST is the only high-impedance node, the mirror's gate is a diode
   and RS is a follower. The sink is 0.35 um long because at 0.15 um its
   drain-induced barrier lowering, as the plate settles lower at a higher
   VDD, gave the target a slope of 0.33 V per volt. It still rises about
   0.2 V per volt, because the pull-up's drain sits on the diode (VDD minus
   a PMOS Vgs) and it works in triode.
2. **Boost decision.** TR2, which sets the latch at the window's start, is
   a quarter-size replica of the same balance (sink 11/0.35 and a 1/0.5
   mirror output), so it follows the target over process, temperature and
   the detector's offset and sets the latch wherever VDD is short of the
   target by more than about 15 mV (fs, 85 C: boosted at 1.72 V to
   1.751 V, not at 1.74 V). Above that WL stays on VDD. Because the target
   rises with VDD, the latch sets up to about 1.91 V at fs, 0 C with the
   detector 30 mV high, and the target is set so that WL then settles
   below 1.95 V. The coarse comparator TR1 and its reference go.
3. **Enable.** The regulator's pull-up and TR2's mirror run only while BA
   (WL_IN and WE1) is high; outside it, PD and TR2 are pulled to VDD, so
   neither floats and nothing draws current in idle, in WRITE0 or in a read.
4. **WE1 of 7.5 ns.** The datasheet's WE1 minimum goes from 6.0 to 7.5 ns
   and the WRITE1 cycle from 7.0 to 8.5 ns, within the 10 ns row. The
   sequencer's WRITE1 already holds WE1 for 12.5 ns and WL_IN for 7.5 ns,
   so the model's WL_IN minimum in WRITE1 goes from 5.6 to 7.1 ns and the
   sequencer is unchanged. WE1 may be held up to 100 ns, the length the
   wordline sweep verifies.

The wordline driver goes from 97 to 84 devices a row.

### Tried on the way

- A single-stage plate (a PMOS source with its gate on QB against the sink
  on RS) settled without ripple, but the PMOS's current, with VDD across
  its gate, moved the target 0.35 V per volt: WL reached 2.006 V at 1.85 V.
- A follower from TR2 onto the plate ran out of headroom (the plate at most
  about 0.56 V at 1.6 V, WL 1.78 V at fs, 0 C).
- A differential pair on RS against a diode reference sat in weak
  inversion at RS of about 0.75 V, and the plate took 2 to 5 ns to rise.
- A pull-up from a source follower on WL through two mirrors, each in
  saturation, took the VDD slope away (slightly negative) but was too slow
  to reach the target (the flip at 7 to 12 ns at fs, 0 C, 1.6 V).
- The old VDD-flat comparator as TR2 (a PMOS reference with its gate on
  VSS) falls 0.15 V from 0 to 85 C: set low enough that the latch stays
  clear at 1.90 V at fs, 0 C, it refused the boost at fs, 85 C, 1.6 V with
  the detector 40 mV low, and that half did not flip.
- TR2 as a replica tripping 20 mV below the target (sink 15/0.35) in fact
  tripped 36 to 42 mV below it, and the review found weak cells that did
  not flip in that band at fs, 85 C, 1.70 and 1.72 V.
- A latch set in every WRITE1, with the regulator left to hold the plate
  at 0 where VDD is above the target, left WL floating at VDD plus the
  pull-up's release kick: 1.99 V for 98 ns at 1.95 V.

### Figures (wordline sweep and write bench, schematic periphery on the extracted cell)

The wordline sweep in the CI run of commit 9653655 (`tools/wlsweep.py`:
every corner, 0 and 85 C, VDD 1.60 to 1.95 V in 25 mV steps, the
detector offset by -30 and +30 mV, WE1 held 100 ns): the highest WL is
1.990 V, at 1.95 V at fs, 0 C, where no boost is latched and WL overshoots
VDD for a moment as the pull-up is released and as WL_IN falls; WL is
above 1.95 V for at most 0.178 ns summed over a write (ss, 0 C); every
point writes. With the detector 30 mV high at fs, 0 C the boost latches up
to 1.925 V, where WL peaks at 1.965 V for 0.056 ns. The boosted level at
1.6 V, from study runs of the same column with TR2's sink at 15/0.35 and
the offset at 40 mV (WE1 held 20 ns; TR2 moves the decision, not the
target):

| corner, temp | WL, offset -40 / +40 mV | flip from WE1, offset -40 / +40 mV |
|---|---|---|
| fs, 0 C | 1.876 / 1.786 V | 3.81 / 4.35 ns |
| ss, 0 C | 1.853 / 1.760 V | 4.36 / 4.78 ns |
| fs, 85 C | 1.747 / 1.660 V | 3.52 / 4.55 ns |
| ss, 85 C | 1.720 / 1.638 V | 3.57 / 3.90 ns |
| tt, 27 C | 1.743 / 1.653 V | 3.16 / 3.41 ns |

In 40 mismatch samples of the first cut at fs, 0 C, 1.6 V (every device of
the column and the driver, sink 36/0.35) the settled WL had a sigma of
7.6 mV; the review found 8.5 to 8.7 mV in 80 samples at 1.6 and 1.85 V,
and a 40 mV offset moves the target about 45 mV, so the sweep's 30 mV is
about 4 sigma.

Under mismatch at 1.6 V (CI run of commit 9653655, 200 samples each) no
write, hold, read or column-hold failure occurs at ss, 0 and 85 C, nor at
fs, 0 C; at fs, 85 C five of 200 samples do not flip within WE1 (two at
7.48 ns, three hold WL at the target while the half does not trip). That
row is open in signoff/pending: at 85 C the target is about 0.13 V lower
than at 0 C while a weak cell's need falls only about 70 mV, and at 0 C
it already sits at the rating's edge.

### Costs and limits

- **WRITE1 cycle.** 8.5 ns instead of 7.0 ns; WRITE0 is unchanged.
- **Current in WRITE1.** One driver draws 515 uA in an unboosted WRITE1
  at ff, 85 C, 1.95 V (330 uA before, review run): the detector and the
  mirror run from the window's start, also where no boost is latched, and
  the plate's hold-down then carries the mirror's current.
- **Target against temperature.** The target still falls about 0.13 V
  from 0 to 85 C at fs. Without ripple the WL level at 85 C is steady at
  the target, and the 7.5 ns WE1 gives the slower hot flip its room, but
  not enough for the weakest cells (the mc row at fs, 85 C, open).
- **Target against supply.** The rise of about 0.2 V per volt is what
  limits how high the target can sit; a pull-up in saturation would keep
  it flat, and needs a mirror with more headroom than 1.6 V leaves.
- **The detector offset in the benches.** The wordline sweep injects the
  offset with a DC source in series with the replica's gate in its own
  copy of wl_driver. It stands for the detector's mismatch; the product
  has no such source.

## A WRITE1 target that follows the flip's need over temperature

The regulator above held WL without ripple, but its target fell 0.13 V
(transient) to 0.147 V (DC) from 0 to 85 C at fs, while a weak cell's
need falls 70 to 90 mV. In the CI run of commit 1aae12a five of 200
mismatch samples at fs, 85 C, 1.6 V did not flip within the 7.5 ns WE1.
The target could not rise as a whole: at 0 C it already sat at the
rating's edge at the highest supply where the boost latches.

### Why the target fell twice as fast as the need

The target is the WL at which the sink on RS takes the mirror's current.
RS is WL less the replica's gate-source drop, and the sink needs a set
gate voltage for that current, so the target is the sum of two NMOS
gate-source voltages, each falling with temperature as its threshold does.
The flip's need is one access device's drop above the storage inverter's
trip, which moves little. In a DC study of the loop
(`tools/target_study.py`, which reads the detector, the regulator and TR2
from cells/wl_driver.spice and sets the plate by the boost ratio), the
first cut's replica drop fell from 1.120 to 1.029 V and RS at the target
from 0.708 to 0.671 V between 0 and 85 C (fs, 1.6 V).

### The change

Sizes only; no device is added and none of the loop's nodes change.

1. **Replica foot.** The foot under the replica goes from 1.2/0.5 to
   0.84/0.15 and the replica from 3.36/0.15 to 6.72/0.15. The pair now
   runs at a current density where the replica's overdrive, which grows
   with temperature as the mobility falls, offsets most of its threshold's
   fall: the drop is 1.046 V at 0 C and 0.990 V at 85 C. Both are twice
   the size first tried (3.36/0.15 over 0.42/0.15), whose target had a
   sigma of 15.3 mV in 80 DC mismatch samples; doubled, it is 8.1 mV at
   fs, 0 C and 9.0 mV at fs, 85 C (9.7 and 9.8 mV for the first cut), so
   the sweep's 30 mV offset is 3 to 4 sigma. These figures come from
   `tools/target_study.py PROCESS TEMP 1.6 80` with the deck's own seed,
   one to 80.
2. **Plate sink.** 14/0.35 instead of 44/0.35: the sink runs at a higher
   current density, nearer the bias at which its current does not move
   with temperature; RS at the target falls 25 mV instead of 37 mV.
3. **TR2.** Its sink is 4.5/0.35 against the plate sink's 14/0.35, a
   little wider than the quarter, so that it trips 12 mV below the target
   at 1.75 V (fs, 0 C, DC study): the latch's upper edge stays where the
   target's rise with VDD (about 0.27 V per volt) still leaves WL within
   1.95 V with the detector 30 mV high.

The WL pull-up of writes also goes from 4.5 to 2.0 um, so that a WRITE0
couples the cell's SkB less far below ground; at a 10 ps step the dip still
puts 2.23 V on the coupling PMOS's gate (doc/failures.md, items 83 and 89).
It slows the write's first rise; write_flip goes from 0.616 to
0.635 at ss, 0 C, and the wordline's release kick at the end of a write
falls (wl_write1_over 0.117 ns instead of 0.178 ns).

### Tried on the way (DC study of the loop)

- A narrower plate sink alone (10 um, long foot) flattens the slope as
  much (82 mV from 0 to 85 C) but lowers the loop's gain, so the target's
  rise with VDD went to 0.3 V per volt and the latch's edge above 1.95 V.
- A wider long foot (2.0/0.5), tried first in the previous change, made
  the DC drift larger (0.19 V) once the sink was re-centred.
- A cascode on the pull-up, with its gate on WL or on RS, did not take the
  slope with VDD away: with its gate on WL it has no headroom under the
  mirror's diode at 1.6 V, and with its gate on RS the pull-up's current
  follows RS as the sink does and the balance has no crossing.
- A sink gated by VDD lowered the target at 1.6 V more than at 1.9 V, and
  a larger boost capacitor (ratio 0.3 or 0.4 for 0.21) moved the target by
  5 to 10 mV only: the slope with VDD comes from the mirror's supply.
- TR2's sink at 5/0.35 with a 13/0.35 plate sink put the latch's upper
  edge 50 mV lower at fs, 0 C, but tripped 29 mV below the target at 85 C
  and refused the boost for weak cells at fs, 85 C, 1.72 to 1.74 V (the
  review below).

### Figures (schematic periphery on the extracted cell)

From `signoff sim` runs of commit 2f076d2 (wordline sweep, write bench,
stress bench and mismatch bench at every corner of their rows, macro bench
at all five corners, replay at ss and ff):

| figure | first cut (CI run of 9653655) | now |
|---|---|---|
| target at 1.6 V, fs, 0 / 85 C (sweep, mean of +-30 mV) | about 1.83 / 1.70 V | 1.838 / 1.755 V |
| target at 1.6 V, ss, 0 / 85 C | about 1.81 / 1.68 V | 1.817 / 1.731 V |
| WL at fs, 0 C with the detector 30 mV high | 1.965 V at 1.925 V | 1.9505 V at 1.90 V, 0 ns over 1.95 V |
| wl_write1_peak / wl_write1_over, every corner | 1.990 V / 0.178 ns | 1.981 V / 0.117 ns |
| write_flip, worst | 0.636 (ss, 0 C) | 0.635 (ss, 0 C) |
| mc_fs_write_hot, 200 samples | 5 of 200 (CI) | 0 of 200 |
| slowest flip under mismatch, fs 0 / fs 85 / ss 0 / ss 85 C | | 5.89 / 5.94 / 5.98 / 5.54 ns |
| stress_oxide_peak | 2.231 V (sf, 0 C) | 2.199 V (sf, 0 C) |

The mismatch figures come from `signoff sim`, whose samples differ from
`signoff run`'s; the CI run quoted in the README gives the rows' own.

### Review

A reviewer who had no part in the change worked RC-1 to RC-3 through
commit 0f64dba (TR2's sink 5/0.35, plate sink 13/0.35) with its own runs.
The 1.6 V rows, the sweep and the section's DC figures held, but between
the supplies the wider TR2 refused the boost where weak cells still need
it: 7 of 200 unwritten at fs, 85 C, 1.73 V and 4 of 200 at fs, 0 C,
1.83 V, where no row runs (doc/design_review.rst, RT-1 to RT-5). The plate
sink at 14/0.35 and TR2's at 4.5/0.35, with the slower WL pull-up, narrow
that band to one sample at one supply of those run:

| supply | fs, 85 C: unwritten of 200, slowest flip | fs, 0 C |
|---|---|---|
| 1.72 V | 0, 5.34 ns | |
| 1.73 V | 0, 5.34 ns | |
| 1.74 V | 0, 5.13 ns | |
| 1.75 V | 0, 6.88 ns | |
| 1.76 V | 1, 6.44 ns | |
| 1.77 V | 0, 6.75 ns | |
| 1.83 V | | 0, 4.46 ns |
| 1.84 V | | 0, 4.48 ns |
| 1.86 V | | 0, 4.91 ns |

(`signoff sim signoff/marta.toml mc --corner fs --at temp=T --at vdd=V`
on commit 2f076d2; the slowest flip counts the samples that flip.) Before
the WL pull-up went to 2.0 um the same sizes left 3, 3 and 1 of 200 at
fs, 85 C, 1.73, 1.74 and 1.75 V and 1 of 200 at fs, 0 C, 1.84 V: the
slower rise moves the decision.

The first cut fails in the same band (8, 5 and 1 of 200 at fs, 85 C,
1.73, 1.74 and 1.75 V). The band is listed in signoff/pending
(wordline-mismatch-supply).

### Costs and limits

- **Detector current.** 0.35 mA at WL = 1.85 V (fs, 0 C) and 0.44 mA at
  ff, 85 C, 1.95 V while WL is up in a WRITE1, against 0.26 and 0.27 mA
  for the first cut (review run), boosted or not.
- **Target against supply.** About 0.27 V per volt at 0 C and up to
  0.4 V per volt at fs, 85 C (review run). This sets the latch's upper
  edge, and with it the band above: a boost decision within about 10 mV
  of the target at every temperature needs a target that does not rise
  with VDD, or a cut-off set by VDD against an absolute level, and the
  window between the weak cells' need and the rating's edge at fs, 0 C
  is about 15 mV of supply wide with today's slope.
- **What remains.** The target still falls 83 mV from 0 to 85 C against
  the need's 70 to 90 mV; the margin at 85 C, 1.6 V now comes from the
  higher level (about 55 mV above the first cut's at fs) rather than from
  WE1.
