# Akapam training logic

The logic runs at 625 MHz (`clk`, divided from the 1.25 GHz `clk_word` inside the logic) and
trains the nine transmit pins through the shared pad detector. It holds the APB registers,
sends on each DQ pin the pattern its PATTERN register selects or a 4-UI correction pattern,
runs the detector's successive approximation, and corrects the delay codes of the eight DQ
pins and the clock lane one pin at a time. A 32:16 stage on `clk_word` hands the words to the
serializers, and a PRBS-15 checker on `clk_word` counts errors on one received pin, whose words
arrive on the receive side's own word clock `rx_clk`.

| file | module |
|---|---|
| `akapam_logic.sv` | top level |
| `akapam_registers.sv` | APB3 slave and register storage |
| `akapam_clock_divider.sv` | `clk` from `clk_word` |
| `akapam_reset_sync.sv` | reset synchroniser, one for each clock |
| `akapam_correction.sv` | correction FSM |
| `akapam_duty_calibration.sv` | receive clock duty search |
| `akapam_slicer_calibration.sv` | receiver start-up trim of the twelve slicer offsets |
| `akapam_detector_sar.sv` | detector conversions, four summed into one reading |
| `akapam_pattern_source.sv` | PRBS-15 and pattern words for the DQ pins, clock lane pattern |
| `akapam_prbs15_step.sv` | PRBS-15 step of WIDTH bits |
| `akapam_word_stage.sv` | 32:16 stage |
| `akapam_checker.sv` | PRBS-15 checker with its lock |
| `akapam_receive_buffer.sv` | two-entry elastic buffer from `rx_clk` to `clk_word` |
| `akapam_wide_counter.sv` | checker counters, kept in segments on `clk_word` and summed on `clk` |

`make rtl` runs the synthesis check (Yosys with `read_slang`), fails on latches, undriven nets
or multiple drivers, and prints the flop counts from Yosys's `stat` after `synth`, split into
flops with an asynchronous reset or set and flops without (a synchronous clear counts as
without). On commit 3a2a5bf it printed 698 with and 1,821 without, where every one of the
2,360 flops of commit f70b6c3 had a reset. The cocotb bench in `tb/` is the logic's functional
test.

## Clocks and reset

`clk_word` comes from the clock lane's divider. The logic divides it by two in one flop
(`clock_divider`, whose output `clk` is where the flow declares its generated clock), so every
rising `clk` edge sits on a rising `clk_word` edge and the flow times the paths between them as
synchronous paths. Synthesis keeps the divider as a module of its own, so that the falling-edge
flops on `clk` are clocked from `clk` and not from the divider flop's inverted output. `clk`
reaches its flops through the divider and its own tree, several hundred ps after `clk_word`
reaches its flops at the slow corner, and the logic is laid out for that skew. The divider flop is written with a blocking assignment. That keeps
simulation honest at the shared edge, because `clk` then moves before any `clk_word` flop
updates, as it does with balanced clock trees.

`rst_n` is asserted asynchronously and released through a two-flop synchroniser in each of
`clk_word`, `clk` and `rx_clk`. The divider is held in reset, so `clk` stops while `rst_n` is
low and starts two `clk_word` cycles after it rises. `clk` then runs two cycles before the logic
leaves reset.

Only control flops take the reset: the FSMs, the registers, the counters and the few flags that
gate data. Datapath flops take none, so the flow can use the kit's plain flops. These are the
PRBS generators and symbol words, the word stage, the receive buffer's entries, the checker's
data path and the correction's arithmetic. They are known before anything reads them, because
control that is held in reset drives them:

| datapath | known after reset because |
|---|---|
| PRBS state | it loads its seed on every cycle in which its pin sends anything but PRBS |
| symbol words | they take a word on every `clk_word` edge while the reset holds, symbol 0 from the reset registers, and one every `clk` cycle after it |
| word stage | it sends the symbol words, symbol 0 until the first word after reset |
| checker data path | its prediction is used only once a realign has seeded it, and each stage loads only with a checked word |
| counter copies on `clk` | the `clk_word` counters are reset, and `clk` runs two cycles before the registers can be read |
| correction arithmetic | every state writes what later states read, starting from `start` |

