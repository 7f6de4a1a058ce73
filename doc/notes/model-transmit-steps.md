# Model: transmit steps carried the far-end echo

The first model runs read each transmit-pad step over 1.5 UI before to 3.5 UI after its
boundary and sent it through the channel's transfer with the transmit pad as an ideal source.
The receive-pad steps then disagreed by boundary (0.69 to 0.81 of the final value 80 ps after
the crossing, tt) and the statistical eye at tt was closed by 55 mV at every de-emphasis code.

**Cause.** The step stream holds each level for only 5 UI, and the echo from the far end comes
back to the transmit pad about 340 ps (6.8 UI) after an edge, so it landed inside the window of
the next transition. Cut off there, an ideal-source pad also reflects the channel's echo fully
instead of absorbing it in the driver, which added a second spurious echo.

**Fix.** Only the fast edge of each transmit step is kept (up to 24 ps past its mid-level
crossing, flat after it), and the channel transfer now takes that edge as a 40 ohm source
behind the 150 fF pad, scaled so that its DC gain is the receive level per volt of settled
transmit level. The channel adds the slow creep and the echo itself. The model's receive pad
then crosses mid-level within 4 ps of the block run's own receive pad on every edge of the step
stream (tt).

A second case of the same kind hit the de-emphasis step of the last transition. After the stream
the word bus holds its last word, so the serializers send it again and the pad rises 3.5 UI after
that step. Each step's mid-level was taken from the last point of its window, so this step's
crossing was found 150 ps late, and at tt the model's receive pad at code 7 sat 65 mV off the
block run's. The mid-level now comes from the level one UI after the boundary, and the bench
stops if any step crosses more than 10 ps early or 40 ps late. The model's receive pad now
follows the block run's within 4.7 mV rms mid-symbol at code 0 and 4.9 mV at code 7 (tt).

**Run.** `benches/model.py` at tt, `dq_pad` block run against its saved `rxpad`.
