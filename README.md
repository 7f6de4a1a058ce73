# Akapam

Akapam is the write-data slice of an accelerator's DRAM interface on the ASAP7 predictive
FinFET kit at 0.7 V. Eight single-ended pseudo-open-drain (POD) PAM-4 transmitters run at
20 GBd (40 Gb/s a pin) from quarter-rate 5 GHz clocks, a ninth copy of the transmitter forwards a
10 GHz clock, and the DRAM-side receiver samples each pin with twelve StrongARM slicers. What
sets the design apart is that the duty cycle and the quadrature phase of the quarter-rate clocks
are corrected as seen at the pad: every slot boundary of the 4:1 mux is one rising edge of one
6-bit delay line, and the four delay codes are found from pad patterns.

Training sets the delay codes of the nine pins and their range trim, the receive clock's duty
trim, the slicer offsets and the strobe code. The three thresholds and the de-emphasis are the
user's to write before training (`firmware/README.md` gives the settings the lane runs at). The
correction logic (`rtl/`) sends pad patterns, a shared detector averages the pad and converts it
in a 10-step successive approximation, and the FSM searches the four delay codes of each of the
nine pins. A Python model built from short transistor runs of each corner stands in for the
analog side while the logic runs in Icarus, and the whole lane (DQ transmitter between two
neighbours, the clock-lane replica, channel and receiver, all transistors) then carries a PAM-4
PRBS on the delay codes and trim that the logic found, with the model's picks for the rest.

## Block diagram

```
 logic 625 MHz (rtl/) --> 32:16 --> words (1.25 GHz, 16 symbols) --> serializer x2 (16:4) --> retimer x4
                                                                                                  |
 bench I,Q,IB,QB 5 GHz --> delay_line x4 --> phase_buffer x4 --> mux4 x3 + mux4 (de-emphasis) <----+
                                |                                       |
 reset --> reset_retime --> clock_divider x9             predriver x4 --> driver_segment x3 + deemphasis_segment
                                                                        |  pad 150 fF --> detector_switch --+
                                          channel: 25 mm, victim between two neighbours                       |
                                                                        |  pad 150 fF        lowpass --> strongarm <-- r2r_dac
 RX pad --> termination 40 ohm to VDD --> strongarm x12 --> sr_latch x12             (shared detector, one pin at a time)
                                              ^        ^
 CK pad --> termination --> clock_receiver --> strobe_delay --> phase_buffer --> divider --> sampling_clock_buffer
                          reference_ladder (three thresholds, 64 taps)
```

The forwarded clock comes from `spice/ck_slice.sp`, a replica of the transmitter from its delay
lines to its pad whose muxes take static slot data from a 4-bit pattern register, with no
serializer or retimer. Leaf blocks are one file each under `spice/tx/`, `spice/rx/` and
`spice/detector/`; `spice/tx_slice.sp`, `spice/ck_slice.sp` and `spice/rx_slice.sp` connect them.

## Results