The reset test (`tb/reset_test.sv`) holds `rst_n` low with every other input unknown and
checks that no output bit is unknown, in reset and after it.

## Receive words

`rx_msb` and `rx_lsb` come from the receive side on `rx_clk`, its word clock, whose phase follows
the strobe code. They enter through a two-entry elastic buffer. The receive side writes the
two entries in turn, and the logic samples its write pointer on the falling `clk_word` edge and
on through two more flops. On a checker realign the logic fixes which entry it reads, so that it
always reads the word written between half a word and one and a half words before its own edge.
The receive clock can then drift at least 400 ps either way from where it was at the realign
before a word is lost or read twice. The strobe line's whole range is about 190 ps (128 codes of at most
1.5 ps), so firmware only needs the realign it already makes after a sweep.

For the flow, `rx_clk` is a clock of its own, asynchronous to `clk_word`. The paths from the
entries to `received` and from the write pointer to `sampled` need no more than a maximum delay
of half a word (400 ps), since an entry is never read within half a word of being written.

## Transmit words

The logic makes a 32-symbol word for each DQ pin every `clk` cycle. Symbol b goes out in slot
b mod 4 of the transmit clock, and a symbol is `2*msb + lsb`.

The words are worked out on `clk` and held in flops on `clk_word`, which take a new word on the
`clk_word` edge shared with `clk`. The pattern source finds that edge from a bit that toggles
with every new word: the toggle is seen on the rising `clk_word` edge in the middle of a `clk`
cycle, so the next edge is the shared one. Held on `clk`, a word would have half a `clk_word`
cycle less the skew between the two trees to reach the word stage, too little at the slow corner.

The word stage launches on the falling `clk_word` edge, 400 ps away from the serializer's load
on the rising edge. It sends symbols 0 to 15 of a word first and symbols 16 to 31 one `clk_word`
cycle later.

| pin state | DQ word |
|---|---|
| under correction | its 4-UI pattern repeated, symbols 0 and 3 only (msb = lsb) |
| otherwise, CTRL[1] set | PRBS-15 of its own seed |
| otherwise | what its PATTERN register selects |

| PATTERN[2:0] | the pin sends |
|---|---|
| 0 | the fixed symbol PATTERN[5:4] (reset value, symbol 0) |
| 1 | PRBS-15 of its own seed |
| 2 | the pad clock 1100 |
| 3 | the pad clock 0110 |
| 4 | 1010 |
| 5 | the level staircase: symbols 0, 1, 2, 3, each held for one word of 32 symbols |
| 6, 7 | as 0 |

The pad clocks and 1010 use symbols 0 and 3 only. The staircase is shared by all pins that
select it, so they step together.

