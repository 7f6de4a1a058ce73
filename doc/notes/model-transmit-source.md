# Model: the transmit pad counted twice

**Symptom.** The model's DQ receive pad crossed mid-level 3.0 ps before the DQ block run's at ss
and 2.8 ps before it at tt, and the clock lane's 3.2 to 4.3 ps (ss). The model moved the whole
receive grid by the DQ lag (see the note "Model: decision instants late at ff and ss"), which
also moved the neighbours' responses by 3 ps although nothing was wrong with their timing.

**Cause.** The transmit pad step from the block run already holds the pad's RC, and the channel
took it as the open-circuit voltage behind 40 ohm and the 150 fF pad. That takes the pad's pole
out as if it were 6 ps (40 ohm and 150 fF), where the pad, loaded by the line as well, has about
3 ps, so the edge came out early and boosted. The source was also fixed at 40 ohm while the level
table gives 31, 38 and 47 ohm at ff, tt and ss, so the model was optimistic at ss. With only the
source changed, the ss eye at 1e-12 and code 2 goes from -1.8 to -5.1 mV (model step on the
same block runs).

**Fix.** The transmitter is now a Thevenin source behind R_s from the level table. Over the
24 ps edge the block run keeps, the pad sees only R_s, its 150 fF and the line's lossless 40 ohm,
so we divide the edge by that matched pad transfer, 1 / (1 + j 2 pi f C (R_s || Z0)), and take
the open-circuit voltage through the whole coupled network. The grid is no longer moved. The DQ
lag is still logged as a check.

**Runs.** `signoff sim signoff/akapam.toml model --corner ss`, schematic block runs, commit
f70b6c3 before and 416fe16 after. At tt and ff the after runs are commits 4f08971 and 29fd625,
and the before figures are the f70b6c3 model step (`python3 benches/model.py model`) on the same
block runs.

| model against the block runs | ss before | ss after | tt before | tt after | ff before | ff after |
|---|---|---|---|---|---|---|
| DQ receive-pad lag of the run behind the model (ps) | +3.00, shifted out | -0.78 | +2.80, shifted out | -0.72 | +2.57, shifted out | -0.48 |
| clock-lane receive edges, run against model (ps) | +4.30 +3.41 +3.78 +3.22 | +1.36 +0.26 +0.69 +0.05 | +3.58 +4.27 +3.64 +4.08 | +0.54 +1.20 +0.55 +0.99 | +3.20 +4.90 +3.64 +4.71 | +0.11 +1.81 +0.52 +1.60 |
| DQ receive pad, code 0, every point (mV rms, worst) | 3.4, 18.4 | 2.3, 11.2 | 3.6, 20.7 | 3.0, 13.6 | 5.8, 26.1 | 3.6, 15.2 |
| DQ receive pad, code 0, mid-symbol (mV rms, worst) | 3.2, 8.1 | 3.4, 8.7 | 3.3, 8.8 | 3.7, 9.9 | 5.8, 13.1 | 3.7, 10.2 |
| DQ receive pad, code 7, every point (mV rms, worst) | 3.9, 20.0 | 3.1, 13.6 | 4.2, 21.1 | 3.7, 14.6 | 6.2, 22.9 | 4.3, 15.3 |
| DQ receive pad, code 7, mid-symbol (mV rms, worst) | 4.4, 11.0 | 4.5, 11.6 | 4.2, 10.6 | 4.6, 11.6 | 5.6, 11.6 | 4.3, 10.0 |

**What it leaves.** The model now trails the block run by 0.5 to 0.8 ps, and at ss and tt the
mid-symbol error is 0.1 to 0.4 mV rms larger than with the old shifted grid (at ff it is 1.3 to
2.1 mV smaller). The line is not the
cause, because the ladder of `channel/channel.sp` gives the same lag (-0.70 ps at tt) as the
distributed line. The lag goes to zero with 120 fF at the receive pad or 180 fF in the transmit
division. Neither value is in the netlist, so the model keeps 150 fF. R_s is taken at
de-emphasis off, and the de-emphasis slices lower it at higher codes.
