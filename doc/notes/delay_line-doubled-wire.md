# Delay line: doubled wires break monotonicity

## Cause
Each switched capacitor is drawn 0.15 fF short of its binary weight, so that together with the
wire on its switch node it is binary at the wire estimate. With more wire than that, every bit
gains the same excess whatever its weight. Code 31 sets five bits and code 32 one, so the 31 to
32 step loses four times the excess and turns negative once each switch node carries about
0.06 fF (a quarter of the 0.23 fF unit) above the 0.15 fF estimate. At `wscale` 2 the excess is
0.15 fF. The drawn capacitors no longer follow `wscale`, so this shows as the error it is
instead of hiding behind negative capacitors.

The `dcdl` bench script was run by hand with the corner's header set to `wscale` 2 (schematic):

| corner | trim | range (ps) | largest step (ps) | smallest step (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | 2 | 26.78 | 0.584 | -0.305 (31 to 32) | 190 |
| ff | 3 | 27.31 | 0.635 | -0.470 (31 to 32) | 229 |

The steps from 15 to 16 and 47 to 48 are the next smallest, as expected.

With the three-bit trim and 48-fin stages the same holds (`signoff sim signoff/akapam.toml dcdl
--corner C --at wscale=2` at commit e24b631, schematic):

| corner | trim | range (ps) | largest step (ps) | smallest step (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | 2 | 24.71 | 0.543 | -0.278 (31 to 32) | 78 |
| ss | 0 | 29.42 | 0.615 | -0.198 (31 to 32) | 84 |

## Fix
Not fixed. At the wire estimate (`wscale` 1) the line meets its range, step and monotonicity
rows at tt, ss and ff. Once the line is drawn, each capacitor must be sized against the wire of
its own switch node.
