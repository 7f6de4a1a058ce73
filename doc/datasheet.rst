Akapam datasheet
================

Akapam is the write-data slice of a DRAM interface: eight POD PAM-4 transmitters at 20 GBd,
a forwarded 10 GHz clock sent by a ninth copy of the transmitter, and the DRAM-side receiver,
on the ASAP7 low-threshold FinFETs at 0.7 V. Every figure here names the committed bench that
made it and says whether it comes from a transistor-level (schematic) ngspice run or from the
model. No block is drawn yet, so nothing is from an extracted layout.

Corners are those of the specification: tt (0.70 V, 25 C, resistors and capacitors nominal),
ss (0.665 V, 105 C, +20 %) and ff (0.735 V, -10 C, -20 %). Local nets carry 0.15 fF and nets
between blocks 1 fF.

Rows
----

Every row of the specification at each corner it applies to, with its limit and the worst
margin over those corners (negative where it is missed). The lane, block and detector rows are
schematic, the model rows and the stretch 1e-12 eye come from the model, the logic rows from
Icarus, and the flow rows from the routed logic. Stretch rows gate nothing. The last row,
``word_setup``, is the project's own rather than the specification's.

.. include:: rows.rst

Lane
----

The ``lane`` bench runs one DQ transmitter between two 40 ohm neighbours with 12 ps edges, the
clock-lane replica (``spice/ck_slice.sp``), the channel and the receiver, all transistors, at the
corner that signoff gives. The bench clocks have 54 % duty and Q 8 ps late. The bench first takes
the model bench's steps in its own run folder (block runs, plant file, the logic closed around it
in Icarus, the model's picks), then runs the RLM staircase deck (the output stage alone) and the
two halves of the lane on the logic's delay codes and trim and the model's de-emphasis, strobe,
thresholds and neighbour phase. Deck a sends the pad clocks 1100 and 0110 with de-emphasis off
and the first 96 of 208 PRBS-7 symbols, deck b a run-in word of the same stream and the other
112, each from its own start-up, and 416 bits are compared in all. Each eye is read at its slicer's decision
instant, the sampling clock's crossing plus the slicer's aperture at its threshold.

The logic launches its words on the falling edge of clk_word, which the clock lane's divider
drives, and the DQ's serializers load them on their own divider's next rising edge. A short clock
deck (both transmitters on the bench clocks at the lane's codes, to 2.3 ns) times both dividers
after reset release, and each word bit of the lane decks leaves that clk_word edge plus its
port's latest clock-to-output delay from the routed logic (``flow/word_timing.json``, slow,
typical and fast libraries for ss, tt and ff). The decks check that their clk_word falls within
2 ps of the clock deck's and give the word setup margin, the time from the latest bit's
mid-swing at a serializer input to its load edge (row ``word_setup``, at least 0 ps). Figures
are schematic, from a whole CI run on a clean clone (commit 2e1782a, ``signoff run``, 38 minutes
on 8 cores):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - codes: DQ I, Q, IB, QB / clock lane / trim
     - 55 36 31 12 / 54 35 30 11 / 3
     - 57 40 29 12 / 57 37 29 8 / 0
     - 55 35 32 13 / 54 38 32 16 / 7
     - 
   * - picks: strobe, duty trim, thresholds, de-emphasis, neighbour offset
     - 10, 25, 20 34 47, 2, 15.4 ps
     - 39, 36, 19 33 46, 3, 37.9 ps
     - 3, 8, 22 35 48, 2, 2.5 ps
     - 
   * - bit errors, of bits compared
     - 0 of 416
     - 0 of 416
     - 0 of 416
     - 0
   * - eye height, worst of 4 phases by 3 eyes at the decision instants (mV)
     - 37.3
     - 33.0
     - 41.4
     - at least 16
   * - eye width (UI)
     - 0.405
     - 0.397
     - 0.390
     - at least 0.25
   * - residual quadrature skew at the pad (ps)
     - 0.36
     - 0.05
     - 1.01
     - at most 2.5
   * - residual duty error at the pad, worst (%)
     - 1.15
     - 1.32
     - 1.07
     - at most 2
   * - DQ pad duty, I / Q (%)
     - 49.25 / 49.56
     - 49.95 / 50.07
     - 48.93 / 49.29
     - 
   * - clock lane half periods from R0 (ps)
     - 48.85 50.41 49.83 50.90
     - 48.68 50.58 49.52 51.22
     - 49.32 50.28 49.81 50.59
     - 50 each
   * - RLM at the pad, de-emphasis off (staircase deck)
     - 0.981
     - 0.986
     - 0.975
     - at least 0.92
   * - energy (pJ/b)
     - 0.185
     - 0.151
     - 0.241
     - at most 1.1 at tt
   * - model eye height / width on the same symbols (mV / UI)
     - 35.9 / 0.414
     - 33.4 / 0.405
     - 42.5 / 0.382
     - 
   * - model against transistors, height / width (%)
     - 3.8 / 2.1
     - 1.3 / 2.0
     - 2.7 / 2.0
     - at most 20
   * - height agreement split: timing / waveform part (%)
     - 4.0 / 0.2
     - 1.0 / 2.3
     - 4.3 / 7.1
     - 
   * - sampling clocks 0-1, 1-2, 2-3, 3-0 (ps)
     - 50.4 50.4 49.3 49.9
     - 50.5 48.6 51.5 49.4
     - 49.6 50.1 49.9 50.4
     - 50 each
   * - slicer apertures at the taps in use, low / middle / high (ps)
     - 8.99 7.37 6.52
     - 12.83 10.72 9.51
     - 6.12 5.05 4.42
     - 
   * - word setup margin (ps)
     - 187.4
     - 97.0
     - 236.8
     - at least 0
   * - CPU seconds, whole bench
     - 2,274
     - 1,997
     - 2,411
     - 1,800 (budget)

