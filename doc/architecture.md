# MARTA write path

This page describes how MARTA writes a word, as changed after the review of
the first cut ("MARTA design review", section "Review of the first cut",
findings RV-1 to RV-3). The blocks, pins and encoding are those of the MARTA
architecture; only the write path differs. Every figure here is a schematic
figure from `signoff sim signoff/marta.toml write --corner C` on the tree of
the commit that introduced the change (18222a7), unless another run is named.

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
pull-down 0.84/0.5, coupling 0.42/0.5, compare 0.65/0.15).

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

- **Gate stress.** The boosted wordline puts up to 2.26 V (ff, 1.95 V,
  85 C) across the access gates of the selected row, 0.31 V above the
  supply, for the WE1 pulse only. Table updates are rare (the source paper,
  section I, gives fewer than 2000 a second for the whole table), so each
  row spends a few microseconds a second at most at the boosted level. The
  datasheet states the level.
- **Foot current.** During WE1 the foot carries the selected cell's write
  current (a few uA) to ground. It draws nothing otherwise.
- **Wordline driver.** Twenty more devices per row (the delay line, the kick
  driver and the capacitor).

## Timing that the benches use

| pulse or rule | value |
|---|---|
| WE0 pulse | 1.2 ns |
| WE1 pulse | 6.0 ns (the worst flip, 3.2 ns at fs, 0 C, within 75% of it with margin for mismatch) |
| WL_IN rises after the mode pin | 0.1 ns |
| t_wlo, WL_IN falls before the mode pin | 0.3 ns |
| D set before WE1 / held after it | 0.5 ns / 0.3 ns |

A write cycle runs from the mode pin's rising edge to the column ready for
the next operation: WL, SRC1, SRC2, BL1 and BL2 back within 10% of their idle
rails. The write bench shows readiness directly by running WRITE0, WRITE1, a
WRITE0 of another word of the same column and a search of the written word
back to back at the cycle it states.
