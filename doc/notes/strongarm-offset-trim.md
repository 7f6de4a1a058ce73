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
through PMOS, which needs no inverters. Two faults showed up in the slicer testbench at ss
(schematic, 371 CPU s for the trim and memory runs):

- With the mid code the slicer tripped about 2 mV below its threshold, because the PMOS
  switches hold their plates less firmly than the NMOS ones. Eight of the twelve 3 mV decisions
  at the high threshold came out wrong.
- A floating NMOS plate falls below vss when its x node falls, conducts, and keeps charge that
  depends on the last decision. Two of the 3 mV decisions that followed a 100 mV decision of the
  other sign came out wrong at the high threshold.

Hand runs also showed that near the ends of the range the slicer trips a few mV nearer zero
after a few clock cycles than on its first decision from reset: at ff on the low threshold the
reach was 15.1 and 13.9 mV after 10 cycles (hand run, schematic) against about 19 mV on the
first decision.

## Fix
The trim has 7 bits, `trim[6:0]`, and every plate switch is a PMOS to vdd, on the bits for xn
and on their complements for xp. An x node only falls from its reset level, so a floating plate
stays below vdd and its switch never conducts. With the same devices on both sides, the
slicer at the mid code trips within 0.12 mV of the slicer without a trim at tt, ss and ff (hand
runs at 0.64 V, schematic). One code is worth 12.8 aF on each side. Bits 0 to 2 are single
capacitors, bit 3 is one cell of weight 7.6 and bits 4 to 6 are one, two and four cells of
weight 15.2, so the large bits track each other over `cscale`. The trim adds 22 switches and 7
inverters, 36 devices, to each slicer.

The slicer testbench now judges the reach after six cycles at the ends and the middle of every
threshold, and the steps on the first decision of every code at the high threshold.

The trim's load on the x nodes slows the slicer. The slicer testbench at tt resolved 3 mV in
39.7 ps at the low threshold with the first 7-bit trim, against 27.1 ps without a trim, and
50.8 ps at ss, inside the 80 ps budget.

The trim is not sized against doubled wires. At `wscale` 2 every switched-off plate couples
more, which shrinks the small bits most, as in the delay line.