The lane decides every bit right at every corner, its eyes open by 33.0 mV or more at each
slicer's decision instant. Model and transistors agree on eye height within 3.8 % and on width
within 2.1 % at every corner. The lane takes its duty trim code from the model's search, which
puts the four sampling clocks within 0.7 ps of 50 ps at tt and ff but 1.5 ps off at ss, where the
I and IB halves differ by about 1 ps that no trim code removes and the model's pick is about
0.5 ps off. The clock lane's worst half period is 1.32 ps off at ss. The energy at tt splits
into 0.076 pJ/b for the DQ transmitter, 0.078 for its termination, 0.008 for the slicers and
ladder, and an eighth of the clock lane's supplies (0.023). The lane bench's CPU is over the
plan's 30 CPU minutes at every corner, since it runs its own block runs, logic, receive clock
run and model (663, 37, 184 and 14 CPU s at ff) before its own decks (1,511 CPU s at ff).

.. image:: plots/lane_eye_ss.png

Transmitter
-----------

The transmitter has a delay line and a phase buffer per quarter-rate phase, a clock divider,
two 16:4 serializers (MSB and LSB), four retimers, three segment muxes and a de-emphasis mux,
four predrivers, three 120 ohm segments and a de-emphasis segment. Slot i of each 200 ps cycle
is the window ``ck<i> AND ckb<i+1>``, so each slot boundary is one rising edge of one delay
line. Retimer i is clocked by ``ck<i+2>``, which closes its de-emphasis window, and the
de-emphasis mux takes its clocks turned by one phase.

Every phase clock carries the same clock-gate load. Tied gates on ck0, ck2 and ck3 of the DQ
balance the serializers' latch clocks on ck1 and ck3 and the divider on ck0, and tied gates on
ck1 to ck3 of the clock lane balance its divider. The four ck edges of a transmitter rise within
0.06 ps of each other at tt, ss and ff, against up to 0.66 ps before (``clock_load`` deck,
schematic, commit 4d0b08b; ``doc/notes/transmit-clock-load.md``).

