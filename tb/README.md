# Logic bench

The bench closes the correction FSM of `akapam_logic` around a plant that stands in for the
analog side of the nine pins. It runs in Icarus under cocotb, one case a simulation. The bench
top `tb/akapam_bench.sv` makes the 1.25 GHz `clk_word`, and the logic divides its own 625 MHz
`clk` from it. The cases that receive drive `rx_clk` and the received words themselves. A
separate SystemVerilog test checks the outputs after a reset with unknown inputs. Signoff runs
it as the command bench `logic` (`python3 tb/run.py`), which takes no corner.

## Plant

`akapam/plant.py` reads a plant file (`tests/cases/plant_tt.json` and its ss and ff siblings, or
the one the model bench writes) and answers every rising `compare_strobe` from the state of the
logic's outputs at that instant:

1. The selected pin comes from `detector_select`, which must be one-hot.
2. Its codes come from `delay_code`, its trim from `delay_trim`, its de-emphasis from `deemphasis`.
3. Its pattern comes from its 16 symbols in `word_msb`/`word_lsb` (symbol `2 msb + lsb`, bit b in
   slot b mod 4) or, for the clock lane, from `ck_pattern` (bit i in slot i, a 1 sending symbol 3).
   A word that does not repeat every 4 UI is taken as PRBS and averages to the middle level.
   Every PATTERN setting other than PRBS repeats every 4 UI within a half word, so a fixed
   symbol or a staircase level reads as that symbol's level.
4. The pad average of that pattern is compared with `dac_code` through the comparator's offset
   and seeded noise, and the answer is driven on `compare_result`.

Boundary k falls at `50 k + clock_error_ps[k] + delay_line_ps[trim][code k]` ps, and a slot
entered by a falling pad transition starts `asymmetry_ps[k]` later. The de-emphasis segment
drives the complement of the previous symbol's MSB, so with code k a level becomes
`(6 V + VDD e k/7) / (6 + k/7)`. With that model a correction that left de-emphasis on would
find different codes, which is what the `deemphasis_7` case looks for.

The residual skew and duty of a pin at its final codes follow the rows of the plan: the DQ skew
from the 1100 and 0110 pad clocks, the DQ duty from the worse of the I and Q pad clocks, and the
clock lane's duty from the worst of the four 10 GHz half periods of its 1010 against 50 ps, in %
of 100 ps. The clock lane has no skew figure.

The bench also checks every decision against the interface. A decision must come at least 32
clk cycles after the last change of the selected pin's codes, trim, pattern or de-emphasis, the
select must be one-hot, and de-emphasis must be off at every decision. The `CODE` registers
must read back what `delay_code` carries.

## Receive side

`Receiver` in `tb/logic_bench.py` plays the receive side of dq0. It drives `rx_clk` at the word
rate, a set phase behind the rising `clk_word` edge, and 50 ps after each of its rising edges
puts the next received word on `rx_msb`/`rx_lsb`. Received word k carries the word sent two words
earlier, optionally shifted by some UI, with single bits inverted on request. Its clock can drift
by a set amount every word, as it does while a strobe code walks, and a dead receiver sends
zeros on its running clock.

## Cases

Every correction case starts the correction and waits for `busy` to fall within 250,000 cycles
(400 us). The other pins send PRBS (CTRL[1]) only in `wrong_select`, where dq4's PRBS is what
the miswired switch reads. The plant has no crosstalk, so PRBS on the other pins cannot move
the codes, and Icarus runs the PRBS words about five times slower.

The nominal cases also hold every knob of every pin near the plant's own null at the codes
found, as `akapam.plant.knob_steps` reckons it (the null function of the knob's patterns over its
change for one code). Each search ends with a compare of codes c and c+1, so a knob lands within
half a step of its null, and the detector's resolution adds a little: one code moves a
difference of four conversions by about 9 LSB, and each of the two readings rounds and takes
noise. The limit is 0.75 of a step. A search whose closing compare is inverted keeps the farther
of c and c+1 and fails it (`tests/test_planted_logic_fault.py`).

