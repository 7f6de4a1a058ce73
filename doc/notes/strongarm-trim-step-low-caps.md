# StrongARM: offset trim step over 1 mV with capacitors low

## Cause
A switched-off trim plate still couples to its x node through the fixed 0.15 fF wire estimate
on the plate, so a bit is worth about C squared over (C + 0.15 fF). For the small bits (11.5 to
46 aF) that is nearly quadratic in C, while the cells of the large bits are closer in size to
the wire and nearer linear. With capacitors -20 % the small bits therefore lose more of their
weight than the large ones, the lower bits no longer add up to the next one, and every carry
across an 8-code boundary jumps. On the first decision at the high threshold the normal steps are
0.41 to 0.50 mV, and the carries are 0.75 mV (7 to 8), 1.15 mV (15 to 16), 1.17 mV (31 to 32)
and 1.25 mV (63 to 64). The locked corners never pair capacitors -20 % with a slow or hot die.
At ff (also -20 %, but -10 C and 0.735 V) the largest step is 0.92 mV.

| crossing | largest step (mV) | smallest step (mV) | reach (mV, least side) |
|---|---|---|---|
| ss, -10 C, 0.735 V, +20 % | 0.764 | 0.545 | 28.2 |
| ss, -10 C, 0.665 V, +20 % | 0.702 | 0.452 | 25.3 |
| ff, 105 C, 0.665 V, -20 % | **1.092** | 0.405 | 21.9 |
| ff, -10 C, 0.735 V, +20 % | 0.733 | 0.452 | 27.1 |
| ss, 105 C, 0.665 V, -20 % | **1.248** | 0.405 | 22.7 |

The trim stays monotonic and reaches 4 sigma (17.3 mV) everywhere. Half the largest step is
what the calibration can leave, so 1.25 mV leaves up to 0.62 mV of offset against the 0.5 mV
that the slicer budget allows.

Resizing plates of different sizes cannot hold the carries over the whole `cscale` range. The
carry into code 16 exceeded a normal step by 1.0 step at ff (`cscale` 0.8), 0.5 at tt and 0.3 at
ss (`cscale` 1.2), so a size tuned for one end is off at the other. The plate's switch counts as
well as its parasitic (attempt 2 below). The likely reason is its settling. A 1-fin switch of
7.4 kohm settles a 0.4 fF plate in about 3 ps, not much faster than the x node falls, so the
plate it holds follows some of that fall and the bit loses weight.

Runs: `benches/crossed.py --bench slicer --jobs 3` at commit 92d2c76 (schematic, `signoff sim
signoff/akapam.toml slicer` at each crossing, 351 to 381 CPU s a run).

## Fix
Every trim plate is now built alike. Each has a 4-fin PMOS switch, its own 0.15 fF wire and one
cell of drawn capacitance (0.274 fF, the cell of the large bits). A bit of 2^k codes puts
sqrt(2^k / 16) of that cell between the x node and the plate and the rest between the plate and
vdd as a filler. A bit then weighs C^2 / (T + P), where T is the same drawn total on every plate
and P the same fixed parasitic, and every plate settles through the same switch. The weights
stay binary whatever `cscale`, the corner or the true switch parasitic.

| bit | codes | to the x node (fF) | filler to vdd (fF) | switch (fins) |
|---|---|---|---|---|
| 0 | 1 | 0.0686 | 0.2058 | 4 |
| 1 | 2 | 0.0970 | 0.1774 | 4 |
| 2 | 4 | 0.1372 | 0.1372 | 4 |
| 3 | 8 | 0.1940 | 0.0804 | 4 |
| 4, 5, 6 | 16, 32, 64 | 1, 2 and 4 cells of 0.2744 | none | 4 each |

Each code still keeps the same total load, and the register, the ports and the device count (22
plate switches) stay as they were. The fillers make the switched-off small plates load their
x node a little more. With the x nodes held at vdd and the clock high (AC at 1 GHz, schematic),
each x node carries 2.32 fF at code 64 at tt, against 2.21 fF before (+0.10 fF, +4.7 %), 2.59
against 2.46 fF at ss and 2.04 against 1.95 fF at ff. Codes 0 and 127 still differ by the same
1.28 fF at tt. The extra load slows 3 mV resolve by 0.4 to 2.4 ps, moves the apertures 0.1 to
0.5 ps later and costs 4 to 6 % of the reach, which is least at ff on the low threshold, 18.15 mV
against the 17.3 mV needed.

