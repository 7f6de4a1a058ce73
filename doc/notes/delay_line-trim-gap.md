# Delay line: no trim fits at two crossed corners

## Cause
The four trims give 1.0, 1.1, 1.5 and 2.2 times the trim 0 range, so trims 2 and 3 are 1.44 to
1.52 times apart. The rule looks for a range between 24 and 31.5 ps, a ratio of 1.31, and the
largest step of the picked trim lies about 4.4 % above the mean step, so above about 30.2 ps it
passes 0.5 ps. The window that meets both rows is therefore only 1.26 wide, and a corner
whose trim 2 range falls between about 20.5 and 24 ps has no trim that meets both.

`dcdl` bench through `make crossed` (schematic):

| crossing | trim 2 (ps) | trim 3 (ps) | picked | range (ps) | largest step (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| ff, 105 C, 0.665 V | 21.31 | 30.74 | 3 | 30.74 | 0.5094 (codes 15 to 16) | 216 |
| ff, -10 C, 0.735 V, R and C +20 % | 22.53 | 34.28 | 2 | 22.53 | 0.3637 | 204 |

The first misses the step row by 0.009 ps and the second the range row by 1.5 ps. At ss,
-10 C and 0.735 V the line takes trim 2 at 31.08 ps with a largest step of 0.4997 ps, on the
limit.

## Fix
Not fixed. Trims spaced at most 1.26 apart over the same 2.2 span need a fifth level, so a third
trim bit, a wider register field and the logic's trim search changed with it. Moving trims 2 and
3 closer instead gives up range at the slow end. Either change moves the line at every corner,
so it waits for a change of the trim ladder.