| case | plant | passes when |
|---|---|---|
| `nominal_tt`, `nominal_ss`, `nominal_ff` | the typed corner | PIN_ERRORS is 0, no trim flag in STATUS, the trim is the lowest whose full scale reaches 24.5 ps (not judged where a full scale lies within 0.5 ps of 24.5 ps, as trim 6 at ff does), every DQ skew is at most 2.5 ps and every duty error at most 2 %, every knob within 0.75 of a step of its null |
| `beyond_range` | tt, dq5's QB 40 ps late (32 ps against Q) | a range error on dq5 alone and the correction finishes |
| `stuck_low`, `stuck_high` | tt, comparator always 0 or 1, TRIM 1 before the start | a detector error on all nine pins, a failed trim in STATUS and TRIM back at 1 |
| `noisy` | tt, comparator noise 100 mV rms, TRIM 1 before the start | a detector error on all nine pins, and TRIM back at 1 if STATUS shows a failed trim |
| `held_bus` | tt, the bus held at 0.525 V, TRIM 1 before the start | a detector error on all nine pins, a failed trim in STATUS and TRIM back at 1 |
| `wrong_select` | tt, dq3's select closes dq4's switch | a detector error on dq3 alone |
| `iq_window` | tt, dq2 at the bench errors with Q and QB another 0.5 ps late | the phase search starts near Q 32 and QB 13, ends with QB lower, with no range error and dq2 within the rows |
| `clock_half_periods` | tt, the clock lane's Q, IB and QB 6.85, 8.0 and 18.7 ps late (the bench errors and -1.15, 0 and +2.7 ps) with every fall 1.2 ps late | no pin error, every knob within 0.75 of a step of its null, and every half period of the clock lane within 0.75 of a step of 50 ps, where the DQ pins' knobs solved exactly from the same I code leave more than a step |
| `deemphasis_7` | tt, two corrections with the same comparator seed | the codes with DEEMPHASIS at all 7s equal those at 0 |
| `timeout` | tt, TIMEOUT of 200 cycles | a time-out on all nine pins and the correction finishes |
| `checker_realign` | receive symbols two UI behind the words of dq0 | errors and no LOCKED before CTRL[3], LOCKED and no errors after it over at least 3,200 bits |
| `receive_half_word_late` | receive clock 400 ps behind `clk_word`, then one inverted bit | LOCKED and no errors over at least 3,200 bits, then exactly one error |
| `receive_clock_moving` | receive clock 150 ps behind, then moving 1.5 ps a word for 128 words and back | LOCKED and no errors over at least 8,320 bits |
| `checker_dead_receiver` | receiver sending zeros, dq0 sending PRBS | no LOCKED, and ERROR_COUNT equals BITS_CHECKED (at least 3,200) |
| `checker_prbs_off` | dq0 looped back with PRBS off (symbol 0) | the same as `checker_dead_receiver` |
| `trim_bad_conversion` | tt, TRIM 5 before the start, one conversion reading 0 halfway through trim 3, the one the rule picks | a failed trim in STATUS, no trim-window flag, TRIM back at 5 |
| `trim_rule_floor` | tt with full scales of 18, 21, 24.1, 27.2, 30.5, 34, 38 and 42 ps, TRIM 5 before the start | trim 3 kept, since 24.1 ps is under the rule's 24.5 ps, and no flag in STATUS |
| `trim_outside_window` | tt with full scales of 15, 18, 22.5, 34.3, 38, 42, 46 and 50 ps, TRIM 5 before the start | trim 3 (34.3 ps) kept, the trim-window flag in STATUS, no failed trim |
| `trim_short_line` | tt with full scales of 10 to 23.6 ps, TRIM 5 before the start | trim 7 kept, the trim-window flag in STATUS, no failed trim |
| `pattern_register` | registers only | PATTERN reads back, each DQ pin sends its PATTERN (PRBS-15, 1100, 0110, 1010, a staircase climbing one level a word, fixed symbols), the plant reads a staircase or fixed-symbol word as that level, and CTRL[1] puts PRBS-15 on every pin |
| `receive_duty_sequence` | tt with its receive clock (`tests/cases/receive_clock_tt.json`) and the training cases' slicers, sensor offset 5 mV | after the correction, the duty search at strobe 0, the slicer calibration, and the duty search again at strobe 120: each search ends within one code of the plant's best, DUTY_TRIM reads the port, 12 compares a search, half of them swapped, each at least 60 ns after the last code, swap or strobe change, none during the correction; the slicer calibration finds the search idle, leaves its code and swap alone and strobes no compare, and ends with every slicer within half its step plus 0.4 mV of zero and no range error |
| `receive_duty_limit` | as above with 20 ps more path error | the same sequence ends at code 0 with STATUS[6] set |
| `registers_and_reset` | tt | reset values (DUTY_TRIM 32 among them), `pslverr` on unmapped addresses, read-only registers unchanged by writes, CODE and THRESHOLDS on their ports, CTRL read back, TRIM read back as three bits and on `delay_trim`, the strobe code walking one code a cycle to 100 and back to 3; while a correction runs, TRIM and CODE writes and a second start dropped and CYCLES counting on; a reset during the run bringing back every reset value; then a correction with TIMEOUT 300 timing out on every pin |
| `slicer_trim` | tt with a `slicers` section: the trim table of the slicer testbench's tt run at the high threshold (`tests/cases/slicer_trim_tt.json`), 0.4 mV rms noise, slicer 0 at +4 sigma (17.3 mV), slicer 4 at -4 sigma, slicer 8 10 mV beyond the trim's reach, the rest within 2 sigma | a range error on slicer 8 alone, at code 0; every other slicer within half its step plus 0.4 mV of zero; the termination off and one threshold on the pad at a time |