The mismatch testbench's comparator deck now starts the trim complements at their static
levels. With the new switches and no such start, the operating point of two detector seeds
(7004 and 7011) ran a trim complement off to 1e17 V and the bench stopped. The start moves no
trip point (seeds 7001 to 7004 of the unchanged cell gave the same trips with and without it).

## Attempts

### Attempt 1: one cell and one switch on every plate (kept)
The small bits were redrawn as shares of one cell with the cells' switch, as in the table
above (commit cadced7, schematic). The trim tables first came from hand runs of the testbench's
trim deck (`benches/slicer_trim.sp` through `trim_run` of the slicer testbench, the corner
header written as `signoff sim` writes it, the high threshold's full table on the first
decision), 127 to 143 CPU s a table:

| case | largest step (mV) | carries into 8, 16, 32, 64 (mV) | run |
|---|---|---|---|
| ss, 105 C, 0.665 V, -20 %, before | 1.248 | 0.748, 1.155, 1.170, 1.248 | hand run, commit fd79346 |
| ss, 105 C, 0.665 V, -20 % | 0.623 | 0.514, 0.498, 0.530, 0.623 | hand run, commit cadced7 |
| ss | 0.795 | 0.717, 0.702, 0.717, 0.795 | hand run, commit cadced7 |

The figures below all come from `signoff sim signoff/akapam.toml slicer` (schematic) at commit
cadced7, each beside the unchanged tree (commit fd79346):