Every lane and block figure below is from a transistor-level (schematic) ngspice run of the
named bench at the corner given; nothing is extracted from a layout, since no block is drawn.
Model figures come from the Python model built on that corner's block runs, with the logic
closed around it in Icarus. Every figure is from one whole `.ci/run` on a clean clone of
commit 2e1782a. The lane compares 208 PRBS-7 symbols (416 bits) a corner and so
proves no error rate.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS bit errors | 0 | 0 of 416 | 0 of 416 | 0 of 416 | lane |
| eye height, worst of 12 eyes at the decision instants | 16 mV | 37.3 mV | 33.0 mV | 41.4 mV | lane |
| eye width | 0.25 UI | 0.41 UI | 0.40 UI | 0.39 UI | lane |
| residual quadrature skew at the pad | 2.5 ps | 0.36 ps | 0.05 ps | 1.01 ps | lane |
| residual duty error at the pad, worst of the DQ's I and Q and the clock lane's half periods | 2 % | 1.15 % | 1.32 % | 1.07 % | lane |
| RLM at the pad, de-emphasis off | 0.92 | 0.981 | 0.986 | 0.975 | lane (staircase deck) |
| energy, TX and RX with termination and clock share | 1.1 pJ/b | 0.184 pJ/b |  |  | lane |
| model against transistors, eye height | 20 % | 3.8 % | 1.3 % | 2.7 % | lane |
| model against transistors, eye width | 20 % | 2.1 % | 2.0 % | 2.0 % | lane |
| correction of eight DQ pins and the clock | 400 us | 111.6 us | 108.3 us | 120.4 us | model |
| residual skew / duty at the logic's codes, nine pins | 2.5 ps / 2 % | 0.05 ps / 0.54 % | 0.06 ps / 0.75 % | 0.12 ps / 0.48 % | model |
| pins ending in a STATUS error | 0 | 0 | 0 | 0 | model |
| stretch: residual quadrature skew at the pad | 1 ps | 0.36 ps | 0.05 ps | **1.01 ps** | lane |
| stretch: eye height at 1e-12 (0.5 mV rms noise, 0.4 ps rms jitter, both assumed) | 10 mV | 2.0 mV | -3.8 mV | 4.9 mV | model, estimate |
| detector timing error | 0.5 ps | 0.113 ps | 0.101 ps | 0.082 ps | detector |
| delay-line range / largest step | 24 ps / 0.5 ps | 26.0 / 0.42 ps | 28.3 / 0.45 ps | 26.6 / 0.43 ps | dcdl |
| de-emphasis at code 7 / code 0 | 6 dB / 0.1 dB | 6.69 / 0.03 dB | 6.51 / 0.07 dB | 6.76 / 0.01 dB | driver |
| channel loss / FEXT at 10 GHz / pulse error | 5.8 to 6.2 dB / -36 to -34 dB / 3 % | 6.01 dB / -34.9 dB / 1.05 % |  |  | channel |
| delay-line range left after clock errors and mismatch | 0 ps | 5.92 ps |  |  | mismatch |
| detector comparator offset before trim, sigma over 30 seeds | reported | 4.74 mV |  |  | mismatch |
| logic bench failures / cases / unknown outputs after reset | 0 / 6 / 0 | 0 / 34 / 0 |  |  | logic |
| training from reset to read-back, firmware at the tt, ss and ff plants |  | 149.8 us | 145.7 us | 151.9 us | logic (model, RTL in Icarus) |
| word setup margin to the serializers' load edge, logic delays from the routed logic (own row) | 0 ps | 187.4 ps | 97.0 ps | 236.8 ps | lane |
| split reset releases of 41, two pins at both ends of the delay range (own row) | 0 | 0 | 0 | 0 | reset_sweep |
| delay line at ff, 105 C, 0.665 V / with R and C +20 %: range, largest step (own rows) | 24 ps, 0.5 ps |  |  | 26.2 ps, 0.43 ps / 25.4 ps, 0.41 ps | dcdl_crossed |
| logic layout: setup slack (slow) / hold slack (fast) / routing and antenna violations | 0 / 0 / 0 | +40.8 ps / +16.3 ps / 0 |  |  | flow |

