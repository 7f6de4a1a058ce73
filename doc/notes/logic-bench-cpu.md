# Logic bench and model steps: CPU time

The logic bench took 624 to 678 CPU seconds at tt, and the model bench's Python steps (the logic
closed around the plant and the model step) 160 to 180 CPU seconds a corner. Much of it went to
Python woken far more often than its answers need, and to spinning BLAS threads. Every case,
check and printed figure is unchanged, and the eye arrays are equal bit for bit.

## Logic bench

**Cause.** In `wrong_select` the logic sends PRBS on the pins it is not correcting, so
`word_msb` and `word_lsb` change every 800 ps. The cocotb detector watched both buses, along
with the select, codes, trim, de-emphasis and clock pattern, and rebuilt its settling signature
on every change. That made about 260,000 wakes in 103 us of simulated time, which took 323 of
the 678 seconds. The signature itself only depends on the selected pin.

**Fix.** The bench top (`tb/akapam_bench.sv`) forms `detector_inputs` from the select, the
selected pin's codes and de-emphasis, the trim, the clock pattern and the selected pin's 4-UI
pattern. A word that does not repeat every 4 UI shows up as a flag with no pattern, which is how
the detector reads PRBS. The detector now wakes on this vector alone and still compares its own
signature on each wake, so the settling time is taken at the same instants as before. The pad
average is also kept per setting, since a conversion strobes ten times at one setting, and the
delay codes are read once a strobe instead of four times.

| run | bench CPU before (s) | after (s) | wrong_select before, after (s) |
|---|---|---|---|
| first pair | 678 | 348 | 322.6, 55.8 |
| second pair | 624 | 308 | 314.7, 48.3 |

The bench figures are `/usr/bin/time` user time of `signoff sim signoff/akapam.toml logic
--corner tt` on a host with all eight cores busy, the case figures cocotb's real time. The
"before" runs are commit 560ce47, the "after" runs commits 0485bf8 (first pair) and 75392f4
(second). The other cases moved by a few seconds each, about as much as the load moves them from
run to run. The bench printed the same lines before and after (`failures = 0`, `cases = 13`,
`reset_unknown_outputs = 0`, `correction_us = 113.79`, `skew_ps = 0.634`, `duty_pct = 0.665`),
and every case wrote the same record.

**What is left is Icarus.** The RTL alone, reset and idle with no correction running, costs
about 20 CPU seconds for 114 us, the length of one correction. Run on its own in a small top,
the PRBS checker takes 14 s of that although it is disabled, and the word stage 6.7 s. Written
without the local arrays in its `count_ones` function, the checker takes 5 s. The bench cannot
remove this, since it is the RTL under test.

## Model steps

**BLAS threads.** `eye.channel_transfers` takes 3,278 matrix exponentials of 6 by 6 and 2 by 2
matrices. With OpenBLAS's default threads, idle threads spin through every call: 44 CPU seconds
against 0.26 s with one thread, and the transfers are equal bit for bit. `benches/model.py` and
`benches/lane.py` set `OPENBLAS_NUM_THREADS=1` before numpy is loaded, as
`benches/channel_post.py` already did.

**Victim samples.** The statistical eye summed seven slot terms over all 16,384 near patterns
for every code, cursor boundary and sampling time, and looked up the same step values again for
each of the eight codes. Each term depends only on the symbols up to its own slot, so the sum
now runs up the prefix tree (16, 64, and on to 16,384 partial sums), with the additions in the
same order. The step values of one boundary and time are read once for every code, and the 120
far slots are read as one array a phase.

**Convolutions.** Each cursor boundary and sampling time took about 800 calls of
`scipy.signal.fftconvolve`. `eye.convolve` does the same transforms through `scipy.fft`, and
`eye.Spectrum` keeps each array's transform by length, so a symbol's mass convolved with eight
aggressor phases is transformed once per length. The kernel without noise and jitter is built
once for the four symbols. The result is the same as from `fftconvolve`, including its plain
product when one input has a single point.

**Settle search.** The exact nulls of dq0 compare two pad averages at each trial code, and now
take the boundary times once for both and the slot voltages once per pattern. The codes are the
same for dq0 and the clock lane at every trim and corner.

| corner | logic step before, after (s) | model step before, after (s) |
|---|---|---|
| tt | 39, 32 | 118, 28 |
| ss | 47, 40 | 128, 35 |
| ff | 48, 42 | 112, 35 |

These are the bench's own "CPU s by step" figures from `python3 benches/model.py model` on
copies of the block-run folders of the CI run of commit b2a3c1b, commits 560ce47 and 75392f4 run
side by side on the same host. An earlier pair, before the tail points and the settle search's
pad averages were trimmed (commit 018a982), gave 130 to 42, 112 to 36 and 95 to 28 s for the
model step. The logic step gains little, because it is the nominal correction on Icarus. The
printed figures, the log lines, `plant.json` and `model.json` were the same before and after at
all three corners, and the printed figures equal those of the CI run. Before the whole runs,
`model.statistical_eye` was run on the CI run's tt DQ pin (three codes, three aggressor phases)
and on the clock lane, with the old and the new code, and the noisy, clean and centre arrays
were equal bit for bit (20.5 and 6.6 CPU s).
