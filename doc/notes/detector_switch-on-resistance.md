# Detector switch: on-resistance with two fins

**Cause.** A transmission gate of 2-fin devices was 5.0 kohm at tt and 7.3 kohm at ss at its
worst pad voltage, against the 2 kohm limit. Near 0.4 V neither device has much gate drive.

**Fix.** Both pass devices are 12 fins. The off-state load on the pad is still only 0.25 fF.

**Run.** `driver` bench, `switch_on_ohm`: 836 / 1218 / 579 ohm at tt / ss / ff.
