# Model: transmit and receive pads on a PRBS

The model's pad responses come from full-swing steps held 5 UI, and until now it was checked
only on those same steps. A 1-UI pulse or a one-level step was never compared, although the ss
transmitter does not settle within a UI.

**Check.** The `dq_prbs` block run sends the first 48 symbols of the lane's own PRBS-7 through
the DQ transmitter at the run codes, de-emphasis 2, into the coupled channel, the receive
termination and the receiver's twelve StrongARM slicers with their reference ladder (taps at the
middles between the receive levels) and four 5 GHz clocks rising at the step run's receive
mid-symbol. The model bench builds both pads from the model and compares them with the run half
a UI after each symbol's own mid-level crossing, from symbol 4 on. The log gives the rms and
worst error (model less run) by the step into the symbol in levels, and the worst symbol pair.

**Found.** The model bench, schematic, at ss and ff on commit 076efcc and at tt on commit
4584398 (whose model was not yet given the word the bus repeats after the stream, which moves
only the last symbol):

| step into the symbol (levels) | -3 | -2 | -1 | 0 | +1 | +2 | +3 | all |
|---|---|---|---|---|---|---|---|---|
| ss transmit pad, rms / worst (mV) | 30.7 / -38.1 | 23.9 / -27.6 | 13.1 / -17.8 | 10.0 / -18.5 | 13.6 / +24.8 | 17.1 / +25.3 | 27.0 / +37.3 | 19.3 / 38.1 |
| ss receive pad, rms / worst (mV) | 8.8 / -12.3 | 7.6 / -10.9 | 5.2 / -8.7 | 5.0 / -8.6 | 5.7 / +8.0 | 3.8 / +7.8 | 4.7 / +7.6 | 5.9 / 12.3 |
| tt transmit pad, rms / worst (mV) | 14.9 / -26.3 | 10.9 / -22.8 | 8.5 / -18.0 | 6.5 / -14.5 | 5.7 / +10.3 | 9.1 / -11.7 | 10.6 / +18.1 | 9.4 / 26.3 |
| tt receive pad, rms / worst (mV) | 6.2 / -8.4 | 5.4 / -6.8 | 3.1 / -5.6 | 5.1 / -10.4 | 4.6 / +7.7 | 3.2 / +5.8 | 3.4 / +5.1 | 4.6 / 10.4 |
| ff transmit pad, rms / worst (mV) | 15.1 / +23.7 | 16.7 / +29.6 | 12.0 / +21.1 | 15.0 / -21.9 | 12.1 / -15.9 | 16.8 / -29.8 | 13.2 / -19.0 | 14.6 / 29.8 |
| ff receive pad, rms / worst (mV) | 5.8 / -7.8 | 5.7 / -8.9 | 2.2 / -4.6 | 6.2 / -12.8 | 5.4 / +8.5 | 3.3 / +4.7 | 3.4 / +4.5 | 4.9 / 12.8 |

On the step stream the receive pad had agreed within 3.2 mV rms and 8.1 mV worst at ss and 3.3
and 8.8 mV at tt and 5.8 and 13.1 mV at ff, at mid-symbol with de-emphasis 0.

**Cause.** At ss the transmit error follows the step size and its sign: the model over-states
every step. Each transmit step shape is read up to 24 ps past its crossing and held flat after
it, at the settled level of the level table. The ss pad is at 90 % of its DC step 25 ps after
the crossing, 92 % at 50 ps and 95 % at 100 ps (step run), so at mid-symbol the model is about a
tenth of the step too far. At the receive pad the channel hides most of it, but the error still
peaks 5 to 10 ps after mid-symbol (10.7 mV rms), where the 1-UI pulses have their extremes, and
the model's pulses overshoot the run's by up to 20 mV there. At ff the sign turns. There the pad
passes its DC level within 100 ps of a step (1.04 to 1.10 of the step at 100 ps, 1.11 to 1.14 at
200 ps), so the slow part that the flat step leaves out now adds to the level rather than
lagging it.

The slicers are not the cause. The same deck run by hand without the slicers and ladder gives a
receive pad within 0.8 mV rms and 2.5 mV worst of the one with them (kickback about -0.9 mV on
average 5 to 10 ps after each clock edge). Compared the same way, the model's receive error is
5.8 mV rms and 12.3 mV worst with them and 5.7 and 11.9 mV without.

**Fix.** None yet in the model. The transmitter's output resistance has to enter the channel
model, so that the pad's slow approach to its level comes from the line's load and not from a
flat step. The PRBS check stays in the model bench as the measure of that change.

**Cost.** 180, 181 and 209 CPU s at ss, tt and ff in those runs. Run by hand at ss, the deck
took 160 CPU s with the slicers and ladder and 86 s without them.