The trim cases set TIMEOUT to 300 cycles so that the pins end soon after the trim, which is all
they judge. The search changes of the same round have no case of their own: a window of a single
offset now checks both ends for a range error, and the first-step check runs on the second probe
of a search of whatever kind, so only a window of a single offset (one probe) goes without it.

## Training

The training cases run the C++ firmware (`firmware/`) on the logic through a register shim,
`tb/firmware_shim.py`. The shim starts the firmware as a subprocess after the bench's reset and
serves its line protocol: every read and write goes over the bench's APB master and is recorded
with its simulated time in `traffic.jsonl`, and every wait advances simulated time. The
firmware's log goes to `firmware.log` in the case folder. A request the shim can't read, a
firmware that stops without `done`, or more than 100,000 requests fails the case. `tb/run.py`
builds the firmware with `make firmware` before the first training case, and a build that fails
stops the bench.

The receive side of dq0 is `EyeReceiver`, which follows the strobe code through a `StrobeEye`.
The eye repeats every UI along the line, `50 ps / step` codes apart, with the step taken as the
line's range over 127 codes. Inside the error-free window every symbol is decided right. Outside
it each symbol comes out as itself or as its neighbour on that side, drawn from a seeded
generator, so about a quarter of the bits are wrong and the checker loses its lock. The sampling
instant moving one UI later takes the next symbol, and the receive word clock moves by one step
for every code. The figures are typed in `tests/cases/strobe_eye.json` with their sources: the
lane's eye widths of the CI run of commit 36d64dc, the strobe bench's ranges and the model bench's
strobe picks of the same run, which serve as the eye centres.

| corner | eye width (UI) | step (ps) | codes a UI | eye centre (code) |
|---|---|---|---|---|
| tt | 0.42 | 0.720 | 69.4 | 118 |
| ss | 0.34 | 0.908 | 55.1 | 23 |
| ff | 0.42 | 0.614 | 81.4 | 121 |

The receive side starts with the firmware's first PRBS write (CTRL[1]) and holds `rx_clk` low
until then. Nothing before it reaches the checker, and Python then stays out of the 113 us of
the correction. At about 0.2 ms of CPU a word for its two wakes, the receive side would cost
more there than the rest of the case.

| case | plant and eye | passes when |
|---|---|---|
| `training_tt`, `training_ss`, `training_ff` | the typed corner | the firmware reports no error, and every check below holds |
| `training_divider_shifted` | tt, received symbols two UI off, correction skipped | as above |
| `training_eye_at_code_0` | tt with the eye centred on code 0, correction skipped | as above, the window cut at code 0 not centred on |
| `training_range_error` | tt with dq5 as in `beyond_range` | the firmware reports the range error on dq5 and nothing else, exits with 1, and every check below holds |
| `training_slicer_beyond_reach` | tt with slicer 10 (QB, middle threshold) 10 mV beyond the trim's reach | the firmware reports a range error on slicer 10 at code 0 after each of its two slicer trims and nothing else, exits with 1, and every check below holds |

