# Strobe line: the carry into the last segment

**Cause.** At the 111-to-112 carry the four fine bits (15 steps of weight) turn off as the last
thermometer segment turns on. Every segment was two 11-unit slots, but the last one sits on
stages 22 and 23, in front of the two unloaded stages and the output buffer, and it delays the
clock a little less than the others. On the line as merged its carry stepped only 0.16 ps on the
rising edge and 0.14 ps on the falling one at ss (0.04 and 0.01 ps in the first all-code sweep),
0.09 ps at ss_passives_low, against 0.43 ps or more for every other segment carry at ss. A carry
that small leaves no margin for the line to stay monotonic once mismatch is added.

**Fix.** The last segment now carries one unit more than the others, 23 in place of 22. Its carry
then steps 0.83 ps (rising) and 0.62 ps (falling) at ss and 0.59 ps or more at every crossing.
Codes 112 to 127 move up with it, so the range at ss grows from 115.07 to 115.95 ps, and the other
segment carries run at ss (15 to 16 and 95 to 96) step 0.38 to 0.58 ps. The unit first went on stage 23 (attempt 1). With
the duty fix of "Strobe line: duty change across codes", which moves units from the odd to the
even stage of most segments, the last segment now has 13 units on stage 22 and 10 on stage 23
(attempt 2).

## Attempts

Both were run on the strobe bench (`benches/strobe.py sweep`, schematic: the line fed by a 4-fin
inverter from a 10 GHz source with 12 ps edges and loaded by the duty trim, phase buffer, divider
and sampling clock buffer). The bench's `--codes` option now takes any list of codes and prints
the step between every two listed neighbours. The crossings ran the same bench by hand, with a
header holding the crossing's temperature, supply and passive scale.

| attempt | last segment (stage 22 and 23 units) | other segments |
|---|---|---|
| before | 11 and 11 | 11 and 11 |
| 1 | 11 and 12 | 11 and 11 |
| 2 (kept) | 13 and 10 | 12 and 10 in segments 1 to 5, 11 and 11 in segment 6 |

The 111-to-112 carry, rising and falling edge, in ps:

| corner or crossing | before | attempt 1 | attempt 2 |
|---|---|---|---|
| tt | 0.54 / 0.49 | 0.93 / 0.95 | 1.15 / 0.87 |
| ss | 0.16 / 0.14 | 0.64 / 0.67 | 0.83 / 0.62 |
| ff | 0.80 / 0.76 | 1.11 / 1.17 | 1.30 / 1.04 |
| ss_cold_high | 0.43 / 0.32 | 0.80 / 0.78 | 1.06 / 0.68 |
| ss_cold_low | 0.25 / 0.19 | 0.67 / 0.70 | 0.93 / 0.59 |
| ss_passives_low | 0.09 / 0.15 | 0.57 / 0.67 | 0.74 / 0.61 |
| ff_hot_low | 0.69 / 0.72 | 1.09 / 1.17 | 1.26 / 1.11 |
| ff_passives_high | 0.82 / 0.77 | 1.13 / 1.19 | 1.40 / 1.08 |

Attempt 1 met the goal by itself. Over all 128 codes at ss it gave a 115.55 ps range, steps from
0.43 to 1.33 ps, monotonic, every code passing 10 GHz (1,373 CPU s), and at ss the steps at the
other carries stayed within 0.02 ps of their values before. One-step writes at ss
(`benches/strobe.py writes`, codes 7, 15, 63 and 111 to the next code and back at eight points of
the period) gave no slip, phase swap or split launch, and a narrowest pulse of 47.28 ps (418 CPU
s). Attempt 2 is the line as kept, since the duty fix moves units between the two stages of
every segment and the carry had to be run again with it. Its steps at codes 0, 15, 16, 64, 95 to
97, 103 to 105, 111 to 113, 119 to 121 and 127:

| corner | codes passing 10 GHz | range, 0 to 127 (ps) | largest step (ps) | smallest step (ps) | listed steps all positive | CPU s |
|---|---|---|---|---|---|---|
| tt | 17 | 92.23 | 1.15 | 0.55 | yes | 179 |
| ss | 17 | 115.95 | 1.10 | 0.38 | yes | 154 |
| ff | 17 | 78.79 | 1.30 | 0.40 | yes | 178 |

Over all 128 codes at ss attempt 2 gives a 115.95 ps range, steps from 0.32 ps (falling edge,
79 to 80) to 1.33 ps, monotonic, every code passing 10 GHz (1,129 CPU s). At the crossings codes 0, 95, 96, 111, 112 and 127 all pass 10 GHz, the 95-to-96 carry steps
0.36 ps or more (ss_passives_low), and the range from code 0 to 127 is 95.6 ps (ss_cold_high),
104.3 ps (ss_cold_low), 114.9 ps (ss_passives_low), 93.6 ps (ff_hot_low) and 79.6 ps
(ff_passives_high), 54 to 60 CPU s a crossing.

With attempt 2 the one-step writes gave no slip, phase swap or split launch, with a narrowest
pulse of 46.50 ps at ss (309 CPU s), 47.65 ps at tt (330 CPU s) and 46.80 ps at ff (354 CPU s).

## Runs

All runs are schematic, on the uncommitted tree of branch strobe (attempt 2 with the netlist of
commit b025e0e), the "before" column on the line as merged (commit fd79346).
`benches/strobe.py sweep --corner C --codes ...` for the locked corners, `benches/strobe.py sweep --corner ss` for all codes, and the same bench with the
crossing's header for the crossings. About 10 CPU s a code at ss and 12 at tt and ff.
