# Akapam

Akapam is the write-data slice of an accelerator's DRAM interface on the ASAP7 predictive
FinFET kit at 0.7 V. Eight single-ended pseudo-open-drain (POD) PAM-4 transmitters run at
20 GBd (40 Gb/s a pin) from quarter-rate 5 GHz clocks, a ninth copy of the transmitter forwards a
10 GHz clock, and the DRAM-side receiver samples each pin with twelve StrongARM slicers. What
sets the design apart is that the duty cycle and the quadrature phase of the quarter-rate clocks
are corrected as seen at the pad: every slot boundary of the 4:1 mux is one rising edge of one
6-bit delay line, and the four delay codes are found from pad patterns.

This first lane carries a PAM-4 PRBS from the serializer inputs through the pads and the channel
to the slicers with every block of the data path as transistors. The correction logic, the model
and the firmware are not built yet; until they are, the lane bench finds the delay, strobe and
threshold codes itself from a transistor run (see "Lane bench" below).

## Block diagram

```
 words (1.25 GHz, 16 symbols) --> serializer x2 (16:4) --> retimer x4 --> mux4 x3 + mux4 (de-emphasis)
                                        ^                        ^              |
 bench I,Q,IB,QB 5 GHz --> delay_line x4 --> phase_buffer x4 ----+     predriver x4
                                        |                                        |
                                clock_divider                 driver_segment x3 + deemphasis_segment
                                                                                 |  pad 150 fF
                                          channel: 25 mm, victim between two neighbours
                                                                                 |  pad 150 fF
 RX pad --> termination 40 ohm to VDD --> strongarm x12 --> sr_latch x12
                                              ^        ^
 CK pad --> termination --> clock_receiver --> strobe_delay --> phase_buffer --> divider --> sampling_clock_buffer
                          reference_ladder (three thresholds, 64 taps)
```

The forwarded clock is the same transmitter slice sending 1010. Leaf blocks are one file each
under `spice/tx/` and `spice/rx/`; `spice/tx_slice.sp` and `spice/rx_slice.sp` connect them.

## Results

Every figure below is from a transistor-level (schematic) run of the named bench under
`signoff run signoff/akapam.toml`; nothing is extracted from a layout, since no block is drawn
yet, and nothing comes from a model. The lane figures are from one run of each corner. The lane
compares 256 PRBS-7 symbols (512 bits) and so proves no error rate; ngspice's devices are
silent in transient.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| PRBS bit errors | 0 | 0 of 512 | 0 of 512 | not run | lane |
| eye height, worst of 12 eyes | 16 mV | 30.6 mV | 23.3 mV | not run | lane |
| eye width | 0.25 UI | 0.53 UI | 0.50 UI | not run | lane |
| residual quadrature skew at the pad | 2.5 ps | 0.10 ps | 0.04 ps | not run | lane |
| residual duty error at the pad | 2 % | 0.18 % | 0.23 % | not run | lane |
| RLM at the pad, de-emphasis off | 0.92 | 0.929 | **0.865** | not run | lane |
| energy, TX and RX with termination and clock share | 1.1 pJ/b | 0.179 pJ/b | | | lane |
| delay-line range / largest step | 24 ps / 0.5 ps | 25.6 / 0.41 ps | 26.9 / 0.43 ps | 26.0 / 0.42 ps | dcdl |
| de-emphasis at code 7 / code 0 | 6 dB / 0.1 dB | 6.69 / 0.03 dB | 6.51 / 0.07 dB | 6.76 / 0.01 dB | driver |
| channel loss / FEXT at 10 GHz / pulse error | 5.8 to 6.2 dB / -36 to -34 dB / 3 % | 6.01 dB / -34.9 dB / 1.05 % | | | channel |
| model agreement, correction time, detector, mismatch, logic, flow | | not built | | | |

The lane at ff does not run yet: its calibration run stops at 3.0 ns with a time step too small
(`doc/notes/lane-ff-clock-node.md`). RLM at ss misses because the four-UI staircase levels at
the transmit pad still droop through the channel's transient; the driver bench, with the
termination at the pad, gives 0.988 there.

![Receive-pad eye at tt from the lane run](doc/plots/lane_eye_tt.png)

The eye plot is written by `benches/lane.py` into its run folder and copied here.

Rows not met, and every part of the specification not built yet, are listed with their reasons
in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's
locked rows (`signoff/akapam.limits.toml`, included by `signoff/akapam.toml`). Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## Use

Two commands do all the set-up on a fresh machine (Python packages are installed by pip):

| command | what it does |
|---|---|
| `make test` | builds the sizing tables and the channel, then runs the pytest suite |
| `make lane` | runs the lane bench at tt and prints its figures (about 55 minutes of one core) |

Other targets: `make dcdl`, `make driver`, `make channel-bench` (one bench at `CORNER=tt`, `ss`
or `ff`), `make signoff` (every row at every corner). `.ci/run` installs what it uses, builds,
tests and runs `signoff run` whole, then prints `signoff/pending`. A CI run takes about an hour
on 8 cores, over the 30 minutes it aims at: the lane runs about 55 minutes at tt and at ss, the
three corners in parallel, because the 2,850 BSIM-CMG devices of the lane cost about 130 CPU
seconds a simulated nanosecond.

## Lane bench

`benches/lane.py` runs three ngspice decks at the corner that signoff gives:

1. A table deck: one delay line at each trim and code 0, 21, 42 and 63, and the strobe line at
   five codes. The delay line's trim is picked by the range rule of the `dcdl` bench.
2. A calibration run of the whole lane on the pad patterns 1100 and 0110 and a short PRBS.
   Its pad crossings give the four delay codes of the DQ pin and of the clock lane, its receive
   pad gives the strobe code that puts the slicer clocks at the eye centre, and the eye centres
   give the three threshold codes. This stands in for the correction logic and the model until
   they exist, and it reads the pad crossings directly rather than through the detector.
3. The lane run: a level staircase and the two pad clocks with de-emphasis off, then a
   de-emphasis write and two PRBS-7 periods. It prints the specification's lane figures.

Bench clocks have 54 % duty and Q 8 ps late, with 12 ps edges behind 50 ohm; the words come
from 100 ohm sources launched after the falling 1.25 GHz edge; the neighbours are 40 ohm
sources with 12 ps edges and PAM-4 levels. The de-emphasis code (2) and the neighbours' phase
(aligned to the victim's UI) are fixed until the model picks them.

## Layout of the repository

| folder | holds |
|---|---|
| `spice/` | leaf blocks (`tx/`, `rx/`) and the slice levels |
| `benches/` | the benches that signoff runs |
| `sizing/` | gm/ID, on-resistance and delay characterisation, and the tables it writes |
| `channel/` | the RLGC definition, its generator, and the generated ladder subcircuit |
| `akapam/` | Python: measurements, correction arithmetic, channel, lane deck |
| `signoff/` | the configuration, the locked limits, `pending` |
| `tests/` | pytest |
| `doc/` | datasheet, design review, notes on design failures, plots |

## Notes

- The channel is a coupled RLGC ladder with skin and dielectric branches rather than a vector
  fit behind a lossless line; scikit-rf computes the exact S-parameters that the ladder is
  checked against. `doc/notes/channel-ladder-sections.md` has the reasons.
- ngspice finds no DC solution for the receive clock path, so every lane deck starts from zero
  with ramped supplies (`uic`).
- Junction capacitance comes from the BSIM-CMG model's fin geometry; the kit's device has no
  area parameters. Wire loads are 0.15 fF on every local net and 1 fF between blocks, times
  `wscale`.
