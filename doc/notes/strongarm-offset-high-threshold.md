# StrongARM: offset at the high threshold

**Cause.** The slicer budget takes the untrimmed offset from the input pair alone, 15 mV x
sqrt(2/24) = 4.3 mV sigma. That holds at the low and middle thresholds, but at the high one
the latch NMOS take over. The likely reason is that at a 0.64 V common mode the input pair
discharges `xp` and `xn` quickly, so `Nlatchp` and `Nlatchn` (4 fins, 7.5 mV sigma each) start
to regenerate before much input difference has built up. Their mismatch then reaches the input
at about 1.2 times its own size.

| common mode (V) | offset sigma (mV) | input pair share (mV a device) | latch NMOS share (mV a device) |
|---|---|---|---|
| 0.39 | 4.6 | 3.1 | 1.3 |
| 0.52 | 4.6 | 3.0 | 3.1 |
| 0.64 | 12.4 | 3.0 | 8.7 to 9.1 |

The offsets at 0.64 V run from -22.4 to +28.7 mV over the 30 seeds. A trim of at least 4 sigma
(about 18 mV, as planned) covers 1.5 sigma there.

The detector uses the same cell at 0.53 V with the low-pass (20 kohm, 100 fF) and the DAC
(2.5 kohm, 20 fF) on its inputs. Its offset is 5.9 mV sigma around -6.3 mV, the pair and the
latch NMOS sharing it about equally. Pattern and complement cancel it, so it is reported only.

**Fix.** Not done here, since the slicer trim is built separately. Either the high slicers get
a trim of about 50 mV (4 sigma), or the latch NMOS grow (16 fins would halve their share, but
load `ap`, `an` and slow the regeneration), or the high threshold is compared at a lower common
mode.

**Run.** `mismatch` bench at tt (schematic), seeds 7001 to 7030. Each offset is found by a
10-step binary search from a single decision out of reset, to 0.06 mV. The device shares are a
straight-line fit of the offsets over the seeds' draws, which leaves 0.06 to 0.43 mV rms.
