# StrongARM: offset trim range, step and memory

## Cause
A 24-fin input pair has 4.3 mV of offset sigma, so the trim must reach 17.3 mV (4 sigma)
either side in steps under 1 mV. Five bits give 31 steps, at most 31 mV from end to end, so
5 bits cannot do both whatever the circuit.

The trim is a set of capacitors on the x nodes whose bottom plates are switched to a rail. The
step follows `cscale` (the capacitors are the kit's, 20 % either way) and the input common
mode, so it is smallest at ff on the low threshold and largest at ss on the high one. A
switched-off plate still couples to its x node through the 0.15 fF wire estimate on the plate,
so small capacitors act more weakly than their value, and more so as `cscale` falls.

We first built 6 bits with one capacitor a bit. The 31-to-32 step came out anywhere from 0.4
to 1.3 mV between tt, ss and ff, because the small bits and the large one did not scale alike
with `cscale`. Building the large bits from equal cells fixed the carry, but the reach still
fell short. Hand runs of the `slicer_trim.sp` deck with that 6-bit trim, first decision from
reset, at the eye centres of each corner (schematic):

| corner | threshold | reach (mV) | steps (mV) | CPU (s) |
|---|---|---|---|---|
| tt | low, 0.408 V | -19.8, +19.4 | 0.50 to 0.69 | 126 |
| ss | high, 0.610 V | -26.8, +27.8 | 0.58 to 0.99 | 122 |
| ff | low, 0.429 V | -15.3, about +15 | about 0.48 | not logged |

The first 7-bit trim switched the xn plates to vss through NMOS and the xp plates to vdd
through PMOS, which needs no inverters. The slicer testbench at ss (schematic) showed three
faults:

- With the mid code the slicer tripped about 2 mV below its threshold, because the PMOS
  switches hold their plates less firmly than the NMOS ones. Eight of the twelve 3 mV decisions
  at the high threshold came out wrong.
- A floating NMOS plate falls below vss when its x node falls and conducts.
- The x nodes, which had no reset switches, only charged to about vdd - vth through the latch
  devices, and with the trim capacitors on them they did not get there within the 100 ps reset.
  Each decision then left its mark on the next: 3 mV decisions after a 100 mV one came out
  wrong at every threshold, and with six cycles at one input the reach at the middle threshold
  collapsed to under 1 mV.

## Fix
The trim has 7 bits, `trim[6:0]`, and every plate switch is a PMOS to vdd, on the bits for xn
and on their complements for xp. An x node only falls from vdd, so a floating plate stays below
vdd and its switch never conducts. With the same devices on both sides, the slicer at the mid
code trips within 0.12 mV of the slicer without a trim at tt, ss and ff (hand runs at 0.64 V,
schematic). The x nodes have their own reset switches to vdd (4 fins each), as finding 23 of
the design review asked.

One code is worth 11.5 aF on each side. Bits 0 to 2 are single capacitors, bit 3 is one cell of
weight 7.45 and bits 4 to 6 are one, two and four cells of weight 14.6, so the large bits track
each other over `cscale`. With cells of 7.6 and 15.2 every step across a 16-code boundary was
1.0 to 1.2 mV at ss. The trim adds 22 switches and 7 inverters to each slicer, and the x resets
2 more, so a slicer has 52 devices instead of 14.

The small bits were later redrawn as shares of one cell on plates like the cells' own, because
they lost more weight than the cells with capacitors -20 % and the carries grew past 1 mV (note
*StrongARM: offset trim step over 1 mV with capacitors low*). The table, the mismatch figures
and the remark on doubled wires below are from the trim before that change.

The slicer testbench judges the reach after six cycles at the ends and the middle of every
threshold, which would show any charge carried from one decision to the next, and the steps on
the first decision of every code at the high threshold. It also decides 3 mV at the code nearest
zero offset right after 100 mV of either sign, and sweeps each threshold's pad across the
slicers' clocks for their aperture.

| corner | reach (mV, least side) | steps at the high threshold (mV) | memory run wrong | resolve at 3 mV (ps) | apertures l, m, h (ps) |
|---|---|---|---|---|---|
| tt | 24.5 | 0.514 to 0.920, monotonic | 0 of 21 | 43.1 | 11.5, 7.9, 6.5 |
| ss | 32.2 | 0.577 to 0.936, monotonic | 0 of 21 | 56.0 | 13.9, 10.0, 8.3 |
| ff | 18.8 | 0.373 to 0.920, monotonic | 0 of 21 | 33.5 | 9.0, 6.1, 5.0 |
| ss, -10 C, 0.735 V | 28.2 | 0.545 to 0.764, monotonic | 0 of 21 | 55.0 | 15.0, 9.6, 7.9 |

The memory run has 21 decisions, 12 of them 3 mV right after 100 mV, half of those of the other
sign. The 4 sigma needed is 17.3 mV, which ff at the low threshold only just reaches. Runs:
`signoff sim signoff/akapam.toml slicer --corner tt --out build/slicer_tt` and the same with
`--corner ss --at temp=-10 --at vdd=0.735` at commit a84a1e5, with `--corner ss` and `--corner
ff` at commit 145d00e and again at tt at commit d6611d0 (the same figures), all schematic.

With mismatch drawn by the specification's rule (30 fixed seeds at tt), the cell at its mid code
has an offset of 4.60, 3.64 and 7.43 mV sigma at 0.39, 0.52 and 0.64 V, where the cell without
the x resets and trim gave 4.6, 4.6 and 12.4 mV. The mismatch bench then moves each seed's slicers
to the code nearest zero offset: from the offset at code 64 and the nominal cell's step it takes
a first code, and from the trip point there a second, and keeps the one nearer zero, as the
receiver's end count does. Every seed lands inside the range (codes 36 to 96), and the offset
left is 0.44 mV at worst and 0.16 mV sigma over the 90 slicers, read on the bench's 0.0625 mV
search grid. Run: `signoff sim signoff/akapam.toml mismatch --corner tt --out build/mismatch_tt`
at commit d6611d0, schematic.

The trim's load and the x resets slow the slicer: 3 mV resolves in 56.0 ps at ss on the low
threshold, against 37.8 ps before the trim, inside the 80 ps budget, and the clock input rises
from 0.60 to 1.01 fF at ss.

The trim is not sized against doubled wires. At `wscale` 2 every switched-off plate couples
more, which shrinks the small bits most, as in the delay line.
