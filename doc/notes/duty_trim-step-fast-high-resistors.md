# Duty trim: step over 0.25 ps at ff with resistors high

## Cause
The first cell ran each supply path through six binary resistors in series, each with a bypass
switch sized to about the resistor's own value. A bit then moves R²/(R + Ron) from the pull-down
to the pull-up, so its weight follows both the resistor (`rscale`) and the switch (process,
temperature and supply). At the locked corners the two cancel, because slow switches meet
resistors +20 % and fast switches meet resistors -20 %. At the crossings they multiply. With the
128-fin switches of the lowest bit (ron table, 42 and 33 ohm at ff, 87 and 59 ohm at ss for the
PMOS and NMOS), the lowest bit moves 78 ohm of difference at ff with resistors +20 % and 31 ohm
at ss with resistors -20 %, a ratio of 2.5 against the measured 2.7 in range. The bench's largest step
therefore reached 0.384 ps at ff with resistors +20 % (range 19.26 ps), while the range at ss
with resistors -20 % fell to 7.07 ps.

| crossing | range (ps) | from code 32 (ps) | largest step (ps) | smallest step (ps) |
|---|---|---|---|---|
| ss, -10 C, 0.735 V, R +20 % | 14.00 | -7.14, +6.86 | 0.245 | 0.191 |
| ss, -10 C, 0.665 V, R +20 % | 14.96 | -7.60, +7.36 | 0.250 | 0.151 |
| ff, 105 C, 0.665 V, R -20 % | 10.11 | -5.14, +4.97 | 0.182 | 0.151 |
| ff, -10 C, 0.735 V, R +20 % | 19.26 | -9.85, +9.41 | **0.384** | 0.280 |
| ss, 105 C, 0.665 V, R -20 % | 7.07 | -3.61, +3.46 | 0.152 | 0.105 |

These are from `benches/crossed.py --bench dutysensor,reset_sweep,clock_load,dutytrim,rxpath
--jobs 3` at commit 92d2c76 (schematic, 85 to 107 CPU s a run). The series chain has a second
fault. Each switch sees a different drop, so the upper bits needed trimmed resistors and an
extra fin to stay binary (note *Duty trim: binary weights of the first sizings*), and that
trim only holds near the corners it was tuned at.

We looked at three ways to take the switch out of the step. Switches well below their resistors
in the same series chain would need some 2,500 fins on the lowest bit to stay at a tenth of its
resistor at ss. Transistor-only legs would make the step follow the process instead of
`rscale`, with a spread of about 2 (1-fin ron at ss against ff), and a unit leg for a 0.2 ps
step needs about 600 kohm, which is a stack of some eighty 1-fin devices. Parallel legs, each a
resistor with its own switch, let the resistor set the weight with a small switch and give
exactly binary weights, so we used those.

## Fix
Each supply node (`up`, `down`) is now fed by a fixed resistor and six switched legs in
parallel. Leg k is a resistor of 600 kohm / 2^k in series with a switch of 2^k fins, which is
exactly 2^k copies of the smallest leg, so all legs share one operating point and the weights
are binary at every corner with no trimmed values. A raised bit turns its pull-down leg on and
its pull-up leg off. The switches are 1 % to 2.5 % of their resistors, so a leg's conductance
follows `rscale` alone.

With base conductance G and leg conductance g, a step moves g (1/G_up² + 1/G_down²) of
resistance, and the stage turns that into time at 3.1 to 3.4 ps per kohm of difference (3.5 at
ff, 105 C, 0.665 V). The fixed resistors (4750 ohm) carry twice the legs' full conductance,
which keeps the steps within 15 % of each other (largest at the ends, smallest near the middle).
The step now scales with `rscale` (1.2 / 0.8 = 1.5) and with that conversion, so the range
spreads 1.59 times over the eight corners and crossings instead of 2.7 times. We sized the legs
for a largest step of about 0.22 ps at the corners with resistors +20 %, which leaves 7.92 ps of
range at ss with resistors -20 %.

Some costs remain. The legs need about 1.2 Mohm of resistor on each side, which is a large area
of high-resistance poly. The stage is also slower, and its input-to-`ck` delay at tt and code 32
grows from 31.7 to 35.4 ps, which moves the strobe line's timing in the lane by about 3.7 ps.
The cell's own duty at code 32 moves with the process, adding -0.92 ps of high time at
ss and +0.56 ps at ff in `rxpath` (+0.24 ps at tt). At ff with 52 % at the pad, where the path
needs the most negative correction, the search ends at code 4 (about 0.5 ps from the end),
against code 10 with the first cell. At ss with resistors -20 % it ends on codes 50 to 52, so 11
to 13 codes are left above it.

## Attempts
**Attempt 1.** Parallel legs as above with 460 kohm for the smallest leg and 3650 ohm fixed
resistors (uncommitted tree on branch duty-trim, schematic). The figure was met at the four
corners run, but the largest step was only 0.169 ps and the range at ff 6.28 ps, so the step
budget was 30 % unused while the search needs range. It was not run at the other corners.