Patterns are written with slot 0 first, and bit i of a pattern vector is slot i. So 1100
(slots 0 and 1 high) is `4'b0011`, and the clock lane's idle 1010 is `ck_pattern = 4'b0101`.
`ck_pattern` carries the correction pattern only while the clock lane itself is corrected.

The PRBS-15 is `b[n] = b[n-14] ^ b[n-15]` (x^15 + x^14 + 1), paired into symbols msb first.
Every other bit of this sequence is again a PRBS-15, so we run the msb and lsb streams from two
32-bit generators and their interleave is the pin's PRBS-15. A generator steps while its pin sends
PRBS and holds its seed while the pin sends anything else, so the stream starts from the seed
each time.

## PRBS-15 checker

The checker takes one received word of 16 symbols from the receive buffer on every rising
`clk_word` edge, in the same bit order as the transmit words. CTRL[3] realigns it: it recentres
the buffer, clears both counters and drops lock. Two words later it loads the last 15 received
bits of each word as its state, and locks on the first word whose 15 bits are not all zero. A
zero seed is never lock, because the generator would then predict zeros forever and a dead
receiver or a pin without PRBS would count as clean.

Once locked, while CTRL[2] is set, it predicts each word from its own state, so a bit error
counts once rather than three times as in a self-synchronising checker. Its state only advances
while it is enabled, so it needs a realign after being turned off. Until lock, every bit it
checks counts as an error, so ERROR_COUNT equals BITS_CHECKED for a receiver that sends only
zeros and STATUS[2] (LOCKED) stays clear. After reset the checker is unlocked until the first
realign. A word shows in ERROR_COUNT and BITS_CHECKED within about 10 ns of its arrival.

## Registers

APB3, 32-bit, byte addresses, no wait states. An unmapped address returns `pslverr`. Writes to
read-only registers are ignored, and so are bus writes to TRIM and CODE while `busy` is
asserted, because the correction owns them then. SLICER_TRIM likewise belongs to the slicer
calibration until STATUS[5] is set.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x000 | CTRL | RW | 0 | [0] start correction (self-clearing, ignored while busy), [1] PRBS-15 on every DQ pin, [2] checker enable, [3] checker realign (self-clearing), [4] skip the range trim and keep TRIM, [5] start the slicer calibration (self-clearing, ignored while it runs), [6] start the duty search (self-clearing, ignored while it runs) |
| 0x004 | STATUS | RO | 0 | [0] busy, [1] done (cleared by start), [2] LOCKED (checker locked), [3] trim failed, [4] the kept trim reads outside 24.5 to 31.5 ps ([3] and [4] cleared by start), [5] slicer calibration done (cleared by CTRL[5]), [6] the last duty search ended at code 0 or 63 |
| 0x008 | PIN_ERRORS | RO | 0 | [8:0] range error, [17:9] detector error, [26:18] time-out, with bit p of each field for pin p (8 is the clock lane), cleared by start |
| 0x00C | TRIM | RW | 0 | [2:0] delay-line range trim |
| 0x010 | DEEMPHASIS | RW | 0 | [3p+2:3p] de-emphasis code of DQ pin p |
| 0x014 | STROBE | RW | 0 | [6:0] strobe code |
| 0x018 | THRESHOLDS | RW | 11, 32, 53 | [5:0] low, [13:8] mid, [21:16] high |
| 0x01C | ERROR_COUNT | RO | 0 | checker bit errors since the last realign, held once it reaches 0xFFFF_0000 |
| 0x020 | BITS_CHECKED | RO | 0 | checker bits compared since the last realign, held likewise |
| 0x024 | TIMEOUT | RW | 16384 | [23:0] per-pin time-out in `clk` cycles, 0 turns it off |
| 0x028 | CYCLES | RO | 0 | `clk` cycles of the last correction, counting while busy |
| 0x030 | DUTY_TRIM | RW | 32 | [5:0] receive duty trim code (writes ignored while the search runs), [8] the search is running (read only) |
| 0x040 + 4p | PATTERN | RW | 0 | [2:0] pattern of DQ pin p (table above), [5:4] its fixed symbol |
| 0x100 + 4(4p + k) | CODE | RW | 32 | [5:0] delay code of pin p (8 is the clock lane), phase k (0 I, 1 Q, 2 IB, 3 QB) |
| 0x200 + 4s | SLICER_TRIM | RW | 64 | [6:0] offset trim of slicer s = 3 x phase + threshold (0 low, 1 middle, 2 high), [7] range error of its last calibration (RO, cleared by CTRL[5]) |

The `strobe_code` output walks one code a cycle towards STROBE, so the receive divider never
sees a jump of more than one step, whatever the write. A one-step write reaches the output one
cycle after the register. The code leaves the logic in binary, and flops on the receive clock at
the strobe line retime all seven bits together. A Gray code would not help there, since the
line's binary-weighted loads would see its decoded bits change one gate delay apart (from 63 to
64, b6 sets at once while b5 to b0 clear later, so the line passes through 127).

The threshold reset values are the ladder taps nearest the three eye centres of ideal POD
levels, `VDD (1/2 + n/128)` with n = 11, 32 and 53. Training writes neither THRESHOLDS nor
DEEMPHASIS, and the lane does not work at their reset values, so the user writes both before
training (`firmware/README.md` says why and gives the lane's settings). The `deemphasis`
output is 0 on every pin while `busy` is asserted, whatever DEEMPHASIS holds.

## Receive clock duty

The receive divider writes I on ck and Q on ckb, so the I-to-Q spacing is the 10 GHz clock's
high time at the divider, and the receiver's `duty_trim` cell sets it. The quadrature sensor
behind the sampling clock buffer makes one pulse from Q rising to IB rising and one from I rising
to Q rising, averages each in a copy of the detector's low-pass, and one comparator
(`duty_compare_strobe`, `duty_compare_result`) tells which average is higher. `duty_swap`
crosses the two averages over at the comparator's inputs.

CTRL[6] starts the search. It is two 6-bit binary searches on the code, the first with
`duty_swap` low and the second with it high. Each step writes the code, waits 96 cycles
(154 ns, about 20 of the low-pass's slow time constants at ss), strobes the comparator for one
cycle and takes `duty_compare_result` two cycles after the strobe rose. As wired, 1 means I-to-Q
is longer than Q-to-IB, so the step's bit is dropped; swapped, 1 keeps it. An offset
at the comparator moves the two searches' end codes apart by the same amount either way, so the
code left is their mean, rounded up. A search takes 12 steps of 100 cycles, about 1.9 us.
STATUS[6] reports a final code of 0 or 63.

Firmware runs the search after the correction, since the clock lane's duty is only right then,
and again once the strobe sweep has chosen its code, since the strobe line lies ahead of the
trim. The slicer trims follow each search, so that they are found on the clock the slicers will
decide with.

## Detector conversions

A reading is the sum of four conversions, so it runs from 0 to 4092. Every conversion waits
32 cycles with `dac_code` at 512 for the low-pass to settle, then makes ten decisions of one
cycle each (42 cycles, 67.2 ns). In each decision cycle `dac_code` changes on the rising `clk`
edge, `compare_strobe` rises on the falling edge half a cycle later and falls on the next rising
edge, and `compare_result` is taken on that rising edge. `compare_result` must therefore be
valid within half a `clk` cycle of the strobe's rising edge, and 1 means the pad average is
above the DAC.

Everything that depends on `compare_result` (the next DAC code, the sum and the range check) is
worked out for both answers beforehand, so the answer only selects and the comparator keeps
nearly all of its half cycle.

A conversion below 480 or above 1008 ends the pin with a detector error. A 25 to 75 % pattern
reads 640 to 896 with ideal clocks, but the range trim reads 25 % patterns at mid codes. There a
22 ps clock error and an 18 mV comparator offset can take a reading down to about 530 at ss
(with the DAC's full scale at 0.7 V). The window therefore runs from below the lowest pad level
(0.33 V) to just under full scale, which still catches a comparator stuck at either level.

## Correction

CTRL[0] starts a correction. It clears PIN_ERRORS, CYCLES and the done and trim bits of STATUS,
and asserts `busy`.
The sequence is the range trim, then pins 0 to 7 and the clock lane (pin 8), and `done` at the
end. `detector_select` is one-hot on the pin being measured (pin 0 during the trim) and 0 when
idle. An error ends that pin, leaves its codes as they are and moves to the next pin.

### Range trim

The trim runs on pin 0 with the codes at 32. We first measure the swing free of any clock
error: the four 75 % patterns (1110, 0111, 1011, 1101) less the four 25 % ones (1000, 0100,
0010, 0001) read 400 ps worth of swing, since every slot is counted twice more on the first side
and every falling edge once on each. With the swing at VDD/2 this reads 4096, and it must be
within 30 % of that. Then for each trim from 0 up we read the I-duty difference (1100 less
0011) at IB = 0 and at IB = 63. The change F is twice the line's full scale R, so
`R = 200 ps * F / swing`. We stop at the first trim whose R reads 24.5 ps or more and keep it,
or keep trim 7 if none does, which is the rule the `dcdl` bench uses. The 0.5 ps above the
24 ps range row leaves room for the detector's error. When the kept trim reads under 24.5 ps or
over 31.5 ps, STATUS[4] is set and the correction goes on with it. For example, with trims
reading 22.5 and 34.3 ps side by side the 34.3 ps trim is kept and flagged. The trims above the
kept one are never tried, which matters at ss, where trim 7 at code 63 loses clock edges.

A failed swing check or a conversion outside the reading window aborts the trim. The abort drops
every choice made on the earlier trims, puts TRIM back to what it held before the start and sets
STATUS[3]; the pins are then corrected on that trim. CTRL[4] skips the trim and keeps TRIM.

### One pin

| state | what happens |
|---|---|
| PIN_BEGIN | all four codes to 32, pin time-out counter cleared |
| MID_MEASURE | 1100, 0011, 0110, 1001, 1010, 0101 at mid codes |
| ESTIMATE, SHIFT | needed offsets of IB, QB and the Q/QB pair from those differences at 9 a code (18 for the pair), then all four codes shifted together so that they are centred in 0 to 63 |
| CHECK_MEASURE, PIN_CHECK | 1110 less 0001 must read 1024 within 30 % (717 to 1331), else a detector error |
| SEARCH_SETUP to SEARCH_RESULT | knob 0 (IB code, I duty), knob 1 (QB code, Q duty), knob 2 (Q and QB together, I/Q phase); on the clock lane knobs 1 and 2 move QB and Q alone |
| PIN_END | next pin, or FINISH after the clock lane |

On the DQ pins each difference is the reading of a pattern less the reading of its complement,
which cancels the comparator offset and the pad's fall asymmetry `a`. It grows with the knob's
offset on every knob:

| knob | codes moved | pattern, complement | zero when |
|---|---|---|---|
| 0 | IB | 1100, 0011 | T2 - T0 = 100 ps |
| 1 | QB | 0110, 1001 | T3 - T1 = 100 ps |
| 2 | Q and QB | 1010, 0101 | (T1 + T3) - (T0 + T2) = 100 ps |

The clock lane's receiver takes every 10 GHz edge of its 1010, so its knobs null the four pad
half periods `F1 - R0`, `R2 - F1`, `F3 - R2` and `R0 + 200 - F3` rather than the slot widths.
Knob 0 is the I duty knob as above and makes the two 10 GHz periods equal. Knobs 1 and 2 each
move one code and compare the two 25 % pulses on either side of its boundary:

| knob | codes moved | patterns | zero when |
|---|---|---|---|
| 0 | IB | 1100, 0011 | T2 - T0 = 100 ps |
| 1 | QB | 0010, 0001, plus A | F3 - R2 = R0 + 200 - F3 |
| 2 | Q | 1000, 0100, plus A | F1 - R0 = R2 - F1 |

A pulse ends on a falling pad edge, so 1000 reads `T1 + a1 - T0` and 0100 reads `T2 + a2 - T1`.
The sum of the 1010 and 0101 readings less the sum of the 1110 and 0001 readings gives
`A = a1 + a2`, and adding it to the 1000/0100 difference leaves exactly `2 (T1 + a1) - T0 - T2`,
which is zero when the high and low times about F1 are equal. Unequal fall asymmetries leave
two small terms. Knob 0 sets T2 - T0 to 100 ps + (a0 - a2) / 2, and knob 1 adds the same `A`
where `a0 + a3` would be exact, so its two half periods differ by `a0 + a3 - a1 - a2`. Knobs 1 and 2 both read T0 and T2, which knob 0 has set before them,
so one pass in this order is enough. Each lands within half a step of its own null, and half of
knob 0's half step moves both midpoints, so every half period ends within three quarters of a
step of 50 ps from quantisation. The DQ pins' knobs would leave the clock lane's T3 - T2 with
the errors of all three nulls.

### Knob search

A knob's offset o moves its codes from where the earlier steps left them. The window is every
offset that keeps all moved codes in 0 to 63, so for the pair with Q at 32 and QB at 12 it is
-12 to 31. We bisect the bracket [low, high], starting at the window's ends, by probing
`low + (high - low) / 2`. A probe whose difference is at least 0 becomes `high`, one below 0
becomes `low`. When the two are one code apart, any end never probed is measured, and the one
with the smaller difference is kept. So the last compare is between codes c and c+1 and the
result is within half a step of the null.

The second probe of every search checks the first step, whether it is a bisection probe or one
that fills in an end, so narrow windows are checked too. The difference must move the same way
as the offset, and for a step of 4 codes or more by half to twice the expected 9 a code (18 for
the pair), else the pin ends with a detector error. Only a window of a single offset makes one
probe and skips the check. A range error is raised only when the result sits at an end of the
window and its difference says that the null lies beyond that end by more than half a step (5,
or 9 for the pair). Both ends are checked, so a window of a single offset raises one for a null
on either side.

### Worked example

Take pin 0 with trim 3 at 0.45 ps a code, IB 8 ps late and the others as the bench gives them,
a swing of VDD/2 and no noise. After the shift I is at 51 and IB at 32, so T2 - T0 is
108 - 19 x 0.45 = 99.45 ps. A difference of the four-conversion readings is 20.48 a ps of
T2 - T0 error, so knob 0 sees `D(o) = 9.2 o - 11.3` over the window -32 to 31.

| probe | offset | IB code | D | bracket after |
|---|---|---|---|---|
| 1 | -1 | 31 | -20 | [-1, 31] |
| 2 | 15 | 47 | 127 | [-1, 15], first step 16 codes moved D by 147 (72 to 288 allowed) |
| 3 | 7 | 39 | 53 | [-1, 7] |
| 4 | 3 | 35 | 16 | [-1, 3] |
| 5 | 1 | 33 | -2 | [1, 3] |
| 6 | 2 | 34 | 7 | [1, 2] |

Both ends are known, and |D(1)| is the smaller, so IB ends at 33. The null is at o = 1.22,
0.1 ps from the result.

### Time-out and errors

| error | PIN_ERRORS field | raised when |
|---|---|---|
| range | [8:0] | a knob's result sits at its window's end with the null beyond it |
| detector | [17:9] | a conversion outside 480 to 1008, a failed pin check, or a first step of the wrong sign or size |
| time-out | [26:18] | the pin has run for TIMEOUT cycles, and the conversion in flight is abandoned |

## Correction time

A reading takes 4 x 42 = 168 cycles plus 3 cycles of handshake, 171 cycles (274 ns). A pin
takes 8 readings before its searches and 2 a probe. A full-window search is 6 probes, and at
most 8 when both ends must be filled in. The arithmetic between readings adds 3 cycles a probe
and about 20 a pin.

| part | readings | cycles | time |
|---|---|---|---|
| range trim, longest | 8 + 8 x 4 = 40 | about 6,860 | 11.0 us |
| one pin, usual | 8 + 3 x 6 x 2 = 44 | about 7,600 | 12.2 us |
| one pin, longest | 8 + 3 x 8 x 2 = 56 | about 9,700 | 15.5 us |
| trim and nine pins, longest | 544 | about 94,100 | 151 us |

The default TIMEOUT of 16,384 cycles (26 us) sits well above the longest pin.

## Slicer calibration

The receiver's twelve StrongARM slicers each have a 7-bit offset trim (`slicer_trim`, slicer s
at `[7s +: 7]`, s = 3 x phase + threshold). `akapam_slicer_calibration.sv` searches every code at
start-up with the receiver's own slicers as the detector.

The slicers are trimmed one threshold at a time. `termination_enable` goes low and
`slicer_calibrate` joins the pad to that threshold, so that the pad floats to it and its four
slicers see nothing but their own offsets. The pin must not be driven by the far end while this
lasts. After 2048 cycles (3.3 us) for the pad to settle through the ladder, the four trim codes
are searched together. Each step holds the trial codes for 8 cycles and then counts 16
decisions of every slicer on `slicer_decision`, one a cycle. The decisions come from latches on
the receive clock, so they pass two flops on `clk` first, inside the 8 cycles. More than eight
ones means that offset plus trim lies above zero, so the trial bit is cleared, and eight or fewer
keep it. After the seven bits, code c (the last one that decided low) and c+1 are counted once
more and the one whose count lies nearer 8 is kept, which puts the result within about half a
step of the toggle point when the slicer's noise is a good part of a step.

A slicer ends with a range error (SLICER_TRIM[7]) when its code is 0 and still decides high, or
127 and still decides low. Its code is kept there. The whole calibration takes about 6,900
cycles (11 us, logic bench case `slicer_trim`).

| step | cycles |
|---|---|
| pad settling, each threshold | 2048 |
| one search step (8 to settle the code, 16 decisions, 1 to decide) | 25 |
| one threshold (7 bits and 2 end counts) | 225 |
| writes to SLICER_TRIM, each threshold | 5 |

The module starts on a one-cycle pulse on `start` (CTRL[5] from the bus, ignored while it runs).
`busy` is high while it runs, and `done` (STATUS[5]) rises once the last code is written and
stays high until the next start. Another start-up step that must come first, such as a duty trim
of the receive clock, therefore either runs to its own done before CTRL[5] is written, or the
rising edge of its done drives `start` in `akapam_logic.sv`. The search runs on its own pin and can overlap a
correction of the transmitter.
