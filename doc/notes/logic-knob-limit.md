# Logic bench: how near a knob must land

The nominal cases judge the codes the logic finds by each knob's distance from the plant's own
null, in code steps (`akapam.plant.knob_steps`). Every search ends with a compare of codes c and
c+1, so we first held every knob within half a step. `nominal_ss` then failed with dq2's I duty
knob at 0.60 of a step and the clock lane's phase knob at 0.64.

**Cause.** The closing compare sees the two differences through the detector. At ss (trim 0,
0.43 ps a code) one code moves a difference of four conversions by about 9 LSB, and each of its
two readings rounds and takes the comparator's 0.3 mV of noise, a spread of about 1.5 LSB on
the difference. When the null lies near the middle of c and c+1 the compare can pick either,
and the clock lane's phase knob also carries the rounding of its asymmetry reading. A logic
that picks the nearer code can therefore land a little past half a step.

**Fix.** The limit is 0.75 of a step, half a step plus a quarter for the detector's resolution.
The correct logic and a search with its closing compare inverted fall clearly on either side of it:

| case | worst knob, correct logic (steps) | worst knob, inverted compare (steps) | knobs past 0.75, inverted |
|---|---|---|---|
| `nominal_tt` | 0.49 | 1.32 | 19 |
| `nominal_ss` | 0.64 | 1.64 | 15 |
| `nominal_ff` | 0.59 | 1.26 | 16 |

The correct figures are from `python3 tb/run.py` on commit 148aa31, the inverted ones from the
same cases on a copy of that RTL with `tests/cases/inverted_closing_compare.patch` applied. With
the inverted compare the worst skew was 0.71 ps and the worst duty error 0.79 %, both inside the
specification's rows, which is why the rows alone could not catch it.