Delay line (``dcdl`` bench, one line and its phase buffer, 5 GHz, 54 % duty; ``signoff sim``
at commit e24b631, schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - trim picked by the range rule
     - 3
     - 0
     - 7
     -
   * - range, codes 0 to 63 (ps)
     - 26.01
     - 28.27
     - 26.59
     - at least 24
   * - largest step (ps)
     - 0.421
     - 0.455
     - 0.433
     - at most 0.5
   * - smallest step (ps)
     - 0.387
     - 0.432
     - 0.397
     - at least 0
   * - ck/ckb crossing skew, code 0 (ps)
     - 0.24
     - 0.41
     - 0.02
     - under 1
   * - ckb 10 to 90 % edge, worst (ps)
     - 9.8
     - 14.0
     - 7.6
     - budget 12

The trim sets the series resistance that the two loaded stages share, in three sections, one
for each bit of TRIM. Each of the eight trims is 1.08 to 1.16 times the one below at every
corner and crossing. After reset the logic takes the lowest trim whose full scale reads 24.5 ps
or more. At ss trim 7 loses clock edges at code 63, so TRIM should not be set above the trim the
logic picks.

The kit's device cards carry no junction capacitance and ``cfs = 0``, so a 10-fin drain carries
only its 0.11 fF of gate overlap, against 0.46 fF of gate (charge over a 0 to 0.7 V swing at
tt). Nodes between devices are therefore lighter than in silicon, and the schematics add only
the estimated wire.

Driver (``driver`` bench; predrivers from an inverter standing for the mux, pad with 150 fF,
terminated with 40 ohm to VDD at the pad):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - levels (V)
     - 0.353, 0.470, 0.585, 0.700
     - 0.334, 0.445, 0.555, 0.665
     - 0.372, 0.494, 0.615, 0.735
     -
   * - RLM, de-emphasis off
     - 0.985
     - 0.988
     - 0.983
     - at least 0.92 (lane row)
   * - de-emphasis at code 7 (dB)
     - 6.69
     - 6.51
     - 6.76
     - at least 6
   * - de-emphasis at code 0 (dB)
     - 0.027
     - 0.070
     - 0.008
     - at most 0.1
   * - pad edge 10 to 90 %, slower (ps)
     - 9.9
     - 12.5
     - 8.1
     - under 15
   * - rise/fall asymmetry ``a`` (ps)
     - -0.36
     - 0.48
     - -0.70
     - within 1.5
   * - segment resistance, pull-down (ohm)
     - 114
     - 140
     - 91
     -
   * - termination (ohm)
     - 37.4
     - 46.1
     - 29.6
     -

The segment's series resistor is 100 ohm (5/6 of the segment) and the termination's is
33.3 ohm, so both track and the levels stay where they belong at every corner.

Channel
-------

The victim and its two neighbours are three coupled 25 mm lines of 40 ohm, and the clock has its
own line of the same loss. They are RLGC ladders with skin and dielectric branches, generated
from ``channel/rlgc.toml`` by ``channel/generate.py``; scikit-rf gives the exact S-parameters
that the ladder is checked against. ``channel`` bench, ngspice on the generated subcircuit:

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - victim loss at 10 GHz, 40 ohm ports (dB)
     - 6.005
     - 5.8 to 6.2
   * - far-end crosstalk from each neighbour at 10 GHz (dB)
     - -34.87
     - -36 to -34
   * - pulse response against the inverse FFT of S21, peak error (%)
     - 1.05
     - at most 3
   * - clock line loss at 10 GHz (dB)
     - 6.05
     -
   * - delay, victim and clock line, pulse peak (ps)
     - 167.4 and 167.7
     -

.. image:: plots/channel_loss.png

Receiver
--------

Slicers (``slicer`` bench: twelve StrongARM slicers on four phases, pad from 40 ohm with
150 fF, thresholds from the ladder at the taps nearest 0.39, 0.52 and 0.64 V, inputs 3 mV either
side of the threshold; ``signoff sim`` at commit cadced7, schematic). Each StrongARM precharges
its x nodes in reset and carries a 7-bit offset trim of PMOS-switched capacitors, every plate one
cell of 0.274 fF with its own 4-fin switch, the small bits a share of the cell on the x node and
the rest as a filler to vdd, so the weights stay binary at any capacitor corner; its tail has no reset, since the input pair would then conduct between
the precharged x nodes and ground all through reset.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - budget
   * - resolve time at 3 mV, worst (ps)
     - 44.3
     - 57.9
     - 34.1
     - 80
   * - wrong decisions, and of 21 in the memory run (3 mV after 100 mV)
     - 0, 0
     - 0, 0
     - 0, 0
     -
   * - trim reach, smaller side (mV)
     - 23.3
     - 30.4
     - 18.2
     - 4 sigma, about 17.3
   * - trim steps at the high threshold (mV)
     - 0.514 to 0.670
     - 0.639 to 0.795
     - 0.405 to 0.561
     - under 1
   * - aperture, low / middle / high threshold (ps)
     - 11.7 / 8.1 / 6.7
     - 14.3 / 10.2 / 8.5
     - 9.2 / 6.2 / 5.1
     -
   * - kick on the pad, peak (mV)
     - 2.93
     - 2.19
     - 3.88
     -
   * - kick on a threshold, peak (mV)
     - 0.375
     - 0.263
     - 0.551
     -
   * - clock input (fF)
     - 1.15
     - 1.01
     - 1.35
     -

The slicer bench also starts at ss, -10 C, 0.735 V without a nodeset on the tail and decides
every input right there (worst resolve 55.0 ps, commit 12cae48). With mismatch drawn by the
specification's rule, the ``mismatch`` bench (30 fixed seeds, tt, commit ffa900e, schematic)
gives 4.62, 3.62 and 7.35 mV sigma at 0.39, 0.52 and 0.64 V at the mid trim code, and after
trimming each seed the offset left is 0.31 mV worst and 0.14 mV sigma. At reset the receiver's
calibration joins each threshold to the pad through the ladder's calibration switch with the
termination off and runs a binary search on each slicer's trim code, 16 decisions a step
(``rtl/akapam_slicer_calibration.sv``, registers SLICER_TRIM). The kick stays harmless only while
the slicers sample on four separate phases.

Each slicer decides on the pad some picoseconds after its clock's mid-swing crossing, later on
the low threshold, where the tail starts lower. The model bench's aperture run
(``benches/model/aperture.sp``, schematic, ``doc/notes/strongarm-aperture.md``) gives the
aperture of the trimmed cell at the codes its search finds, at the three taps nearest the
receive eye centres, and both the model and the lane read each eye there (lane bench at commits
a84a1e5 and 1211569):

.. list-table::
   :header-rows: 1

   * - aperture, low / middle / high tap (ps)
     - tt
     - ss
     - ff
   * - at the swept taps
     - 9.2 / 7.1 / 5.9
     - 13.1 / 10.1 / 8.6
     - 6.4 / 4.9 / 4.0

Every decision of the sweep resolved, so its resolution is only bounded, by the sweep's step, at
under 1.59 mV.

The strobe code reaches the line through ``strobe_retime``, seven static master-slave flops
clocked by the receiver output, so a write moves all seven code inputs on one rising edge, 45 to
74 ps later from ff to ss. While reset is high each bit bypasses its flop. The flops add 0.09 to
0.13 fF to the receiver output. ``benches/strobe.py writes`` (commit b025e0e, schematic) writes 7,
15, 63 and 111 to the next code and back, up and down at eight points of the period, with no
slip, phase swap or split launch at any corner (narrowest pulse 47.65, 46.50 and 46.80 ps at tt,
ss and ff). ``make strobe-retime`` steps the 63-to-64 carry across the clock edge in 1 ps steps and
splits it once in 53 at ss (``doc/notes/strobe_retime-split-carry.md``):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - clock to q (ps)
     - 55.60
     - 74.35
     - 44.68
   * - setup / hold (ps)
     - -11.44 / 12.44
     - -13.67 / 16.67
     - -8.61 / 9.61
   * - bit skew (ps)
     - 2.66
     - 5.05
     - 1.44
   * - load on the receiver output (fF)
     - 0.109
     - 0.089
     - 0.132

The reference ladder is a string of 128 resistors of 100 ohm (55 uA at tt) with three PMOS
tree selectors of 64 taps, VDD/2 to VDD, and 4 pF on each output.

The clock path is the clock receiver, the 7-bit strobe line, a phase buffer, the divider and the
sampling clock buffer. The strobe line has 26 stages loaded by switched gate loads, its three
upper code bits decoded into seven thermometer segments, so that its units track the drive
from ff to ss. The ``strobe-sweep`` target benches the line over every code (or a list of
codes), ``strobe-writes`` its one-step writes, and the ``rxpath`` bench feeds the whole path as the lane's clock pad does (40 ohm source,
the clock line, termination, the receiver against the ladder's middle tap). Schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - budget
   * - strobe line range, codes 0 to 127 (ps)
     - 92.2
     - 116.0
     - 78.8
     - 60 or more at ff
   * - strobe steps (ps), monotonic
     - 0.55 to 1.15, yes
     - 0.32 to 1.33, yes
     - 0.40 to 1.30, yes
     - under 1.5 at ss
   * - codes passing 10 GHz
     - 128
     - 128
     - 128
     - 128
   * - one-step writes at eight points of the period: divider slips, narrowest pulse (ps)
     - 0, 47.65
     - 0, 46.50
     - 0, 46.80
     - no slip or runt
   * - receiver output duty error at 50 % (ps)
     - +0.27
     - -0.21
     - +1.43
     - under 1
   * - strobe line duty change, codes 0, 64 and 127 (ps)
     - 0.24
     - 0.33
     - 0.22
     - under 0.5
   * - worst sampling-clock quadrature error at 48 to 52 % pad duty, strobe 64, duty trim at 32 (ps)
     - 1.93
     - 0.50
     - 3.92
     -
   * - the same after the duty search (ps)
     - 0.36
     - 0.50
     - 0.14
     - under 1
   * - duty trim codes found at 48, 50 and 52 %
     - 23, 21, 18
     - 32, 32, 32
     - 13, 7, 2
     - inside 0 to 63
   * - duty trim range and largest step (``dutytrim``, ps)
     - 9.81, 0.169
     - 11.87, 0.210
     - 8.19, 0.140
     - step under 0.25

The receiver, strobe duty and quadrature rows are from ``signoff sim`` of ``rxpath`` at commit
ccf7272 (schematic, 424, 383 and 439 CPU s). The strobe range and steps are from ``benches/strobe.py
sweep`` at commit b025e0e: every code at ss, and 17 codes at tt and ff (0, 15, 16, 64, 95 to 97,
103 to 105, 111 to 113, 119 to 121 and 127, which hold every segment carry), so the tt and ff
steps are those between these codes only. Over all 128 codes at ss the line's added high time spans
0.59 ps, because the fine bits move it inside a segment (``doc/notes/strobe_delay-duty-across-codes.md``).
The duty trim figures are from ``dutytrim`` at commit 5981029.

The clock receiver's output stage is 6 fins up and 5 down, so its rise matches its fall into
the strobe line and the retimer, and on the ``rxclock`` bench its duty error is within 0.51 ps at
tt, ss, ff and the five crossings. At the lane's middle tap, 38 mV below the pad's middle at ff,
it still adds 1.43 ps there (``doc/notes/clock_receiver-low-passives.md``). With no clock and the
pad held at VDD its output toggles at about 4 GHz, so it has no defined idle level.

A 6-bit duty trim follows the strobe line, a 10 GHz stage whose supply nodes are each fed by a
fixed resistor and six parallel binary legs, leg k being 2^k copies of the smallest, a resistor
with a switch of about a hundredth of its value, so the step follows the resistors alone. The
receiver's calibration sets it from a quadrature sensor behind the sampling clock buffer after the
transmit correction and again at the chosen strobe code, since the strobe line ahead of it moves
the duty with its code. The sensor compares an I-to-Q pulse with a Q-to-IB pulse in two instances
of the detector's low-pass, once as wired and once swapped, so the comparator's offset cancels
(``dutysensor``: null within 0.020 ps, 6.6 to 7.5 mV/ps). The receiver's output duty and the
phase buffer's ckb edge are then taken out of the sampling clocks' spacing with the rest of the
path (``doc/notes/rx_clock-quadrature.md``). At ff with a 52 % pad the search ends on code 2, two
codes above the bottom of the trim. The one-step writes were run for codes 7, 15, 63 and 111 to
the next code and back, not for every code.

The divider's write tails carry 0.5 fF each, the wire estimate of two nets that strap 22 fins of
source and drain (``doc/notes/lane-ff-clock-node.md``).

Detector
--------

The detector is shared by the nine pins. The selected pad's ``detector_switch`` feeds a
three-section RC low-pass (20 kohm and 85 fF, 15 kohm and 40 fF, 30 kohm and 50 fF, slowest
pole 7.7 ns at ss), and a StrongARM with its
latch compares the average with a 10-bit R-2R DAC (2.5 kohm ladder, 20 fF output) in a 10-step
approximation at 625 MHz after 32 settling cycles. The ``detector`` bench drives the pad from a
40 ohm source with 12 ps edges and converts pattern and complement pairs inside the transient,
the approximation register running in Icarus through ``d_cosim``, with the boundary into slot 2
moved by -6, +3 and +7 ps (schematic; ``signoff sim`` at commit 1cf29a3 for the error, codes,
offset, ripple and settling rows, the CI run of commit 3fb5585 with the two-section low-pass
for slope, DNL and CPU). The converter deck steps at up
to 3 ps and the DAC deck at up to 25 ps (``doc/notes/detector-time-step.md``).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - largest error of a measured offset (ps)
     - 0.125
     - 0.082
     - 0.078
     - at most 0.5
   * - slope (mV/ps)
     - 1.736
     - 1.662
     - 1.823
     -
   * - 0001 / 1110 code difference
     - 256
     - 257
     - 255
     - about 256
   * - comparator offset before trim (mV)
     - 6.49
     - 5.45
     - 7.93
     - reported
   * - DAC DNL, largest (LSB)
     - 0.029
     - 0.153
     - 0.068
     - under 0.5
   * - ripple at 5 / 2.5 GHz, peak to peak (mV)
     - 0.008 / 0.066
     - 0.0025 / 0.021
     - 0.032 / 0.253
     - 0.3 at 2.5 GHz
   * - half-swing step left at the first decision, 51.2 ns (%)
     - 0.0084
     - 0.161
     - under 0.001
     -
   * - CPU seconds
     - 525
     - 539
     - 550
     -

The offset figure is from the nominal devices. With mismatch, the ``mismatch`` bench gives
5.9 mV sigma over 30 seeds at tt around -6.3 mV (schematic). The input pair and the latch NMOS
share it about equally, and pattern and complement cancel it. The last section's 50 fF lets the
comparator's kickback swing the average by 10.7 mV peak to peak at tt (5.4 mV with 100 fF), which
a pattern and its complement also share near the null (``doc/notes/lowpass-ripple-ff.md``).

Training
--------

The logic (``rtl/README.md``) corrects the nine pins in turn with the detector, and the ``model``
bench closes it around the plant file that its own block runs give (``doc/model.md``). Model
figures, on schematic block runs of each corner, with the bench's nominal clock errors, from the
CI run of commit 2e1782a:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - correction of eight DQ pins and the clock (us)
     - 111.6
     - 108.3
     - 120.4
     - at most 400
   * - residual skew, worst pin (ps)
     - 0.05
     - 0.06
     - 0.12
     - at most 2.5
   * - residual duty error, worst of the DQ pins' I and Q clocks and the clock lane's worst 10 GHz half period (%)
     - 0.54
     - 0.75
     - 0.48
     - at most 2
   * - pins ending in a STATUS error
     - 0
     - 0
     - 0
     - 0
   * - stretch: eye height at 1e-12, 0.5 mV rms noise and 0.4 ps rms jitter, both assumed (mV)
     - 2.01
     - -3.80
     - 4.94
     - at least 10
   * - PRBS-7 eye at the picks, lane definitions (mV / UI)
     - 36.7 / 0.41
     - 26.5 / 0.39
     - 33.4 / 0.36
     -

The 1e-12 eye is an estimate from the model with the noise and jitter named, not a measured
error rate. It misses the stretch goal at every corner. The trimmed slicers of one phase decide
at their own apertures (12.8, 10.7 and 9.5 ps at the low, middle and high taps at ss), so no
strobe code puts all three at their eye centres, and the channel's tail and both neighbours at
their worst phase close the rest.

.. image:: plots/model_bathtub_ss.png

The ``logic`` bench runs 27 cocotb cases of the logic alone around typed-in tt, ss and ff plants,
the seven firmware cases and a reset test in Icarus: 0 failures of 34, 0 unknown output bits
after reset, 113.8 us for the nominal tt correction, worst residual skew 0.57 ps and duty error
0.68 % over the three plants (model with the RTL in Icarus, CI run of commit 2e1782a). The
nominal cases hold every knob within 0.75 of a code step of the plant's own null, and the same
cases on a copy of the RTL with the search's closing compare inverted fail
(``tests/test_planted_logic_fault.py``). ``make rtl`` maps 1,012 flops with a reset or set and
1,849 without, since only control flops take the reset.

Firmware
~~~~~~~~

The C++ firmware (``firmware/README.md``) trains the slice through the registers alone. It
starts a correction and polls STATUS, reports any pin's range, detector or time-out error and
leaves that pin's codes as the logic left them, then runs the receive clock's duty search and
the slicer offset trim, reporting the twelve trim codes and any slicer range error, then sweeps
the strobe from code 0 to 127 one
step a write. At every code it realigns the checker before it counts 512 bits. It measures the
UI in codes from the sweep itself (the line's step runs from 0.61 ps at ff to 0.91 ps at ss),
centres on the widest error-free window modulo one UI, walks back one step a write and checks
8,192 bits clean at the chosen code, having run the duty search and slicer trim once more there,
and reads every code back. It writes neither THRESHOLDS nor DEEMPHASIS, and the lane does not work
at their reset values, so the user writes both before training, for example at the picks in the
Lane section (``firmware/README.md`` says why). In the ``logic`` bench it runs
as a subprocess against the RTL in Icarus, whose registers the cocotb bench serves over APB, with
the typed-in plants for the correction and a model of the receive eye against strobe code (eye
widths of the lane in the CI run of commit 36d64dc). Model with the RTL in Icarus, the ``logic``
bench of the CI run of commit 2e1782a:

.. list-table::
   :header-rows: 1

   * - case
     - reset to read-back (us)
     - UI measured (codes)
     - error-free window
     - chosen code, off the eye centre (UI)
   * - ``training_tt``
     - 149.81
     - 69.0
     - 35 to 63
     - 49, 0.006
   * - ``training_ss``
     - 145.68
     - 55.0
     - 69 to 87
     - 78, 0.001
   * - ``training_ff``
     - 151.89
     - 81.0
     - 23 to 56
     - 39, 0.007
   * - ``training_divider_shifted``, received symbols two UI late
     - 19.31 (no correction, one slicer trim)
     - 69.0
     - 35 to 63
     - 49, 0.006
   * - ``training_eye_at_code_0``, windows cut at codes 0 and 127
     - 19.21 (no correction, one slicer trim)
     - 69.5
     - 55 to 83
     - 69, 0.006
   * - ``training_range_error``, dq5 beyond the delay line's range
     - 145.82, dq5's range error reported
     - 69.0
     - 35 to 63
     - 49, 0.006
   * - ``training_slicer_beyond_reach``, slicer 10 beyond the trim's reach
     - 148.83, its range error reported after each slicer trim
     - 69.0
     - 35 to 63
     - 49, 0.006

The correction takes 110 to 116 us of each training time, each duty search 2.0 us, each slicer
trim 11.1 us and the sweep with its walk back about 7.7 us. Without a correction the slicer trim
runs once, at the start. The trace below is the register traffic of ``training_tt`` (``make training-trace``).

.. image:: plots/training_trace.png

Logic layout
------------

``flow/run.py`` takes the RTL through the kit's stock OpenROAD flow for asap7 (``flow/README.md``):
synthesis on the slow library, repair at the slow and fast corners with a 15 ps hold margin,
and after routing a timing run at each corner on its own with a 5 % derate on cells and nets.
The SDC (in ps) declares ``clk_word`` at 1.25 GHz from the clock lane's divider, the 625 MHz
``clk`` generated after the logic's divider flop, ``rx_clk`` as an asynchronous clock with a
400 ps bound on the receive buffer's paths, and output delays on the words, which leave on the
falling 1.25 GHz edge and must reach the serializers within the 400 ps before their load edge.
The flow's ``make lvs`` fails as installed, so the script stops before it. Cells are padded so
that none abut, the power grid ties its M1 and M2 rails with a V1 cut every 0.54 um, and repair
aims 25 ps above zero on its placement estimate. The SAR register takes its next value for each
of the comparator's answers, so the answer only selects at the register
(``doc/notes/flow-sar-answer-path.md``). In the CI run of commit 2dc377c the ``flow`` bench met
every flow row: setup slack +40.8 ps at the slow corner and +162.2 ps at the fast one, hold slack
+43.2 and +16.3 ps, 0 routing and 0 antenna violations, with 2,855 flops and about 17,400 cells,
in 629 s and 2,795 CPU s on eight threads. The words leave 240.8 to 311.4 ps after the falling
clock edge at the slow corner, 168.2 to 219.9 ps at the typical corner and 128.0 to 169.8 ps at
the fast one (``make flow-timing`` on the same RTL and flow settings, outside CI), and
``flow/word_timing.json`` gives each word bit's range at each corner. The IR drop of the sparser
rail vias is not analysed, and no row checks it. The planted fault ``layout_router_passes`` stops
the router after its iteration 2 and leaves 201 violations, which fail ``flow_violations``
(``signoff run --release`` on a clean clone of commit 2dc377c, which caught all four planted
faults and ended SIGNOFF PASS). It runs at ``--release`` only.

Crossed corners
---------------

The crossed corners (slow and cold at 0.735 and 0.665 V, fast and hot at 0.665 V, passives at
+20 % against fast transistors and -20 % against slow ones) are recorded in *Crossed corners*,
each block's short bench once, schematic, with the commit of each run named there. The delay
line meets its rows at all five crossings with the three-bit trim (commit e24b631), and the
driver, slicers, duty trim, receive divider, detector comparator, serializer hold, quadrature
sensor and reset release pass everywhere. The slicer's trim steps 0.733 mV at most and the duty
trim 0.215 ps at most at every crossing (commits cadced7 and 5981029), after both were rebuilt
so that their weights no longer follow the switches' corner. With the duty search, the receive
path leaves the sampling clocks within 0.49 ps of quadrature at every crossing for 48 to 52 % at
the pad (``rxpath``, commit ccf7272). What still misses at a crossing is listed in
``signoff/pending``: the DQ phase buffers' crossing skew at ff with passives +20 % (-1.03 ps, from
hand runs of the clock load deck, which signoff will not run with ``cscale``), the clock
receiver at the lane's tap at ff, 105 C, 0.665 V (1.22 ps at a 52 % pad) and the strobe line's
duty across codes at ss with passives -20 % (0.74 ps).

Doubled wire loads
------------------

No analog block is drawn, so the schematics carry estimated wires (0.15 fF on every local net and
1 fF on every net between blocks). *Wire loads* gives how the margins move when those estimates
double (``make wire-loads`` at commit 8790fce, schematic with doubled estimated wires, tt and
ss). At tt the lane meets every row with doubled wires: eye 41.5 mV and 0.412 UI, skew 0.68 ps,
duty error 0.71 %, no error in 416 bits. The delay line loses monotonicity at tt and ss (its
31-to-32 step falls to -0.305 and -0.181 ps, its largest step rises to 0.58 ps), because each
switched capacitor is sized against the estimated wire of its switch node. At ss the receive
divider stops dividing: its outputs go from 1 fF to 2 fF and its latch flips later than ck's
high time, so the ss lane, model and strobe runs give no figure. It holds up to 1.25 fF a
output. A layout must therefore size each delay-line capacitor against its own node's wire and
place the sampling clock buffer at the divider.

.. image:: plots/wire_loads.png

Open items
----------

Every part of the specification is built, and every figure not met is in ``signoff/pending``
with its reason. Every spec row is met at every corner it applies to (CI run of commit 2e1782a).
Both stretch rows are missed: the residual skew at ff (1.01 ps against 1 ps) and the 1e-12 eye, a
model estimate, at every corner. Among the block budgets, the clock receiver's duty at ff at the
lane's tap and its idle level, the phase buffer's ckb rising before ck falls in the receive path,
the strobe line's duty over every code at ss and across codes at ss with passives -20 %, the
phase buffer's matching and edge, the DQ phase buffers' skew at ff with passives +20 %, the
delay line and the receive divider with doubled wires, and the lane bench's CPU at tt and ff are
open. The reset is retimed once on clk_i for all nine dividers,
and the reset sweep starts two pins' dividers at both ends of the delay range on the same ck0
cycle for every one of 41 release times at tt, ss and ff (row ``reset_split``). Every slicer
carries a 7-bit offset trim set by the receiver's start-up search, and the lanes run at the
codes it finds; that search is not run in transistors through the ladder's calibration switches.