| `dutytrim` | tt | ss, -10 C, 0.665 V | ff | ff, RC +20 % |
|---|---|---|---|---|
| range (ps) | 7.52 | 9.30 | 6.28 | 9.52 |
| code 0, code 63 from code 32 (ps) | -3.86, +3.66 | -4.79, +4.51 | -3.22, +3.06 | -4.90, +4.62 |
| largest, smallest step (ps) | 0.129, 0.114 | 0.162, 0.142 | 0.108, 0.095 | 0.169, 0.144 |
| CPU (s) | 120 | 133 | 137 | 127 |

**Attempt 2 (kept).** Every resistor 1.3 times larger (600 kohm for the smallest leg, 4750 ohm
fixed). The figure is met at every locked corner and every crossing, monotonic everywhere, with
both ends past 2 ps of code 32.

| `dutytrim` | tt | ss | ff | ss cold 0.735 | ss cold 0.665 | ff hot 0.665 | ff, RC +20 % | ss, RC -20 % |
|---|---|---|---|---|---|---|---|---|
| range (ps) | 9.81 | 11.87 | 8.19 | 10.69 | 12.09 | 8.77 | 12.57 | 7.92 |
| code 0 from code 32 (ps) | -5.06 | -6.13 | -4.20 | -5.51 | -6.25 | -4.51 | -6.49 | -4.08 |
| code 63 from code 32 (ps) | +4.76 | +5.74 | +3.98 | +5.18 | +5.84 | +4.27 | +6.09 | +3.84 |
| largest step (ps) | 0.169 | 0.210 | 0.140 | 0.184 | 0.210 | 0.153 | 0.215 | 0.138 |
| smallest step (ps) | 0.150 | 0.180 | 0.124 | 0.163 | 0.184 | 0.133 | 0.190 | 0.121 |
| monotonic | yes | yes | yes | yes | yes | yes | yes | yes |
| CPU (s) | 119 | 104 | 118 | 136 | 99 | 138 | 112 | 114 |

The duty search in `rxpath` (strobe code 64, tap 33) ends inside the trim at every pad duty,
and the quadrature error after it is within 1 ps. Figures are in ps unless a code. With the trim
held at the code found at strobe code 64, strobe code 0 is now up to 1.40 ps off (ff, 105 C,
0.665 V, against 1.17 ps with the first cell), which the search at the chosen strobe code takes
out.

| `rxpath` | tt | ss | ff | ss cold 0.735 | ss cold 0.665 | ff hot 0.665 | ff, RC +20 % | ss, RC -20 % |
|---|---|---|---|---|---|---|---|---|
| receiver duty error, 50 % | -0.73 | -1.78 | 0.70 | -1.08 | -1.86 | -0.24 | -0.10 | -1.84 |
| quadrature before, 48 % | 0.42 | 2.79 | 2.34 | 0.08 | 0.86 | 0.45 | 2.38 | 2.33 |
| quadrature before, 50 % | 0.88 | 2.73 | 3.17 | 0.50 | 0.76 | 1.09 | 2.22 | 2.19 |
| quadrature before, 52 % | 1.20 | 2.72 | 3.73 | 0.79 | 0.79 | 1.64 | 1.86 | 2.08 |
| code found, 48 % | 28 | 48 | 14 | 30 | 35 | 26 | 19 | 52 |
| code found, 50 % | 25 | 47 | 8 | 27 | 34 | 21 | 20 | 51 |
| code found, 52 % | 23 | 47 | 4 | 25 | 34 | 18 | 22 | 50 |
| quadrature after, 48 % | 0.24 | 0.36 | 0.07 | 0.27 | 0.32 | 0.43 | 0.33 | 0.29 |
| quadrature after, 50 % | 0.28 | 0.45 | 0.07 | 0.38 | 0.40 | 0.53 | 0.31 | 0.25 |
| quadrature after, 52 % | 0.29 | 0.44 | 0.05 | 0.45 | 0.42 | 0.41 | 0.25 | 0.24 |
| trim range, 50 % (ps) | 10.40 | 9.33 | 8.50 | 11.17 | 11.46 | 9.33 | 12.96 | 6.47 |
| trim adds at code 32, 50 % | 0.24 | -0.92 | 0.56 | 0.24 | -0.15 | 0.36 | 0.48 | -0.43 |
| strobe duty change | 1.16 | 0.48 | 1.35 | 1.11 | 1.09 | 1.22 | 1.13 | 0.73 |
| code 0, trim of code 64 | 1.09 | 0.81 | 0.96 | 1.15 | 1.13 | 1.40 | 1.08 | 0.70 |
| CPU (s) | 579 | 518 | 646 | 543 | 540 | 640 | 659 | 613 |

## Runs
`signoff sim signoff/akapam.toml dutytrim --corner C [--at ...] --out build/runs/a2_NAME` and
`signoff sim signoff/akapam.toml rxpath --corner C [--at ...] --out build/runs/a2_rx_NAME` with
the crossings' arguments of the crossed-corner record, uncommitted tree on branch duty-trim, the
netlist committed with this note (schematic). The `rxpath` CPU times are higher than the 354 to
387 s of the earlier record, partly because two runs shared a loaded machine. The
input-to-`ck` delays are from the `dutytrim` waves at tt, the first cell's from the same deck
run by hand with `ngspice -b` (118 CPU s, which also repeats its 12.37 ps range at tt).