Every training case answers the slicers with `SlicerPlant` from a `slicers` section added to the
plant. Its offsets are typed in `tb/test_logic.py`, one set a corner, each drawn once from a
normal distribution with the sigma that the mismatch bench gives the trimmed cell at its threshold
(4.60, 3.64 and 7.43 mV at the low, middle and high threshold, tt, commit d6611d0, schematic),
with seeds 1, 2 and 3 for tt, ss and ff. The largest is 15.3 mV (ff, slicer 9). The noise is
0.4 mV rms. The trim table is the one of the `slicer_trim` case at every corner, because the
cases hold no ss or ff table. The steps at ss and ff differ by at most 0.15 mV from tt's, which
moves the codes found but not the sequence these cases judge.

Each training case checks that the firmware sent `done` with exactly the expected errors and no
other, that the chosen code lies within 0.05 UI of an eye centre of the model, that the count at
the chosen code shows no error in at least 8,192 bits and the model's eye is open there, that the
codes, TRIM, STROBE and PIN_ERRORS it read back equal the logic's ports and the expected errors,
that every STROBE write moved the code by one and `strobe_code` never jumped, that the sweep
counted at all 128 codes with a realign after the last STROBE write before each count, and that
the firmware reported a duty search after the correction and one at the chosen code (none when
the correction is skipped), the second within one code of the plant's best where the plant has a
receive clock. It also checks that a slicer trim was reported after each duty search (one at the
start when the correction is skipped), that each left every slicer in reach within half its step
plus 0.4 mV of zero and a slicer beyond reach at the end of the trim, that the last codes reported
equal the `slicer_trim` port, and that no calibration cycle had the termination on or two
thresholds on the pad. The sweep
finds each edge to one code and the firmware takes the lower middle code, so it lands within
about a code of the centre (0.02 UI or less). The 0.05 UI limit still leaves 0.12 UI on the
narrow side at ss. The two cases that skip the correction still run the firmware's whole sweep
and read-back, since the correction adds nothing to what they check.