| case | largest step (mV) | smallest step (mV) | reach (mV) | resolve at 3 mV (ps) | apertures l, m, h (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.920 / **0.670** | 0.514 / 0.514 | 24.48 / 23.33 | 43.10 / 44.25 | 11.5, 7.9, 6.5 / 11.7, 8.1, 6.7 | not logged / 438 |
| ss | 0.936 / **0.795** | 0.577 / 0.639 | 32.19 / 30.41 | 56.00 / 57.91 | 13.9, 10.0, 8.3 / 14.3, 10.2, 8.5 | 442 / 445 |
| ff | 0.920 / **0.561** | 0.373 / 0.405 | 18.84 / 18.15 | 33.48 / 34.08 | 9.0, 6.1, 5.0 / 9.2, 6.2, 5.1 | 421 / 419 |
| ss, -10 C, 0.735 V, +20 % | 0.764 / **0.733** | 0.545 / 0.592 | 28.16 / 26.60 | 54.97 / 57.15 | 15.0, 9.6, 7.9 / 15.4, 9.9, 8.2 | 381 / 596 |
| ss, -10 C, 0.665 V, +20 % | 0.702 / **0.670** | 0.452 / 0.545 | 25.28 / 23.87 | 57.98 / 60.41 | 15.7, 10.3, 8.5 / 16.2, 10.6, 8.7 | 361 / 530 |
| ff, 105 C, 0.665 V, -20 % | 1.092 / **0.608** | 0.405 / 0.436 | 21.86 / 21.08 | 35.47 / 35.88 | 8.6, 6.4, 5.3 / 8.8, 6.5, 5.5 | 373 / 601 |
| ff, -10 C, 0.735 V, +20 % | 0.733 / **0.733** | 0.452 / 0.561 | 27.09 / 25.62 | 37.30 / 38.60 | 10.2, 6.9, 5.7 / 10.5, 7.1, 5.8 | 351 / 483 |
| ss, 105 C, 0.665 V, -20 % | 1.248 / **0.623** | 0.405 / 0.452 | 22.67 / 21.84 | 50.13 / 50.86 | 12.1, 8.8, 7.4 / 12.4, 9.0, 7.5 | 354 / 425 |

Each cell gives the unchanged tree, then the new trim. Every table is monotonic, every decision
of the transient runs is right, and so is every decision of the memory runs, the 3 mV ones
after 100 mV of either sign included. The largest step is the carry from code 63 to 64 at every
corner and crossing, 0.18 to 0.35 of a step above the median step, and the carries into codes 8,
16 and 32 now sit within 0.13 of a step of it. The clock input (0.99 to 1.35 fF) moved by under
0.01 fF and the kicks on the pad and the reference by under 0.06 mV. The unchanged tree's
crossings are the figures of the section "Slicers" of the crossed-corner results (commit
92d2c76). The crossings ran on a fully loaded machine, which raised their CPU times.

The mismatch testbench at tt (30 fixed seeds, schematic) ran on both cells with the new start in
its comparator deck:

| figure | unchanged cell | new trim |
|---|---|---|
| slicer offset sigma at code 64, l, m, h (mV) | 4.60, 3.64, 7.43 | 4.62, 3.62, 7.35 |
| offset left after the trim search, worst and sigma (mV) | 0.438, 0.159 | 0.312, 0.138 |
| codes the search lands on | 36 to 96 | 35 to 97 |
| detector offset, sigma and worst (mV) | 4.75, 16.56 | 4.74, 16.44 |
| CPU (s) | 475 | 399 |

With doubled wires (`wscale` 2, tt, hand runs of the trim deck, high threshold, first
decision, schematic) the unchanged trim steps 0.233 to 1.452 mV, with carries into codes 16, 32
and 64 of 1.44 to 1.45 mV, and the new one steps 0.327 to 0.405 mV, monotonic. Every step
shrinks there, and the reach with it (21.3 mV on that table against 32.4 mV with `wscale` 1).
The low threshold was not run with doubled wires.

At tt, all schematic, the detector trip testbench puts the comparator's trip at 0.1 and 0.2 mV
(39 CPU s). The quadrature sensor testbench gets every sign right with its null at 0.01 ps (503
CPU s), and the receive path's duty search leaves 0.40 ps of quadrature error at worst, off both
ends of the trim (453 CPU s). The lane, model and detector testbenches, which also hold the
StrongARM, were not run. The lane's model takes each slicer's aperture from its own run, so it
follows the 0.1 to 0.5 ps shift by itself.

### Attempt 2: the old switches with fillers (dropped)
To leave every transistor as it was, bits 0 to 2 kept their 1-fin switches and bit 3 its 2-fin
one, and each plate's drawn total was cut in proportion to its estimated parasitic (0.246 fF on
1 fin, 0.256 fF on 2 fins), so that T / P matched the cells'. Hand runs of the trim deck (first
decision, high threshold, schematic, uncommitted tree on branch slicer-trim) gave carries far
larger than before:

| case | carry into 8 (mV) | carries into 16, 32 and 64 (mV) | normal step (mV) | CPU (s) |
|---|---|---|---|---|
| tt | 1.155 | 1.59 or more | 0.45 | 131 |
| ss, 105 C, 0.665 V, -20 % | 1.045 | 1.59 or more | 0.37 to 0.39 | 143 |

The larger carries hit the end of the deck's search window (1.6 mV below the code before), so
they are only bounds. The small bits lost their weight through their slow switches, as the
Cause explains, so the plate's switch must match the cells' as well as its parasitic.

## Runs
- Unchanged tree, commit fd79346: `signoff sim signoff/akapam.toml slicer --corner tt --out
  build/runs/base_tt`, and the same with `--corner ss` and `--corner ff`, and `signoff sim
  signoff/akapam.toml mismatch --corner tt` with the new start in the comparator deck, all
  schematic. A hand run of the trim deck at ss with `cscale` and `rscale` 0.8 gave the same
  table as the crossed-corner run (1.248 mV from code 63, 127 CPU s).
- New trim, commit cadced7: `signoff sim signoff/akapam.toml slicer` with `--corner tt`, `ss` and
  `ff`, and at the five crossings with the `--at` settings of the crossed-corner results, one run
  folder each under `build/runs/`, schematic. The mismatch testbench at tt, with and without the
  new start, schematic.
