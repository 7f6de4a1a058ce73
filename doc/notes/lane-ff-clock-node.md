# Lane deck: ff run stops on the bench clock node

At ff (0.735 V, -10 C) the lane's transistor run stopped with "Timestep too small; trouble with
node clk_i", while tt and ss ran through. Earlier attempts only moved the stop: 10 fF of route on
the bench clock nets took it from 1.70 to 3.0 ns, Gear integration, `itl4=50`, looser
tolerances and `rshunt` did not help, and only a 1 ps maximum step got past 3.0 ns.

## Cause
The node in the message is not the node in trouble. ngspice names the first node, in the order
the netlist created them, that fails its convergence test, and clk_i is the first node of the lane
deck that is not a source. With the receiver's instance placed first, the same deck stopped at
the same instant with "trouble with node rxpad".

We cut the deck down at ff, keeping the lane's bench clocks (50 ohm, 12 ps edges, 10 fF), word
sources, delay codes 49, 31, 31 and 13 at trim 3, de-emphasis 2 and `tran 1p ... 0 2p uic`.
Schematic (transistor) runs, strobe code 32 unless noted. Where no CPU time of its own was
logged, a run shows ngspice's analysis time, which is at least its CPU time.

| deck | result | CPU (s) |
|---|---|---|
| whole lane, calibration program | stops at 0.4765 ns, "clk_i" | 105 |
| whole lane, receiver instance first | stops at 0.4765 ns, "rxpad" | 94 |
| whole lane, strobe code 64 | stops at 0.8805 ns, "clk_i" | 168 |
| bench clocks into the eight delay lines at trim 3, their phase buffers, 11 fF on ck and ckb | runs to 6 ns | 34 |
| both transmitters, pads into 40 ohm | runs to 1.5 ns | 97 |
| receiver, channel and neighbours, transmit pads idle | stops at 0.9445 ns, "rst" | 47 |

The transmitters run at trim 3, and the receiver fails on its own. With every node saved up to
the stop, the last steps show the receive divider's first write after reset: rck rises from 0.10
to 0.47 V in 1.6 ps while resetb is still climbing through 0.65 V, and the clocked tail Nci joins
ti (0.6 V) to ei. The write tails ti and tq sit between the 6-fin writers and the 10-fin clocked
tail. The kit's FinFET cards set no source or drain junction parameters, so each of these nodes
holds little more than its 0.15 fF of wire and the gate overlap of its 22 fins (about 0.25 fF). Capacitance added to the
tail nodes of the receive divider shows which of them matters (figures at ff, after `cscale`):

| change | result | CPU (s) |
|---|---|---|
| 1 fF more on ti, ei, tq and eq1 | runs to 3.6 ns | 513 |
| 0.8 fF more on ei and eq1 | stops at 0.4765 ns | 116 |
| 0.8 fF more on ti and tq | runs to 1.5 ns (end of run) | 209 |
| 0.4 fF more on ti and tq | runs to 1.5 ns (end of run) | 225 |
| 0.24 fF more on ti and tq | runs to 1.5 ns (end of run) | 224 |
| 0.08 fF more on ti and tq | stops at 0.4765 ns | 112 |
| reset device above the clocked device, no capacitor | stops at 0.8675 ns | 153 |

## Fix
ti and tq each carry a drawn 0.5 fF (times `cscale`). No tolerance, time step or integration
method was changed, and the delay line is unchanged, since its trim-3 head and foot were not
involved. The capacitor slows the write a little. The receive clock path (`rxclock` bench,
schematic, the same decks run with the old and the new divider) moves as follows:

| corner | quadrature error before (ps) | after (ps) | CK pad to out0 at code 0, before (ps) | after (ps) |
|---|---|---|---|---|
| tt | 1.51 | 1.55 | 176.70 | 177.41 |
| ss | 1.47 | 1.61 | 239.98 | 240.21 |
| ff | 1.06 | 1.03 | 134.93 | 135.50 |

With 1 fF the ss figure was 1.74 ps, which is why the capacitor was kept at 0.5 fF.

Runs at ff with the fixed divider:

| deck | result | CPU (s) |
|---|---|---|
| whole lane, strobe code 32 | runs to 4.5 ns | 807 |
| whole lane, strobe code 64 | runs to 4.5 ns | 805 |
| receiver, channel and neighbours, transmit pads idle | runs to 4 ns | 139 |
| staircase deck (DQ transmitter at trim 3, channel, termination) | runs to 9.6 ns | 362 |

## Later change
The drawn capacitors had no silicon counterpart, so they are gone, and the wire estimate of ti
and tq is 0.5 fF (times `wscale`) instead of a local net's 0.15 fF, because each of these nets
straps 22 fins of source and drain. The tail nodes now carry 0.5 fF at every corner, against
0.55 fF at ff, 0.65 fF at tt and 0.75 fF at ss before, and above the 0.39 fF that ran the lane
at ff. The `rxdivider` bench still divides at tt, ss and ff with 0.000 ps quadrature error
(commit e24b631, about 3 CPU s a run). The receive clock path (`rxclock` bench at commit
28c15eb, schematic) gives a quadrature error of 0.38 ps at tt and 1.33 ps at ss with this
divider, against 0.37 and 1.38 ps with the drawn capacitors, run the same way from a copy with
the old divider (66 to 87 CPU s a run). The lane has not been rerun at ff with this divider.
