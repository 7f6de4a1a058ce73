# Model against the lane: the ff eye height

**Symptom.** With the Thevenin transmit source, the tail summed by symbol, the slicer apertures
and the receive clock window from the clock lane's pad, the model and the lane agree on eye
height within 0.9 % at tt and 2.6 % at ss, but the model's eye at ff is 44.1 mV against the
lane's 35.8 mV, 23.2 % off. The widths agree within 1 % at ff.

**Cause.** The lane bench reads the model's eye at the lane's own decision instants as well as
at its own, and at ff the timing part of the difference is 2.4 % and the waveform part 25.7 %.
So the model places its decisions where the lane does, and the difference is in the waveform.
The worst lane eyes are the middle eyes of phases 3 and 0 (35.7 and 38.2 mV), which follow
the shortest sampling-clock gaps (48.1 and 47.6 ps). Against the PRBS block run the model's ff
transmit pad is 14.6 mV rms off at mid-symbol, with the opposite sign to ss: the model holds each
transmit step at its settled level from 24 ps after the crossing, where the ff pad overshoots
that level and rings back (`doc/notes/model-prbs-check.md`). Its receive pad is 4.3 mV rms off.

**Fix.** Not made here. The model must take the whole transmit step from the block run, its
overshoot included, rather than its first 24 ps. The row stays in `signoff/pending` with these
figures, as `agree_height` and `model_transmit_settling`.

**Runs.** The whole CI run of commit 36d64dc (schematic, the lane in two decks), and before it
`signoff sim signoff/akapam.toml lane` at tt, ss and ff on commit 0f5d63b with the lane in one
deck (0.8, 2.8 and 23.5 %).
