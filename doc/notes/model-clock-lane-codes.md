# Model: clock-lane edges depended on the uncorrected pulse widths

With every delay line at code 32, the clock lane's 1010 pad edges at ss read clock errors of
0, 17.3, 19.3 and 28.3 ps against the bench's 0, 8, 8 and 16 ps, and the exact nulls then asked
for codes at both ends of the range.

**Cause.** Before correction the four 1-UI pulses of the 1010 pattern are 42 to 66 ps wide, and
at ss the predrivers and pad do not settle within the shortest of them, so each edge moves with
the width of the pulse before it. The edges after the two-UI runs of the 1010 1010 0101 0101 word
moved further still.

**Fix.** Both transmitter runs now take codes that already remove the bench's nominal errors
(picked on the delay-line table of the trim the range rule chooses), so the pulse widths are
those the correction leaves, and the plant's clock errors are these edges less the table's
delay differences. Edges that follow a run longer than one UI are left out of the clock lane's
figures. At ss the clock lane's errors then read 0, 8.7, 10.1 and 18.3 ps, next to the DQ's 0,
8.1, 9.4 and 17.9 ps, and the exact nulls sit inside the range.

The same first runs also left the transmitter's trim nets unconnected, because the stimulus named
them `trim_1` and `trim_0`, so every line ran at trim 0. That moves all four lines alike and not
the edges against each other, but it broke the plant's delay table against the runs. A test now
checks that the stimulus drives every input of the transmitter in both decks.

**Run.** `benches/model.py` at ss, `ck_pad` block run.
