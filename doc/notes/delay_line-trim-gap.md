# Delay line: no trim fits at two crossed corners

## Cause
The four trims gave 1.0, 1.1, 1.5 and 2.2 times the trim 0 range, so trims 2 and 3 were 1.44 to
1.52 times apart. The rule looked for a range between 24 and 31.5 ps, a ratio of 1.31, and the
largest step of the picked trim lies about 4.4 % above the mean step, so above about 30.2 ps it
passes 0.5 ps. The window that meets both rows was therefore only 1.26 wide, and a corner
whose trim 2 range fell between about 20.5 and 24 ps had no trim that met both.

`dcdl` bench through `make crossed` with the old ladder (schematic):

| crossing | trim 2 (ps) | trim 3 (ps) | picked | range (ps) | largest step (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| ff, 105 C, 0.665 V | 21.31 | 30.74 | 3 | 30.74 | 0.5094 (codes 15 to 16) | 216 |
| ff, -10 C, 0.735 V, R and C +20 % | 22.53 | 34.28 | 2 | 22.53 | 0.3637 | 204 |

## Fix
The trim has three bits and eight trims, each 1.08 to 1.16 times the one below at tt, ss, ff and
the five crossings (1.16 between trims 1 and 2 at ss, -10 C, 0.665 V). The rule now takes the
lowest trim whose full scale reads 24.5 ps or more, so the picked range lies between 24.5 ps and
1.16 times that, about 28.4 ps, well under the 30.2 ps where the step reaches 0.5 ps.

A parallel head (a set bit removes conductance) can't give even ratios: each bit removes the same
conductance wherever it sits in the ladder, so the steps grow towards the top trims. Three
sections in series, one a bit, add resistance instead, and trim2 also switches off a few fins in
the other two sections, so the steps of trim0 and trim1 grow by the same factor as the whole
resistance when trim2 is set. The fins came from a fit of the delay to a fixed stage resistance
plus the three section resistances (11.9 ps plus 226 to 261 ps-fins over each section's fins at
tt), and one pass of `dcdl` ends at every corner. The stages went from 40 to 48 fins, so that
trim 0 still lands under 29 ps at ss, where it is picked.

The rule reads the trims from 0 upward and stops at the first that reaches 24.5 ps, in the logic
and in the benches alike. At ss, 105 C, 0.665 V trim 7 loses clock edges at code 63 (its full
scale would be about 57 ps), but the rule never goes past trim 0 there.

## Run
Ends of every trim, run by hand with the `dcdl` bench's deck at each corner (schematic, 16 runs,
about 16 CPU s each), then the `dcdl` bench itself; the figures are in
*Crossed corners* and the datasheet.
