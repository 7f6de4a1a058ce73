# Lane: RLM at the transmit pad misses at ss

## Cause
The lane measured RLM on a staircase of four UI per level at the transmit pad, with de-emphasis
off. It gave 0.929 at tt and 0.865 at ss against 0.92, while the driver bench, with the 40 ohm
termination right at the pad, gave 0.985 and 0.988. At the lane's pad each level still droops
through the channel's transient after its step (level 0 fell from 338 to 300 mV over its four UI
at tt), so the four UI readings caught the levels on their way and not where they settle.

## Fix
The staircase now runs on its own short deck (`benches/staircase_slice.sp`): the DQ transmitter with
the lane's bench clocks and word sources, the channel with quiet neighbours, and the receive pad
with its termination. Level 0 is sent for 48 UI and levels 1, 2 and 3 for 32 UI each. Each
level is the mean of the pad at the middle of the last four UI of its hold, and the run fails if
a level still moves by more than 1 mV over the eight UI before those readings. The delay codes
are 49, 31, 31 and 13 at the trim the range rule picks. The lane bench has since moved to a deck
of the output stage alone (see the note on the staircase's output stage), and this one stays as
its cross-check.

## Runs
Schematic (transistor) figures from `signoff sim signoff/akapam.toml staircase` at each corner.

| corner | trim | level 0 (mV) | level 1 (mV) | level 2 (mV) | level 3 (mV) | largest drift over 8 UI (mV) | RLM | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 2 | 321.4 | 449.2 | 575.7 | 700.9 | 0.52 | 0.980 | 312 |
| ss | 0 | 309.2 | 428.8 | 547.7 | 665.6 | 0.37 | 0.985 | 312 |
| ff | 3 | 330.6 | 467.8 | 602.8 | 736.3 | 0.75 | 0.971 | 362 |

At tt and ss the settled staircase reads 0.005 and 0.003 below the driver bench, so the channel
adds almost nothing once the levels have settled.
