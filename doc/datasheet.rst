Akapam datasheet
================

Akapam is the write-data slice of a DRAM interface: eight POD PAM-4 transmitters at 20 GBd,
a forwarded 10 GHz clock sent by a ninth copy of the transmitter, and the DRAM-side receiver,
on the ASAP7 low-threshold FinFETs at 0.7 V. Every figure here comes from a transistor-level
(schematic) ngspice run of a committed bench and names it. No block is drawn yet, so nothing is
from an extracted layout, and nothing here comes from a model.

Corners are those of the specification: tt (0.70 V, 25 C, resistors and capacitors nominal),
ss (0.665 V, 105 C, +20 %) and ff (0.735 V, -10 C, -20 %). Local nets carry 0.15 fF and nets
between blocks 1 fF.

Lane
----

The ``lane`` bench runs one DQ transmitter between two 40 ohm neighbours with 12 ps edges,
the forwarded-clock transmitter, the channel and the receiver, all transistors, at the corner
that signoff gives. The bench clocks have 54 % duty and Q 8 ps late. Codes come from a
calibration run of the same deck (see the README), de-emphasis is code 2, and the neighbours'
symbol boundaries are aligned with the victim's. The run then sends a four-UI level staircase,
the pad clocks 1100 and 0110 with de-emphasis off, and two PRBS-7 periods.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - bit errors, of bits compared
     - 0 of 512
     - 0 of 512
     - not run
     - 0
   * - eye height, worst of 4 phases by 3 eyes (mV)
     - 30.6
     - 23.3
     - not run
     - at least 16
   * - eye width (UI)
     - 0.53
     - 0.50
     - not run
     - at least 0.25
   * - residual quadrature skew at the pad (ps)
     - 0.10
     - 0.04
     - not run
     - at most 2.5
   * - residual duty error at the pad (%)
     - 0.18
     - 0.23
     - not run
     - at most 2
   * - RLM at the pad, de-emphasis off
     - 0.929
     - 0.865
     - not run
     - at least 0.92
   * - energy (pJ/b)
     - 0.179
     -
     -
     - at most 1.1
   * - delay codes I, Q, IB, QB (DQ)
     - 51, 32, 31, 12
     - 53, 34, 28, 10
     -
     -
   * - strobe and threshold codes
     - 66; 22, 33, 47
     - 30; 22, 32, 46
     -
     -

Before correction the DQ pad boundaries sat +0.46, +0.98 and +1.22 ps (tt) and +0.42, +3.36
and +3.30 ps (ss) from their ideal places against I, after the delay lines had already taken
the bench's 8, 8 and 16 ps. The energy splits into 0.075 pJ/b for the DQ transmitter, 0.077
for its termination, 0.005 for the slicers and ladder, and 0.023 for an eighth of the clock
lane. The RLM miss comes from the staircase: four UI per level at the transmit pad, where the
levels still droop through the channel's transient.

.. image:: plots/lane_eye_tt.png

At ff the calibration run stops at 3.0 ns with "Timestep too small" on the bench clock node,
so the lane has no ff figures yet (``doc/notes/lane-ff-clock-node.md``).

Transmitter
-----------

The transmitter has a delay line and a phase buffer per quarter-rate phase, a clock divider,
two 16:4 serializers (MSB and LSB), four retimers, three segment muxes and a de-emphasis mux,
four predrivers, three 120 ohm segments and a de-emphasis segment. Slot i of each 200 ps cycle
is the window ``ck<i> AND ckb<i+1>``, so each slot boundary is one rising edge of one delay
line. Retimer i is clocked by ``ck<i+2>``, which closes its de-emphasis window, and the
de-emphasis mux takes its clocks turned by one phase.

Delay line (``dcdl`` bench, one line and its phase buffer, 5 GHz, 54 % duty):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - trim picked by the range rule
     - 2
     - 0
     - 3
     -
   * - range, codes 0 to 63 (ps)
     - 25.62
     - 26.88
     - 26.00
     - at least 24
   * - largest step (ps)
     - 0.412
     - 0.430
     - 0.421
     - at most 0.5
   * - smallest step (ps)
     - 0.394
     - 0.415
     - 0.395
     - at least 0
   * - ck/ckb crossing skew, code 0 (ps)
     - 0.24
     - 0.42
     - 0.02
     - under 1
   * - ckb 10 to 90 % edge, worst (ps)
     - 9.7
     - 13.9
     - 7.5
     - budget 12

The trim sets the drive of the two loaded stages rather than their unit load, which would have
needed 24 more switches. A trim bit that is set makes the step larger.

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
side of the threshold):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - budget
   * - resolve time at 3 mV, worst (ps)
     - 29.4
     - 37.8
     - 24.9
     - 80
   * - wrong decisions
     - 0
     - 0
     - 0
     -
   * - kick on the pad, peak (mV)
     - 4.5
     - 3.6
     - 5.5
     -
   * - kick on a threshold, peak (mV)
     - 0.48
     - 0.35
     - 0.69
     -
   * - clock input (fF)
     - 0.69
     - 0.60
     - 0.81
     -

The input pair has 24 fins, so its offset is about 4.3 mV sigma by the specification's
mismatch rule, which the slicer budget does not hold. Each slicer needs an offset trim; that is
listed in ``signoff/pending``. The kick stays harmless only while the slicers sample on four
separate phases.

The reference ladder is a string of 128 resistors of 100 ohm (55 uA at tt) with three PMOS
tree selectors of 64 taps, VDD/2 to VDD, and 4 pF on each output.

The clock path is the clock receiver, the 7-bit strobe line, a phase buffer, the divider and the
sampling clock buffer. The ``rxclock`` bench (tt; a 10 GHz POD clock of
about 0.18 V at the pad, a two-inverter stand-in for the phase buffer) gives:

.. list-table::
   :header-rows: 1

   * - figure (tt)
     - value
     - budget
   * - CK pad to sampling clocks, strobe code 0 / 64 / 127 (ps)
     - 176.7 / 220.9 / 270.6
     -
   * - strobe line alone, codes 0 to 127 (ps)
     - 88.9 to 182.8
     - 60 or more at ff
   * - receiver duty error (ps)
     - -0.86
     - under 1
   * - quadrature error of the whole path (ps)
     - 1.51
     - under 1 for the divider
   * - sampling clock edge, 10 to 90 % (ps)
     - 7.9
     - 12 at ss

In the lane bench's table deck the strobe line passes a 10 GHz clock at code 64 but not at 96
at ss, and at ff it spans 51.2 ps from code 0 to 127
(``doc/notes/strobe_delay-load-at-ss.md``); both are open in ``signoff/pending``.

Open items
----------

Every figure not met and every part not built yet is in ``signoff/pending`` with its reason.