The bench prints each training case's time from reset to the end of read-back in simulated
microseconds, and `training_us` for `training_tt`. Each slicer trim takes 11.09 us of it and
each duty search 2.01 us, so a training with a correction spends 26.2 us on the receiver's
calibration, of which the two slicer trims add 22.2 us, and a training without one spends
11.1 us on its single slicer trim. The correction took 110.5 to 116.0 us and the sweep with the
walk back 7.5 to 7.7 us. Figures from `AKAPAM_JOBS=1 signoff sim signoff/akapam.toml logic
--corner tt --out build/logic_tt` on commit 3043c29 (RTL in Icarus with the model's plant):

| case | training (us) | UI measured (codes) | window (codes) | chosen | off the eye centre (UI) |
|---|---|---|---|---|---|
| `training_tt` | 149.81 | 69.0 | 35 to 63 | 49 | 0.006 |
| `training_ss` | 145.68 | 55.0 | 69 to 87 | 78 | 0.001 |
| `training_ff` | 150.89 | 81.0 | 23 to 56 | 39 | 0.007 |
| `training_divider_shifted` | 19.31 | 69.0 | 35 to 63 | 49 | 0.006 |
| `training_eye_at_code_0` | 19.21 | 69.5 | 55 to 83 | 69 | 0.006 |
| `training_range_error` | 145.82 | 69.0 | 35 to 63 | 49 | 0.006 |
| `training_slicer_beyond_reach` | 148.83 | 69.0 | 35 to 63 | 49 | 0.006 |

On commit 65abdc9, before the receiver's calibration, `training_tt` took 122.29 us and the two
cases that skip the correction 8.21 and 8.11 us.

`make training-trace` runs `training_tt` and draws its delay codes, slicer trim codes and strobe
code against simulated time from the recorded traffic (`tb/training_trace.py`) into
`doc/plots/training_trace.png`. The firmware reads all 36 codes at each poll of the correction
and the twelve slicer trims at each poll of the slicer trim in that case (`--trace-codes`), which
is where the trace's codes come from. The slicer trims change once a threshold, about every
3.6 us, as the calibration writes each group of four.

Every case also passes the interface checks above. A case that fails on the current RTL stays in
and counts as a failure; it is listed in `MISSES` in `tb/run.py` with its reason.

## Running

```
python3 tb/run.py                         # every case and the reset test
python3 tb/run.py --cases nominal_tt      # some cases
AKAPAM_RTL=/path/to/rtl python3 tb/run.py # another copy of the RTL
```

`make logic` does the same. The RTL defaults to `rtl/`, the run folder to `$SIGNOFF_DIR` or
`build/logic`, and `--jobs` (default 2, or `$AKAPAM_JOBS`) sets how many cases run at once.
Each case leaves `sim.log`, `results.xml` and `records.jsonl` in its own folder. The script
prints one line a case, then the figures below, and exits with 2 when Icarus, cocotb or the
reset test does not run to the end.

| figure | meaning |
|---|---|
| `failures` | cases that failed, listed misses included |
| `cases` | cases run |
| `reset_unknown_outputs` | worst count of unknown output bits during and after reset |
| `correction_us` | CYCLES of `nominal_tt` at 625 MHz |
| `training_us` | simulated time of `training_tt` from reset to the end of read-back |
| `skew_ps`, `duty_pct` | worst residual skew and duty error over the nominal cases |

`signoff sim signoff/akapam.toml logic --corner tt` on commit 3a2a5bf printed `failures = 0`,
`cases = 21`, `reset_unknown_outputs = 0`, `correction_us = 113.79`, `skew_ps = 0.634` and
`duty_pct = 0.665`, and took 217 CPU seconds (111 s wall with two jobs, on a host shared with
other runs). A full correction costs about 17 to 22 CPU seconds in Icarus, so `deemphasis_7`,
`wrong_select` and the five other full corrections take most of it. The worst knob of the
nominal cases sat 0.49, 0.64 and 0.59 of a step from its null at tt, ss and ff. With the planted
fault the same cases ended 1.32, 1.64 and 1.26 steps off, with 19, 15 and 16 knobs past 0.75,
while their skew (0.71 ps) and duty (0.79 %) still met the specification's rows.

The six training cases add 115 CPU seconds (`python3 tb/run.py --cases` with the six of them,
commit 65abdc9, 68 s wall with two jobs, on a shared host). The four with a correction take 19
to 30 s each, of which the sweep is about 4 s and the trace reads of `training_tt` about 8 s,
and the two that skip it about 6 s each. `signoff sim signoff/akapam.toml logic --corner tt` on
commit 956e22f printed `failures = 0`, `cases = 27`, `reset_unknown_outputs = 0`,
`correction_us = 113.79`, `training_us = 122.29`, `skew_ps = 0.634` and `duty_pct = 0.665`, and
took 371 CPU seconds (196 s wall with two jobs, on the same shared host). On commit 3043c29, with one job,
the same command printed `failures = 0`, `cases = 33`, `reset_unknown_outputs = 0`,
`correction_us = 113.79`, `training_us = 149.81`, `skew_ps = 0.572` and `duty_pct = 0.682`.

## Reset test

`tb/reset_test.sv` runs `clk_word` and `rx_clk` (330 ps apart) and holds `rst_n` low from time 0
with every other input at X. It counts unknown output bits after 16 word cycles, then releases
reset with the bus idle and random data on the other inputs and counts again after 64 word
cycles and over the next 512.

## Calling the bench from a script

The model bench runs the nominal correction on its own plant file:

```python
sys.path.insert(0, "tb")
import run

result = run.correct("build/model/plant.json", rtl=None, work="build/model/logic")
```

`correct` raises `run.BenchError` when the simulation does not run, and returns a dict:

| key | value |
|---|---|
| `codes` | nine lists of four codes (I, Q, IB, QB), dq0 to dq7 then the clock lane |
| `trim` | TRIM after the correction |
| `status`, `pin_errors`, `cycles` | STATUS, PIN_ERRORS and CYCLES as read over APB |
| `correction_us` | CYCLES at 625 MHz |
| `residuals` | per pin, `skew_ps` (None for the clock lane) and `duty_pct`, and for the clock lane `half_periods_ps`, its four half periods from R0 |
| `skew_ps`, `duty_pct` | the worst of each |
| `failed` | the bench checks that failed, empty when the correction met every row |
