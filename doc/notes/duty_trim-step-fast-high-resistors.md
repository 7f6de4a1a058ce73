# Duty trim: step over 0.25 ps at ff with resistors high

## Cause
Each bit of the trim is a resistor with a bypass switch sized to about the resistor's own value,
so at the locked corners a bit moves about half its resistor. The switch follows the process and
temperature and the resistor follows `rscale`. The locked ff corner pairs fast switches with
resistors -20 %, which keeps that ratio near its tt value. At ff, -10 C, 0.735 V with resistors
+20 % the switches are strong against resistors half as large again, so each bit moves nearly
all of its resistor, and the step grows to 0.384 ps (largest from code 15 to 16, smallest
0.280 ps). The range grows with it to 19.26 ps. The opposite pairing, ss with resistors -20 %,
gives the smallest range (7.07 ps, -3.61 to +3.46 ps about code 32) and steps of 0.105 to
0.152 ps.

| crossing | range (ps) | from code 32 (ps) | largest step (ps) | smallest step (ps) |
|---|---|---|---|---|
| ss, -10 C, 0.735 V, R +20 % | 14.00 | -7.14, +6.86 | 0.245 | 0.191 |
| ss, -10 C, 0.665 V, R +20 % | 14.96 | -7.60, +7.36 | 0.250 | 0.151 |
| ff, 105 C, 0.665 V, R -20 % | 10.11 | -5.14, +4.97 | 0.182 | 0.151 |
| ff, -10 C, 0.735 V, R +20 % | 19.26 | -9.85, +9.41 | **0.384** | 0.280 |
| ss, 105 C, 0.665 V, R -20 % | 7.07 | -3.61, +3.46 | 0.152 | 0.105 |

The trim stays monotonic everywhere. At ss, -10 C, 0.665 V the largest step prints as 0.250 ps
and lies just under the limit. A 0.384 ps step leaves up to 0.19 ps of quadrature error after
the search, against 0.125 ps with a 0.25 ps step.

Runs: `benches/crossed.py --bench dutysensor,reset_sweep,clock_load,dutytrim,rxpath --jobs 3`
at commit 92d2c76, the `dutytrim` bench at each crossing (schematic, 85 to 107 CPU s a run).

## Fix
Not fixed. The step would have to be set by the resistors alone, with switches well below their
resistors at ss, and the unit sized for 0.25 ps at ff with resistors +20 %. That shrinks the
range at ss with resistors -20 %, which then must still cover the receive path's own duty error
and 48 to 52 % at the pad, so the cell and the duty search need redoing together.
