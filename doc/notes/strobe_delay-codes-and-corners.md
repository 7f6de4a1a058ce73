# Strobe line: codes that passed no clock, a short ff range and backward carries

**Cause.** The first line had sixteen 2-fin stages and binary drawn capacitors (0.135 fF a
unit). A drawn capacitor follows `cscale` while the stage drive follows the process, so the
delay of a unit moved about 2.9 times from ff to ss. A line long enough at ff (52 ps against
60 ps) was then so heavily loaded at ss that its edges grew past the half period, and the
10 GHz clock died above code 96.

**What was tried.** Gate capacitance grows from ss to ff while the drive falls, so switched gate
loads were tried in place of the capacitors. A unit is a 1-fin pass gate into one fin of NMOS
gate on vss and one fin of PMOS gate on vdd. A one-stage load run gave 1.3 times from ff to ss
against 3.0 times for a drawn 1 fF. Along the way:

| line | result |
|---|---|
| 16 stages of 2 fins, 16-unit binary slots | ss, code 127: the pulse shrank to 37 ps at the output and the divider stopped |
| 24 stages of 2 fins, 8-unit binary slots | ss, code 127: the high time fell by 8 ps along the line, because loaded nodes no longer reached the rail |
| 24 stages, 3-fin PMOS and 2-fin NMOS | every code tested passed; but the tt sweep stepped back by up to 9.5 ps at carries such as 111 to 112, because a small slot weighs two to three times more a unit than a large one (the pass gate's own channel is about half a unit's load) |
| the same with 4-fin PMOS | the ff range fell to 58 ps |

**Fix.** The line now has 26 stages of 6-fin PMOS and 4-fin NMOS. The upper three code bits
are decoded into seven thermometer segments (two 11-unit slots each on adjacent stages), so
a carry into them adds one segment instead of trading one large load for the sum of the small
ones. An always-on slot sits in front of the first segment, so every segment turns on behind a
loaded stage. The four fine bits come first and are sized by measured weight (code3 two slots
of 6 units, code2 one of 2 and one of 3, code1 two of 1, code0 one). The decode and every
control keep the 400 ps RC filters, so a write still connects new loads before the old ones
leave. The ports are unchanged; the line grew from 58 to 200 devices.

**Result.** Strobe bench over all 128 codes (`benches/strobe.py sweep`, schematic; the line fed
by a 4-fin inverter from a 10 GHz source with 12 ps edges and loaded by the phase buffer, divider
and sampling clock buffer), rising-edge delay:

| corner | codes passing 10 GHz | range (ps) | largest step (ps) | smallest step (ps) | monotonic | CPU s |
|---|---|---|---|---|---|---|
| tt | 128 | 91.5 | 1.09 | 0.43 | yes | 3,831 |
| ss | 128 | 115.3 | 1.34 | 0.01 | yes | 3,657 |
| ff | 128 | 78.0 | 1.04 | 0.36 | yes | 3,956 |

The smallest step at ss is the 111-to-112 carry into the last segment, 0.01 ps on the falling
edge and 0.04 ps on the rising one. Every other carry steps at least 0.28 ps there. The last
segment sits in front of the unloaded output stages and weighs a little less than the others;
one more unit in one of its slots gives that carry about 0.7 ps at ss ("Strobe line: the carry
into the last segment").
