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

## Fifth attempt: the source behind the transmit pad

**Cause, looked at again.** The transmit pad of a block run is not the driver's own waveform.
After the edge the pad creeps up as the lossy line's input impedance rises, and the far end's
echo comes back 340 ps later. The PRBS check had compared the run's pad with the flat steps alone,
so at ff it counted that creep (the pad reaches 1.05 to 1.25 of its settled step between 20 and
200 ps) as a model error. The model's channel adds the creep itself, but the step it was given was
the pad normalised to its level 24 ps after the crossing, which holds part of the creep already.

**Fix.** We now divide the whole transmit-pad record of the DQ step run by the pad's own transfer
(the open-circuit source behind R_s into the pad capacitor and the coupled network, per volt of
settled pad step), which gives back the source behind the pad with the line's creep and echoes
taken out. Each data and de-emphasis step of that source is read to 100 ps past its crossing and
held at its level after that. The source settles within 0.86, 1.17 and 1.30 % of its step over
the last UI of that window at ff, tt and ss. The data steps settle within 0.5 % after about 15 ps,
and the de-emphasis steps are slower (0.95 of their step 20 ps after the crossing, 0.99 at 50 ps).
The window can't be much longer, because the serializers repeat the last word of each half and
the pad rises 3.5 UI after the last de-emphasis step. The source steps then pass the coupled
network as before, and the PRBS check's transmit pad now goes through the pad's transfer too, so
it shows the model's own pad.

**PRBS and step checks.** The model against the block runs, model bench, at mid-symbol (mV rms /
worst). The before figures at ff are the model bench at commit 73544df. At tt and ss they are that
commit's model step (`python3 benches/model.py model`) on the block runs of the after runs, which
are `signoff sim signoff/akapam.toml model --corner C` at commit ce09a04 (schematic).

| check | ff before | ff after | tt before | tt after | ss before | ss after |
|---|---|---|---|---|---|---|
| PRBS transmit pad | 14.6 / 30.1 | 2.5 / 5.2 | 9.4 / 28.7 | 1.9 / 4.0 | 19.4 / 38.1 | 1.5 / 3.1 |
| PRBS receive pad | 4.7 / 11.4 | 3.1 / 7.2 | 4.7 / 10.5 | 3.1 / 7.4 | 5.8 / 12.8 | 3.7 / 10.8 |
| step stream receive pad, de-emphasis 0 | 4.0 / 10.3 | 2.5 / 6.3 | 3.6 / 9.3 | 2.4 / 5.9 | 3.5 / 9.6 | 2.4 / 6.9 |
| step stream receive pad, de-emphasis 7 | 4.5 / 9.9 | 3.5 / 7.2 | 4.4 / 10.5 | 3.1 / 7.8 | 4.5 / 12.7 | 2.9 / 8.4 |

The ff after figures are from the model step on the ff before run's block runs, and the lane run
below gave the same ones from its own block runs. The model's CPU time does not change (the model
step is 12 to 13 CPU s of the 392 to 491 s a corner). The picks at tt stay at de-emphasis 2 and
strobe 48. At ss the model now picks de-emphasis 3 (worst eye at 1e-12 of -4.5 mV, against -8.3 mV at
code 2), where the model of commit 73544df picks 2 on the same block runs. At ff it keeps de-emphasis 2 and picks strobe 40
instead of 121.

**Lane at ff.** Two lane runs by `signoff sim signoff/akapam.toml lane --corner ff`, schematic,
one at commit 73544df (before) and one at commit ce09a04 (after). To tell the model's change from
the change of picks, each model was also measured against the other run's decks by hand: the model
step of one commit on a copy of the other run's folder, held at that run's picks, then the lane
bench's own deck measurement and agreement (`measure_decks` and `agreement` of `benches/lane.py`)
on the saved decks.

| lane decks | model | model eye (mV) | model at the lane's instants (mV) | lane eye (mV) | agree_height | timing part | waveform part |
|---|---|---|---|---|---|---|---|
| 73544df, strobe 121 | 73544df | 41.9 | 43.3 | 41.6 | 0.8 % | 3.3 % | 4.1 % |
| 73544df, strobe 121 | ce09a04, by hand | 42.1 | 43.5 | 41.6 | 1.4 % | 3.4 % | 4.7 % |
| ce09a04, strobe 40 | 73544df, by hand | 44.6 | 46.0 | 40.8 | 9.2 % | 3.5 % | 12.7 % |
| ce09a04, strobe 40 | ce09a04 | 44.9 | 46.3 | 40.8 | 9.9 % | 3.6 % | 13.5 % |

The 24.5 % of the CI run of commit 5ae188c did not come back at commit 73544df, where the model
and the lane agree within 0.8 %. The 21 commits in between (among them the retimed reset release
and the three-bit delay line trim with its bleeds taken out) had already moved it, and which one
did was not looked into. The new transmit steps move the model's eye at the lane's instants by
only 0.2 to 0.3 mV. What moves the row is the strobe pick. Strobe codes 40 and 121 are about one
UI of path delay apart, and on the before run's block runs the new model's worst 1e-12 eye at
de-emphasis 2 is 5.3 mV at code 37 of the five-code table and 5.2 mV at code 121, so the pick
changed sides on a tie. At strobe 40 the lane's worst eye is phase 3's middle eye (40.8 mV),
and both models read about 13 % more there. So the transmit settling does not set the ff agreement at this commit, and the
waveform part left at strobe 40 has another cause, not yet found. The row is met at ff (9.9 %)
on the after run. The lanes at tt and ss were not run on the new model, and at ss the lane will
now run on de-emphasis 3.

**What it leaves.** Each de-emphasis step carries a dip one UI before its boundary, where the data
edges of the two halves of the step run differ. In the source it is 0.09 to 0.27 of the step at ff,
against 0.05 to 0.13 in the pad steps before, because the source's edges are sharper. The
de-emphasis step is about 35 mV at code 2, so the dip is under 10 mV at the source and the channel
smooths it.

The model step alone (`python3 benches/model.py model`) reads the receive clock run by copy, so
when its first pick differs from the one the run was made for, it gives the copies the wrong
strobe codes. The PRBS and step checks above do not depend on that run, and at ss the model of
commit 73544df also picks de-emphasis 2 on the five-code table, before the run is read.

**Outcome.** With every part merged (the slicer trim and its apertures, the receive duty trim,
the clock lane's half-period knobs and the transmit steps from the source behind the pad), the
CI run of commit 2dc377c gives height agreement of 3.3, 2.1 and 1.1 % at tt, ss and ff (model
36.3, 33.7 and 42.2 mV against lane 37.5, 34.5 and 41.7 mV, schematic lanes), so the row is met
at every corner and off the pending list.