The lane decides every one of its 416 bits right at tt, ss and ff, with every eye read at its
slicer's decision instant (the sampling clock's crossing plus the slicer's aperture at its
threshold) and open by 33.0 mV or more. Every slicer runs at the offset trim code its start-up
search finds, and the receive clock's duty trim at the code the model's search finds, which puts
the four sampling clocks within 0.7 ps of 50 ps at tt and ff but 1.5 ps off at ss, where the I
and IB halves differ by about 1 ps that no trim code removes. The model and the transistors
agree on eye height within 3.8 % and on width within 2.1 % at every corner. The block budgets still
missed (the clock receiver's duty at ff at the lane's tap and its idle level, the strobe line's
duty over every code at ss, the phase buffer's ckb edge and matching, and the transmit phase
buffers' skew at ff with passives +20 %) are listed with their reasons in `signoff/pending`, which CI prints. With the wire estimates
doubled (`doc/wire_loads.rst`, a run of the two-bit delay line before the trims and calibrations
of this release), the lane met every row at tt, but at ss the receive divider stopped dividing
and the delay line lost monotonicity.

![Receive-pad eye at ss from the lane run](doc/plots/lane_eye_ss.png)

The eye plots are written by `benches/lane.py` into its run folder and copied to `doc/plots/`; the lane eyes, the model eye and the bathtub there are from the CI run of commit 2e1782a (schematic lanes, model).

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's
locked rows (`signoff/akapam.limits.toml`, included by `signoff/akapam.toml`). Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## Use

Two commands do all the set-up on a fresh machine (Python packages, cocotb among them, are
installed by pip; ngspice, Icarus, Yosys and signoff come with the machine):

| command | what it does |
|---|---|
| `make test` | builds the sizing tables and the channel, checks the RTL with Yosys, then runs the pytest suite |
| `make lane` | runs the lane bench at `CORNER=tt` (or `ss`, `ff`) and prints its figures (about 27 minutes and 50 CPU minutes at ff, its own block runs, logic and model included) |

Other targets run one bench at one corner: `make model`, `make detector`, `make dcdl`,
`make driver`, `make channel-bench`, `make logic` (the cocotb bench, no corner) and `make
mismatch` (the mismatch bench at tt, 30 fixed seeds, about 200 to 260 CPU seconds). `make rtl`
checks the RTL with Yosys and prints its flop counts with and without reset. `make
signoff` runs every row at every corner. `make firmware` builds the training firmware (also part
of `make build`), `make training-trace` draws its trace, and `make wire-loads` reruns the lane,
model, delay line and strobe line at tt and ss with the wire estimates doubled (about 219 CPU
minutes, 76 minutes on three cores), recorded in `doc/wire_loads.rst`. `make crossed` runs every block's short bench at the five
crossed corners outside CI (about 56 CPU minutes, 32 minutes on two cores) and writes
`build/crossed/summary.md`; the record is `doc/crossed_corners.rst`. `make reset-sweep` releases
one reset every 5 ps across a clk_i period, through the release retiming, into two pins' dividers
at delay codes 0 and 63 of trim 3, at tt, ss and ff (about 1.5 CPU minutes a corner, also the
row `reset_split`; `doc/notes/reset-release-split.md`). `.ci/run` installs what it uses, builds, tests and runs
`signoff run` whole, then prints `signoff/pending`.

### CI

The last whole `.ci/run` on a clean clone with an empty HOME (commit 2e1782a) ended with SIGNOFF
PASS and exit 0: all 39 spec items passed at every corner they apply to, and both planted faults
that CI runs were caught. The stretch rows, which gate nothing, are missed: the residual skew at
ff (1.01 ps against 1 ps) and the model's 1e-12 eye at every corner. It took 38 minutes on 8
cores and 265.4 CPU minutes in all, as `.ci/run` prints from the CPU of every process it waited
for. The lane benches logged 2,274, 1,997 and 2,411 CPU s at tt, ss and ff, each with its own
block runs, logic, receive clock run, clock deck and model. The model benches logged 863, 786
and 901 CPU s and the detector benches 400, 409 and 426 s. The flow bench, whose rows come last
and which signoff therefore starts once most other runs are done, took 792 s and 3,504 CPU s on
eight threads. The model and detector benches run at a lower priority, so the lanes get the
cores first. `signoff/pending` holds the stretch rows, the plan's block budgets and costs not
met (among them the lane bench's CPU) and the coverage the runs do not give yet.

## Training loop

The logic (`rtl/README.md`) corrects the nine pins in turn. For each pin it checks that the
detector sees the pin (1110 less 0001 must read half the pad swing), then searches the I duty,
Q duty and I/Q phase knobs with pattern and complement pairs (on the clock lane the I duty knob
and two half-period knobs, 1000 against 0100 and 0010 against 0001 with the fall asymmetry
added), four conversions a compare, and
closes each knob with a compare of codes c and c+1. A knob that saturates ends the pin with a
range error, a reading that no 25 to 75 % pattern can give ends it with a detector error, and a
time-out catches a hung pin.

The `model` bench (`doc/model.md`) runs short transistor decks of its corner: the delay lines,
the levels, the DQ and clock-lane pad edges, a DQ PRBS into the receiver's twelve slicers, a slicer
aperture sweep at the slicer trim codes its search finds on trim runs of one slicer, the
detector's comparator trip deck and the receive clock path, with its duty trim, at five strobe
codes. It writes the plant file that `akapam/plant.py` reads, closes the logic around it in
Icarus (`tb/run.py`), and prints the correction time and the residual skew, duty and STATUS
errors at the logic's codes. It then builds the statistical eye of the nine pins with the
neighbours' phase swept across the UI, each eye read at its slicer's decision instant (the
sampling clock's crossing plus the slicer's aperture at its threshold), and makes a first pick
of the strobe code. A last block run drives seven copies of the receive clock path from the
clock lane's own receive pad at the logic's codes, at strobe codes about 2 ps apart around that
pick, and the bench picks the de-emphasis code, the strobe code, the three thresholds and the
worst neighbour phase among the codes it covered.

The `logic` bench (`tb/README.md`) closes the FSM around the plant in 27 cocotb cases: nominal
at the tt, ss and ff plants (every knob within 0.75 of a code step of the plant's own null), a
clock error beyond the delay lines' range, stuck and noisy comparators, a held bus and a wrong
pin select, the I/Q window at Q 32 and QB 13, the clock lane's half periods against the DQ
pins' knobs on the same plant, de-emphasis at code 7, a time-out, a trim with a
bad conversion and the rule's 24.5 ps floor, a gap between trims and a line that never reaches it, the checker with the receiver dead and with
PRBS off, receive words half a word late and on a moving receive clock, the pattern register,
writes and a reset during a run, the receive duty search after the correction and at a strobe
code with the slicer trim between (and at the end of its range), and the slicer trim with
slicers at plus and minus 4 sigma and one beyond reach. A reset test in Icarus counts unknown outputs, and
`tests/test_planted_logic_fault.py` shows that an inverted closing compare fails the nominal
case.

The C++ firmware (`firmware/`) trains the slice through the registers alone: it starts the
correction and reports every pin's error, runs the receiver's calibration (the receive clock's
duty search, then the slicer offset trim) after the correction and again at the chosen strobe
code, sweeps the strobe one code a write with the checker realigned at every code, centres on
the widest error-free window modulo one UI, and reads every code back. A slicer whose trim ends
in a range error is reported and kept, and training goes on. The `logic` bench runs it against
the RTL in Icarus through a register shim (`tb/firmware_shim.py`) in seven more cases: training
at the tt, ss and ff plants, the receive divider started in its other state, an eye straddling
strobe code 0, a pin whose correction ends in a range error, and a slicer beyond the trim's
reach. Training from reset to read-back takes 149.8, 145.7 and 151.9 us at the three plants
(model with the RTL in Icarus, CI run of commit 2e1782a), of which the two slicer trims take
22.2 us (register traffic of the same cases at commit 3043c29), and
`make training-trace` draws `doc/plots/training_trace.png`.

## Planted faults

`signoff run` plants each `[[fault]]` of `signoff/akapam.toml` in a copy of the project and
requires it to fail its row. Each is a patch in `tests/cases/` whose first lines say that it is
a deliberate test bug. The figures are those of `signoff run --release` on a clean clone of
commit 2dc377c, which planted all four and saw each caught (1,076 s for the faults, 47 minutes
in all on 8 cores). That run ended SIGNOFF PASS.

| fault | slip | row that catches it |
|---|---|---|
| `deemphasis_ideal_slices` | de-emphasis slices sized for 6.02 dB with ideal resistors | `deemphasis_max` (5.37 to 5.53 dB) |
| `slow_ib_complement` | a 4-fin ckb pull-down in the DQ transmitter's IB phase buffer | `model_skew` (2.32 to 4.32 ps, over 2.5 ps at two corners), with `--release` only, since it reruns the model bench at three corners |
| `inverted_closing_compare` | the knob search's closing compare inverted | `logic_bench` (7 of 34 cases fail) |
| `layout_router_passes` | the detailed router stopped after its iteration 2 to shorten the flow | `flow_violations` (201 violations), with `--release` only, since it reruns the whole flow |

## Lane bench

`benches/lane.py` first takes the model bench's steps in its own run folder (see below), writes `lane_codes.json`
from the logic's codes (pin dq0 for the DQ, pin 8 for the clock lane, the logic's trim) and the
model's picks, runs the staircase deck `benches/staircase.sp` (the DQ transmitter's output
stage with bench sources for its segment muxes, the channel and the termination, levels held
32 UI, for RLM) beside the two hand-written lane decks `benches/lane_a.sp` and
`benches/lane_b.sp`. Both include the three slices and the channel from
`benches/lane_circuit.sp` (which takes both transmitters from `benches/lane_transmit.sp`) and one
stimulus file each that the script writes (bench sources,
register levels, initial conditions, stop time), so either can be opened and run by hand from a
run folder. Deck a sends the pad clocks 1100 and 0110 with de-emphasis off, then the first 96 of
208 PRBS-7 symbols. Deck b starts afresh and sends a run-in word of the same stream, with
de-emphasis on and the neighbours at the same offset in their streams, then the other 112, so
every compared symbol carries the channel's memory and de-emphasis history of one long run. The
bench sums the bit errors and bits of both decks, reads the eyes over both and prints the lane
figures, the model's eye on the same symbols and neighbours, and the agreement.

Before the lane decks the bench runs `benches/lane_clock.sp`, both transmitters on the bench
clocks with the word bus held low, to find clk_word's first falling edge after reset (the clock
lane's divider drives clk_word) and the DQ divider's load edge. Each word bit of the lane decks
leaves that edge plus its port's latest clock-to-output delay from `flow/word_timing.json`, at
the slow, typical or fast library for ss, tt or ff. The decks save both word clocks and the word
nets and must show clk_word within 2 ps of the clock deck's edge, and the bench prints
`word_setup_margin_ps`, the time from the latest bit's mid-swing at a serializer input to its
load edge (own row `word_setup`, at least 0). A missing or incomplete timing file, or a word
clock that is not found, fails the bench.

The model and lane benches take the same first steps (block runs, plant file, the logic on the
plant, the model's picks), and each takes them in its own run folder, which holds its own block
runs, `plant.json`, `logic/`, `model.json` and plots. Nothing passes from one bench to the other.
The block runs go two at a time, and the PRBS check runs beside the logic and the receive clock
run, since no pick waits on it. Each bench logs its CPU seconds by step, and its `cpu_s` covers
everything it ran, ngspice and Icarus included. The model and detector benches run at a lower
priority, so the lanes get the cores first. The bench clocks and the
neighbours are B sources with tanh edges (12 ps 10 to 90 %) rather than PULSE or PWL sources,
whose corners are breakpoints that cut ngspice's step, and the decks use KLU.

Bench clocks have 54 % duty and Q 8 ps late, with 12 ps edges behind 50 ohm. Other errors can be
run with `AKAPAM_CLOCK_DUTY` and `AKAPAM_CLOCK_SKEW_PS`, which reach the plant and the lane's
clocks alike. The words come from 100 ohm sources launched at the logic's delays after the
falling clk_word edge, and
the neighbours are 40 ohm sources with 12 ps edges and PAM-4 levels at the model's worst phase.

## Layout of the repository

| folder | holds |
|---|---|
| `spice/` | leaf blocks (`tx/`, `rx/`, `detector/`) and the slice levels |
| `benches/` | ngspice decks and the bench scripts that signoff runs |
| `sizing/` | gm/ID, on-resistance and delay characterisation, and the tables it writes |
| `channel/` | the RLGC definition, its generator, and the generated ladder subcircuit |
| `akapam/` | Python: measurements, channel, plant, model, lane and staircase stimulus |
| `rtl/`, `tb/` | the training logic in SystemVerilog and its cocotb bench |
| `firmware/` | C++ training firmware; its register shim is `tb/firmware_shim.py` |
| `signoff/` | the configuration, the locked limits, `pending` |
| `tests/` | pytest; `tests/cases/` holds the project's own inputs |
| `doc/` | datasheet, design review, model, notes on design failures, plots |

## Notes

- The channel is a coupled RLGC ladder with skin and dielectric branches rather than a vector
  fit behind a lossless line; scikit-rf computes the exact S-parameters that the ladder is
  checked against. `doc/notes/channel-ladder-sections.md` has the reasons.
- ngspice finds no DC solution for the receive clock path, so every lane deck starts from zero
  with ramped supplies (`uic`).
- The kit's FinFET cards set no source or drain junction parameters, so a node between two
  devices carries only gate and overlap capacitance and its wire load. Wire loads are 0.15 fF on
  every local net and 1 fF between blocks, times `wscale`; a drawn capacitor takes the nominal
  wire.
