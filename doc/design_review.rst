Design review
=============

The plan was reviewed before any circuit was drawn, against the specification and the plan
alone. Each finding below was worked as a concrete case, the plan was fixed where it held, and
no requirement was eased. Later readings of the plan, of the first lane and of the training loop added rows 15 to 51, the wire-load report row 52, and a reading of the training documents row 53. The last column names the run that covers the row today. Every part is built, and what a
row's run still misses stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A switched-load step scales with drive and load, which move 1.5 to 1.9 times from ss
       to ff. A line sized for 0.5 ps steps at ss spans only 17 to 21 ps at ff, short of
       24 ps, and the strobe line's 60 ps falls to about 32 ps at ff.
     - serious
     - Three-bit range trim of the unit load, picked after reset by measuring full scale.
       Strobe line of 7 bits, 60 ps at ff, steps under 1.5 ps at ss.
     - ``dcdl`` bench at tt, ss and ff with the trim the rule picks. The lane bench applies
       the same rule. The ``mismatch`` bench at tt leaves 5.9 ps of range after the 16 ps
       bench error and the worst of 30 seeds' path spread (3.65 ps, commit 28c15eb). The strobe line's range
       is listed as ``strobe_delay_range``.
   * - 2
     - Seven 840 ohm de-emphasis slices make exactly 6.02 dB with ideal resistors, and
       triode loss of the transistors leaves 5.6 to 5.9 dB.
     - serious
     - Slices sized for 6.5 dB with ideal resistors (about 760 ohm).
     - ``driver`` bench, codes 0 and 7 at every corner. Planted fault
       ``deemphasis_ideal_slices``: slice resistors at 5/6 of an ideal 840 ohm slice (700, 350
       and 175 ohm) give 5.48, 5.37 and 5.53 dB at code 7 at tt, ss and ff, against 6.69, 6.51
       and 6.76 dB (``driver`` bench, schematic, commit aa931a0).
   * - 3
     - With the series resistor at 2/3 of a segment, the lone pull-down at 0.665 V rises to
       about 56 ohm and RLM falls to 0.81 to 0.89.
     - serious
     - Series resistor at least 5/6 of the segment, termination switch likewise, and a DC
       level table for the model.
     - ``driver`` bench staircase and the lane's ``rlm`` row. The model's level table comes
       from its ``levels`` block run at every de-emphasis code (``model`` bench).
   * - 4
     - The eye-height budget was worked at 0.7 V and landed on 16 mV with no terms for skew,
       RLM and sampling.
     - serious
     - Budget redone at 0.665 V: 20 to 27 mV for pad edges of 25 to 15 ps, less 2 to 4 mV.
       Pad edges under 15 ps at ss, and a 60 ohm termination as the next lever.
     - Lane ``eye_height`` row at every corner (39.2, 24.9 and 29.8 mV at tt, ss and ff).
       The ``model`` bench logs each eye at 1e-12 for every de-emphasis code with the
       neighbours' phase swept; code 2 is best at every corner.
   * - 5
     - With de-emphasis on during correction, the EQ segment puts 1001 under 1100 and moves
       the I-duty null by k/21 of the Q duty error, 2.7 ps at code 7.
     - serious
     - Correction forces de-emphasis off whatever its register holds.
     - cocotb case ``deemphasis_7`` (``logic`` bench): the codes with every de-emphasis
       register at 7 equal those at 0, and the bench checks that de-emphasis is off at every
       decision.
   * - 6
     - A strobe write from 63 to 0, or a carry passing through 0, can swallow a divider
       pulse and swap I with IB, and a sweep wider than one UI sees two partial eyes.
     - serious
     - One step per write, a strobe line that makes no runt on a one-step change, centring
       on the widest error-free window modulo one UI, and a checker realigned afterwards.
     - ``make strobe-writes`` at tt, ss and ff: codes 7, 15, 63 and 111 written to the next
       code and back at eight points of the period, 0 divider slips, 0 phase swaps, narrowest
       pulse 46.2 ps (schematic). The logic bench's training cases run the C++ firmware
       through a register shim: every STROBE write moves one code, and the firmware centres
       on the widest error-free window modulo one UI, with the UI measured from the sweep
       (chosen codes within 0.007 UI of the eye centre at tt, ss and ff, commit 956e22f,
       model with the RTL in Icarus).
   * - 7
     - A stuck comparator still ends every conversion in 42 cycles, so stuck-at-1 reads 1023,
       every difference is 0, and the FSM leaves 16 ps uncorrected or reports range errors.
     - minor
     - Results outside the codes that a 25 to 75 % pattern can give end the pin with a
       detector error.
     - cocotb cases ``stuck_low``, ``stuck_high`` and ``noisy`` (``logic`` bench): a
       detector error on all nine pins.
   * - 8
     - The model cannot place the receiver's decision instant, because the clock path from
       the CK pad to the slicers is about 100 ps at ss and a 5 % error is 5 ps of a 12.5 ps
       eye.
     - serious
     - The model reads that path per corner and strobe code, rising and falling, from the
       block runs.
     - The ``model`` bench's ``strobe`` run gives the CK pad to each slicer clock at five
       strobe codes, rising and falling. ``agree_height`` misses at ss and ff (47.3 and
       41.8 %), since the model places the decision instants earlier than the lane;
       ``agree_width`` is met at every corner.
   * - 9
     - Logic to serializer at 1.25 GHz: launch and load edges coincide within 32 ps, so a
       same-edge launch breaks hold, and nine dividers released at different times break
       setup.
     - serious
     - One reset retimed on the bench I clock releases every divider, the logic launches on
       the falling 1.25 GHz edge, and the flow constrains those outputs.
     - The flow constrains the words against the serializers' load edge and meets setup and
       hold at the slow and fast corners (``flow`` bench). The lane launches each word bit on
       the falling clk_word edge plus its port's delay from the routed logic and prints the
       margin to the load edge (row ``word_setup``: 97.0, 187.5 and 236.9 ps at ss, tt and
       ff, CI run of commit 2dc377c, schematic with the routed logic's delays). Every
       transmit divider takes one release, retimed in the cell ``reset_retime`` on the falling
       edge of clk_i and delayed so it reaches the dividers 73, 99 and 58 ps later at tt, ss
       and ff, about midway between two ck0 rising edges of every pin. The reset sweep (row
       ``reset_split``, two pins at delay codes 0 and 63 of trim 3, 41 releases across a clk_i
       period) splits none at tt, ss or ff, and the release lies at least 66.2 ps from any
       ck0 edge (``signoff sim`` at commit 17d377b, schematic). Before the fix each divider
       retimed the reset on its own ck0 and 6, 6 and 7 of 41 releases split
       (``doc/notes/reset-release-split.md``).
   * - 10
     - Only the common part of the rise/fall asymmetry cancels. The residual is
       (a0 - a1 - a2 + a3)/4, 1 ps for crossing skews of +1/-1/-1/+1 ps, and a six-step
       search can end a whole step off, 3.0 ps in all.
     - serious
     - Phase buffers matched within 0.3 ps, a seventh compare of codes c and c+1, a budget
       of 2.25 ps.
     - Lane ``skew`` row. The ``mismatch`` bench at tt (30 seeds) gives the skew left at
       the detector's null by the phase buffers and one mux4's slots, at most 0.35 ps, of
       which 0.18 ps is from the phase buffers. Their crossing skews differ by up to 0.58 ps,
       over the 0.3 ps budget in 14 of 30 seeds (listed as ``phase_buffer_matching``).
   * - 11
     - Taps 5.3 mV apart leave a threshold up to 2.6 mV off centre and RLM moves the centres
       2.2 mV, so a 16 mV eye leaves about 3 mV of overdrive against an 8 mV slicer budget.
     - serious
     - Slicer budgeted to resolve 3 mV in 80 ps at ss with the ladder's impedance and
       kickback. Thresholds at the tap nearest each eye centre.
     - Slicer bench at ss at the worst tap (see ``doc/datasheet.rst``). The lane sets its
       thresholds at the tap nearest each eye centre.
   * - 12
     - A full-swing MSB-only pattern reaches only level 2, and at 0.665 V the 0001 pattern
       averages 0.416 V, below an NMOS pair's easy reach.
     - minor
     - Patterns send symbols 0 and 3 only, and the comparator works from 0.38 to 0.62 V.
     - ``detector`` bench at ss: 0001 (0.417 V) and 1110 (0.582 V) convert to 644 and 900,
       and every applied offset is measured within 0.07 ps.
   * - 13
     - The slicer budget (8 - 2.6 - 2.2 mV) leaves about 0.2 mV for offset, yet an input
       pair's offset sigma is a few mV by the mismatch rule. A ladder code is shared by the
       four phases, so it cannot trim one slicer, and the lane runs without mismatch.
     - serious
     - Each slicer gets its own offset trim with a register and a start-up search, the
       residual offset enters the slicer budget, and the slicers join the mismatch bench.
     - The ``mismatch`` bench at tt gives 4.60, 3.64 and 7.43 mV sigma at 0.39, 0.52 and
       0.64 V for the trimmed cell at its mid code, and trimmed per seed the offset left is
       0.44 mV worst and 0.16 mV sigma over 30 seeds (commit d6611d0, schematic). The cocotb
       case ``slicer_trim`` trims slicers at plus and minus 4 sigma to within 0.05 mV and
       flags one beyond reach. The lanes run at the codes the model's search finds. The
       search through the ladder's calibration switches is not run in transistors
       (``slicer_offset_trim``).
   * - 14
     - The strobe sweep counts errors before the checker is realigned. A divider that starts
       in its other state shifts every decision two symbols, and an eye straddling the UI
       boundary shows only one partial window.
     - serious
     - The checker realigns at every strobe code before it counts, and the firmware cases
       include a divider started in its other state and an eye straddling code 0.
     - cocotb case ``checker_realign`` (``logic`` bench): with the received symbols two UI
       behind, 897 errors before the realign and none after it over 4,064 bits. The firmware
       realigns the checker at every strobe code before it counts: cases
       ``training_divider_shifted`` (symbols two UI off) and ``training_eye_at_code_0``
       (windows cut at codes 0 and 127) settle on codes 49 and 69 with 0 errors in 8,576
       bits (logic bench, commit 956e22f).

Review after the first lane
---------------------------

The first lane was read again as a whole: its netlists, the lane bench, the logs and waveforms of
a whole CI run on a clean clone, and one lane deck profiled with ngspice's ``rusage``. The
plan and the work that follows were then read afresh against the specification. Rows 15 to 29
below are the result. The plan was fixed for each, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The lane found its codes by reading the transmit pad's crossings in a transistor
       calibration run, then read skew and duty off the same crossings, so those rows could
       not fail and the detector, the FSM and the model were not in the loop.
     - serious
     - The codes come from the logic closed around the model. The calibration run is gone.
     - Lane at tt, ss and ff on ``lane_codes.json``, written from the logic's correction on
       the bench's own plant file. ``model_skew``, ``model_duty`` and ``model_status`` met at
       every corner (``model`` bench).
   * - 16
     - The lane cost 100 to 145 CPU seconds a simulated nanosecond, 79 % of it device load,
       and KLU gave only 1.2 times. Calibration and lane took about 55 CPU minutes a corner.
     - serious
     - Fewer device evaluations: no calibration run, a clock lane without serializers, about
       420 compared bits, the staircase on a short deck of its own.
     - Every bench logs its CPU seconds by step. The bench sources are tanh-edged B sources
       (no breakpoints), the decks use KLU, the warm-up word is gone, the staircase deck holds
       only the output stage, and the lane runs as two decks side by side. In the CI run of
       commit 3fb5585 the transistor lane took 1,306, 1,092 and 1,423 CPU s at tt, ss and ff
       (1,956, 1,755 and 2,228 before). In the CI run of commit 36d64dc the two decks and the
       staircase took 1,739, 1,360 and 1,789 CPU s, and the lane bench, now with its own
       block runs, logic and model (row 31), 2,721, 2,250 and 2,792 s
       (``doc/notes/lane-cpu-time.md``). In the CI run of commit 2dc377c the lane bench took
       1,882, 1,607 and 2,006 CPU s, its decks, clock deck and staircase 998 to 1,300 s of it.
   * - 17
     - ``delay_line``'s drawn capacitors were cut by ``0.15 fF * wscale``, so at wscale 2
       they went negative.
     - serious
     - A drawn capacitor takes the nominal wire. No other cell had the pattern.
     - ``dcdl`` at tt, ss and ff after the change: range 25.62, 26.88 and 26.00 ps, largest
       step 0.412, 0.430 and 0.421 ps (schematic). At wscale 2 the line is no longer
       monotonic (31 to 32 step -0.31 ps at tt), listed as ``delay_line_wire_load``.
   * - 18
     - The strobe line passes no 10 GHz clock from about code 80 at ss and spans 51 ps at ff.
     - serious
     - Every code must pass at every corner, with 60 ps at ff. More stages or a range trim.
     - ``make strobe-sweep`` over all 128 codes at tt, ss and ff (schematic): every code
       passes 10 GHz, the line spans 91.5, 115.3 and 78.0 ps, the largest ss step is 1.34 ps,
       and it is monotonic. Gate loads, 26 stages, seven thermometer segments.
   * - 19
     - RLM at ss read 0.865 on a four-UI staircase whose levels still droop through the
       channel's transient, against 0.988 in the driver bench.
     - serious
     - The staircase runs on its own short deck (the DQ transmitter's output stage, channel,
       termination), starting settled at level 0, with each level held 32 UI and its settling
       checked.
     - RLM from the staircase deck inside the lane bench: 0.981, 0.986 and 0.975 at tt, ss
       and ff (schematic, CI run of commit 3fb5585), against 0.978, 0.985 and 0.971 from the
       whole-slice deck on the same inputs, which took 236 to 264 CPU s a corner against 11 to
       13 (``doc/notes/staircase-output-stage.md``).
   * - 20
     - At ff the lane stopped at 3.0 ns with "Timestep too small" on ``clk_i``.
     - serious
     - The node name was misleading, because ngspice names the first node of the netlist
       that fails. The cause was the receive divider's write tails at its first write
       after reset, nodes of about 0.4 fF since the kit's cards carry no junction
       capacitance. Each now carries 0.5 fF. No tolerance or step was changed.
     - Whole lane deck at ff runs to 4.5 ns at strobe codes 32 and 64, where it stopped at
       0.48 and 0.88 ns before (``doc/notes/lane-ff-clock-node.md``). The lane bench at ff
       runs through with 0 of 416 bits in error (last CI run).
   * - 21
     - The neighbours switched aligned with the victim and de-emphasis was fixed at 2, so the
       rows were not taken at the worst aggressor phase.
     - serious
     - The model picks both, and the lane runs at its picks.
     - The model picks de-emphasis 2 at every corner and the neighbours 37.5 ps after the
       victim's boundaries; the lane runs at those picks at tt, ss and ff.
   * - 22
     - The serializer holds words on 1-fin dynamic nodes, and leakage is worst at fast and
       hot, a crossing that no locked corner has.
     - serious
     - The crossed corners run every block's short bench at fast and hot at low supply.
     - ``serializer_hold`` bench in the crossed-corner sweep (``make crossed``,
       schematic): at ff, 105 C and 0.665 V no bit of 192 is wrong and the worst held node
       drifts 17.5 mV in 325 ps, against 15.4 to 15.9 mV at tt, ss and ff. Recorded in
       *Crossed corners*.
   * - 23
     - The StrongARM's x nodes have no reset devices, and a 3 mV decision right after a large
       one of the other sign is not benched.
     - minor
     - A slicer bench case with the previous decision opposite.
     - x-node reset switches in the StrongARM. The slicer bench's memory run decides 3 mV
       right after 100 mV of either sign, 0 of 21 wrong at tt, ss and ff (commits a84a1e5 and
       145d00e, schematic).
   * - 24
     - Three lanes at the measured rate take 90 to 120 CPU minutes, and a planted fault on a
       lane row would double that.
     - serious
     - The CPU budget is set from the measured rate, and no planted fault sits on a lane row.
     - The CI runs of commits 3fb5585 and 336d6e6 took 29 and 34 minutes on 8 cores and
       132.4 and 141.1 CPU minutes for the same work, totals that ``.ci/run`` prints from every
       process it waited for. In the first, the lane took 70.9, the detector 26.9, the model
       13.0 and the mismatch bench 4.3. The detector's converter deck steps at 3 ps
       (``doc/notes/detector-time-step.md``), and the short benches start from nodesets and
       stop after their last edge (``doc/notes/short-bench-cpu.md``). No planted fault is built
       yet, and none is to sit on a lane row.
   * - 25
     - The forwarded clock's 10 GHz duty had no budget, and the model took its pad responses
       from the DQ, whose ck1 and ck3 carry 1.3 fF more.
     - serious
     - A clock-lane duty budget of 1.5 ps, modelled from the clock lane's own pad responses
       (``spice/ck_slice.sp``).
     - ``model.duty_error_pct`` includes the clock lane's 10 GHz duty (0.71, 0.92 and 0.75 %
       at tt, ss and ff, from its own ``ck_slice`` pad run, CI run of commit c60f100) and the
       lane's duty row is met at every corner.
   * - 26
     - The I/Q phase knob moves Q and QB together, so a plain search from Q 32 and QB 12 may
       ask for QB -4 and end an in-range pin with a range error.
     - serious
     - The search covers only the offsets that keep both codes in range, and a range error is
       raised only at the window's end.
     - cocotb case ``iq_window`` (``logic`` bench): dq2 starts at Q 32 and QB 12 and ends at
       31 and 11 with no range error.
   * - 27
     - No circuit fault could fail a model row, since correction time only shrinks when pins
       quit early and the 1e-12 row is a stretch.
     - serious
     - Binding model rows: residual skew and duty at the logic's codes for all nine pins, and
       STATUS errors.
     - ``model`` bench at tt, ss and ff: skew 0.26, 0.25 and 0.08 ps, duty 0.52, 0.94 and
       0.84 %, no STATUS errors. Planted fault ``slow_ib_complement`` (run by ``signoff run
       --release``): the DQ transmitter's IB phase buffer with a 4-fin ckb pull-down instead of
       48 makes the pad fall 13.6 ps after it rises at boundary 2 (0.9 ps clean), and at the
       logic's codes the model leaves 3.42, 4.46 and 2.69 ps of skew and 3.54, 5.04 and 2.60 %
       duty error at tt, ss and ff, against 0.006 ps and 0.68 % clean at tt (``model`` bench,
       schematic, commit eead4c2).
   * - 28
     - A detector cut off from the pad (switch stuck open, wrong pin select, held bus) reads
       near mid-scale, so the searches end at random in-range codes with STATUS clean.
     - serious
     - Per pin, 1110 less 0001 must read half the pad swing within 30 %, and the first step of
       each search must move by its expected size and sign.
     - cocotb cases ``held_bus`` (detector errors on all nine pins) and ``wrong_select``
       (detector error on dq3 alone), ``logic`` bench.
   * - 29
     - In the tt lane the four sampling clocks were spaced 47.2, 52.1, 45.9 and 54.7 ps, so
       the Q phases sample about 3.4 ps early and set the worst eye at ss.
     - serious
     - Find where it arises in the lane's own deck and hold the whole receive clock path's
       duty under 1 ps. The lane logs the spacing.
     - The lane logs the spacing at every corner: 51.3, 49.5, 50.3, 49.0 ps at tt, 48.8,
       52.6, 46.6, 51.9 ps at ss and 53.0, 47.7, 51.9, 47.4 ps at ff (CI run of commit
       3fb5585). The ``rxpath`` bench, fed as the lane's
       clock pad feeds the path, finds the error in the phase buffer's ckb under the divider's
       load (1.8 ps at ss), the clock receiver (-1.7 ps at ss) and the strobe line's stretch of
       the high time (up to 3.0 ps at ff); the path was 2.7 to 3.1 ps off at ss and ff. The
       duty trim and its search (row 37) take it out: in the CI run of commit 2dc377c the lanes
       log 50.2, 50.5, 49.2, 50.1 ps at tt, 51.0, 49.9, 50.1, 49.1 ps at ss and 49.3, 50.4,
       49.7, 50.6 ps at ff (schematic). The sensor's mismatch is not run
       (``receive_quadrature_coverage``).
   * - 30
     - The logic bench took 624 to 678 CPU s at tt, 315 to 323 s of it in ``wrong_select``,
       whose cocotb detector woke on every word of the pins sending PRBS. The model steps took
       112 to 128 CPU s a corner, about 40 s of them in idle OpenBLAS threads.
     - minor
     - The detector wakes on the selected pin's inputs alone (``detector_inputs`` in the
       bench top). The model and lane benches run one BLAS thread, and the statistical eye
       shares step values and transforms across codes, phases and symbols with its arithmetic
       unchanged.
     - Logic bench at tt: 308 CPU s against 624 under the same load (``wrong_select`` 48 s
       against 315). Model step 28, 35 and 35 CPU s at tt, ss and ff against 118, 128 and
       112, from the block runs of the CI run of commit b2a3c1b. Printed figures, case
       records, ``plant.json`` and ``model.json`` unchanged
       (``doc/notes/logic-bench-cpu.md``).
   * - 31
     - The model and lane benches shared their steps through a key-addressed store in the
       build folder, so the bench that read it held no plant or model files of its own and its
       CPU figure left the block runs out.
     - serious
     - The store, its key and its lock are gone. The lane bench takes the model bench's steps
       (block runs, plant file, the logic in Icarus, the model's picks) in its own run folder,
       two block runs at a time, and neither bench writes byte code or matplotlib's cache
       outside its run folder.
     - Lane bench at ff (commit 8f01ebc, schematic): its run folder holds its own block runs,
       ``plant.json``, ``logic/``, ``model.json`` and plots, and ``cpu_s`` 1,929.5 covers block
       runs 355, logic 33, model 28, staircase and lane 1,512 and measurement 2 CPU s. The model
       bench at ff made byte-identical ``model.json`` and ``plant.json`` in its own folder.
       ``tests/test_model_bench.py`` checks that a block run keeps to its folder and that the
       CPU figure counts children. With every step of its own, including the slicer, comparator, PRBS and receive clock runs, the lane bench took 2,721, 2,250 and 2,792 CPU s at tt, ss and ff in the CI run of commit 36d64dc, over the plan's 30 CPU minutes a corner (``lane_bench_cpu``), and the whole CI run 33 minutes on 8 cores. In the CI run of commit 2dc377c it took 1,882, 1,607 and 2,006 CPU s, still over at tt and ff, and the whole CI run 31 minutes.
   * - 32
     - The eye rows were read at the sampling clock's mid-swing crossing with ideal thresholds,
       but the StrongARM decides on the pad 1 to 5 ps later depending on its threshold. At ss
       16 of 416 bits were wrong while the rows read 20.7 mV and 0.49 UI.
     - serious
     - Each eye is read at its slicer's decision instant, the clock's crossing plus that
       slicer's aperture at its threshold, about the thresholds at the taps in use. The
       aperture comes from a slicer block run in the model bench's steps
       (``benches/model/aperture.sp``), and the model adds it to its decision instants before
       it picks the strobe and the thresholds. The lane logs each phase's and each eye's
       margin.
     - Apertures at ss 4.60, 3.19 and 1.41 ps at the low, middle and high taps, resolution
       under 1.5 mV (model bench, commit 65cc373, schematic; ``doc/notes/strongarm-aperture.md``).
       CI run of commit 2dc377c (schematic, trimmed slicers): 0 of 416 bits wrong at tt, ss
       and ff, eyes 37.5, 34.5 and 41.7 mV and 0.40, 0.38 and 0.39 UI at the decision instants.
       The model's eye at the lane's own instants splits each height agreement into a timing
       part (4.3, 4.5 and 4.2 %) and a waveform part (1.0, 6.6 and 5.3 %).
   * - 33
     - The model's receive transfer took the transmit pad step, which already holds the pad's
       RC, as a source behind 40 ohm and 150 fF: a 3 ps lead and a high-frequency boost,
       patched by shifting the receive grid by the block run's lag, which also moved the
       aggressors by 3 ps. The source was fixed at 40 ohm where the level table gives 31, 38
       and 47 ohm at ff, tt and ss, so the model was optimistic at ss.
     - serious
     - The transmitter is a Thevenin source behind the level table's resistance. The pad edge
       is divided by the pad transfer of that source into 150 fF and a matched 40 ohm line,
       then taken through the whole network. No grid shift, and the aggressors keep their own
       timing.
     - Unit tests: the source recovered from an RC pad step, and the receive pad against a
       closed form on a lossless line. Model bench (commits 416fe16, 4f08971 and 29fd625):
       the block run's receive pad follows the model by -0.78, -0.72 and -0.48 ps at ss, tt
       and ff, where it led by 3.00, 2.80 and 2.57 ps; code 0 receive-pad error 2.3, 3.0 and
       3.6 mV rms (``doc/notes/model-transmit-source.md``).
   * - 34
     - The statistical eye's far tail drew each slot's de-emphasis state independently of the
       symbol before, so the 1e-12 eye was pessimistic at every code above 0 and the
       de-emphasis pick leaned to low codes.
     - serious
     - The tail is summed from the oldest slot forward as two distributions, one for each MSB
       of the newest symbol, and each near pattern joins the half that matches its oldest
       symbol.
     - Unit tests: the tail against every sequence of a seven-slot tail at codes 0 and 2 (the
       old sum is 2.5 to 2.7 mV outside), and the eye against an enumerated worst case (the
       old sum is 9 mV low). Model bench at ss: the 1e-12 eye at code 2 is +1.2 mV with the
       tail sum alone, where it was -1.8 mV (``doc/notes/model-tail-states.md``).
   * - 35
     - The pad responses came from full-swing steps held 5 UI and the model was checked on the
       same steps, so no 1-UI pulse or one-level step was compared, and the ss transmitter
       does not settle within a UI.
     - serious
     - The ``dq_prbs`` block run sends 48 symbols of the lane's PRBS-7 at de-emphasis 2
       through the DQ transmitter, the coupled channel, the termination and the twelve
       slicers with their ladder and clocks. The model bench compares the model's transmit and
       receive pads with it at mid-symbol and logs rms and worst by step and the worst symbol
       pair.
     - Model bench log at tt, ss and ff (commits 076efcc and 4584398;
       ``doc/notes/model-prbs-check.md``). At ss, before the transmit source of row 33, the
       model over-stated each transmit step by about a tenth (receive pad 5.9 mV rms, 12.3 mV
       worst). In the CI run of commit 36d64dc, with the source of row 33, the transmit pad was still off 19.3 and 14.6 mV rms at ss and ff, because the model held each step at its settled level where the ff pad overshoots. The model now reads each step from the source behind the pad over 100 ps, and the transmit pad is off 2.5, 1.9 and 1.5 mV rms at ff, tt and ss and the receive pad 3.1, 3.1 and 3.7 mV rms (model bench, commit ce09a04). What is left is listed as ``model_transmit_settling``.
   * - 36
     - The model's decision instants came from the receive clock path driven by an exact 50 %
       clock against a fixed reference, interpolated between five strobe codes, with no slicer
       load or kickback on the receive pad.
     - serious
     - After the logic, the ``rx_clock`` block run drives seven receive clock paths from the
       clock lane's own receive pad (``ck_slice`` at the logic's codes and trim, pattern 1010),
       each receiver against the ladder's middle tap, at strobe codes about 2 ps apart around
       the strobe picked on the five-code table. The model takes the clock lane's receive edges
       and the path delays from it and picks only among the covered codes. The DQ receive pad
       carries the twelve slicers in ``dq_prbs``.
     - Model bench log of the codes covered, path delays and sampling-clock spacing
       (``doc/notes/model-receive-clock-run.md``). At ss in the CI run of commit 36d64dc the run covered codes 19 to 31 and the final pick was 23, the model's sampling clocks spaced 45.97, 52.85, 49.06 and 52.13 ps against the lane's 48.8, 53.1, 46.4 and 51.7 ps (I and IB swapped by the divider's start-up state, within 1.0 ps).
   * - 37
     - The divider writes I on ck and Q on ckb, so the I-to-Q spacing is the 10 GHz high time,
       and the forwarded clock's own 2 % duty allowance is 2 ps of receive quadrature.
     - serious
     - A receive clock duty trim ahead of the divider with its sensor after the divider, set
       by the receiver's calibration.
     - A 6-bit ``duty_trim`` between the strobe line and the phase buffer (steps 0.217 to
       0.222 ps at most, range 10.8 to 13.5 ps), set by the receive calibration's duty
       search. ``rxpath`` at 48, 50 and 52 % pad duty leaves 0.41, 0.47 and 0.13 ps after the
       search at tt, ss and ff (commit 90f5e2b, schematic). The lanes of the CI run carry the
       trim at the model's code.
   * - 38
     - The StrongARM has no x-node or tail reset, so its tail floats with the threshold and it
       decides on the pad 4.6 and 1.4 ps after its clock at the low and high taps at ss, and
       its untrimmed offset exceeds the half-eye.
     - serious
     - The aperture is characterised per threshold at every corner and used by the model and
       the lane (row 32). The x nodes are precharged in reset and each slicer has a 7-bit
       offset trim.
     - The trimmed cell decides 9.2, 7.1 and 5.9 ps (tt), 13.1, 10.1 and 8.6 ps (ss) and
       6.4, 4.9 and 4.0 ps (ff) after its clock at the low, middle and high taps in the
       model's aperture run, and the lanes decide every bit right at tt, ss and ff (lane
       bench at commits a84a1e5 and 1211569, schematic).
   * - 39
     - The clock lane's duty read as mean high time over mean period averages odd cycles
       against even.
     - serious
     - The duty row takes the clock lane's worst of its four half periods against 50 ps.
     - The lane's duty figure takes the clock lane's worst of its four 10 GHz half periods
       against 50 ps, in % of 100 ps, read over at least 16 periods of 200 ps (22 and 26 in
       decks a and b), and the model's duty row takes the same from the plant. Lane at tt, ss
       and ff: 1.32, 1.08 and 0.69 % for the clock lane, duty row 1.32, 1.08 and 0.88 %
       (``signoff sim`` at commit 6350176, schematic).
   * - 40
     - The delay line's trims 2 and 3 lie 1.44 to 1.52 apart against a usable window of 1.26.
     - serious
     - Trims no more than 1.17 apart at every corner (a third trim bit).
     - Eight trims 1.08 to 1.16 apart at tt, ss, ff and the five crossings. ``dcdl`` meets
       range, step and monotonic everywhere (ff, 105 C, 0.665 V: 26.24 ps and 0.428 ps; ff
       with R and C +20 %: 25.44 ps; ``benches/crossed.py --bench dcdl`` at commit 28c15eb,
       schematic). Both crossings are CI rows on the bench ``dcdl_crossed``.
   * - 41
     - The PRBS-15 checker seeded from the last 15 received bits, so all-zero data (PRBS off
       or a dead receiver) seeded the lock-up state and read clean.
     - serious
     - A zero seed is never lock. LOCKED is STATUS[2], and until lock every checked bit counts
       as an error.
     - Cocotb cases ``checker_dead_receiver`` and ``checker_prbs_off`` (LOCKED clear, 4,128
       errors in 4,128 bits) and ``checker_realign`` (1,856 errors before the realign, none
       in 3,968 bits after), ``logic`` bench at commit 3a2a5bf.
   * - 42
     - A range trim that aborted kept the best trim of the earlier tries, with no STATUS flag.
     - serious
     - Every abort clears the choice and puts back the TRIM held before the start. STATUS[3]
       flags a failed trim and STATUS[4] a trim outside 24 to 31.5 ps.
     - Cocotb cases ``trim_bad_conversion`` (STATUS 0xA, TRIM restored) and
       ``trim_outside_window`` (full scales of 22.5 and 34.3 ps on neighbouring trims,
       STATUS 0x12), and the stuck and held-bus cases, ``logic`` bench at commit 3a2a5bf.
   * - 43
     - The 625 MHz clock had no source and no defined phase to the word clock, receive words
       and the strobe code crossed clocks unsynchronised, and every flop took the reset.
     - serious
     - The 625 MHz clock is divided from the word clock in one flop inside the logic. Receive
       words enter through a two-entry elastic buffer on their own clock. Only control flops
       take the reset.
     - Cocotb cases ``receive_half_word_late`` and ``receive_clock_moving`` (1.5 ps a word
       over 128 words, no error in 8,832 bits), the reset test (no unknown output), and
       ``make rtl`` (698 flops with reset, 1,821 without; commit 3a2a5bf). Flow slack waits
       for the flow.
   * - 44
     - The nominal cases passed a search whose closing compare was inverted, and the directed
       checks ran outside CI.
     - serious
     - The nominal cases hold every knob within 0.75 of a code step of the plant's null
       (half a step and the detector's rounding and noise, ``doc/notes/logic-knob-limit.md``),
       the directed checks moved into the cocotb bench, and the range check looks at both
       window ends.
     - Nominal cases at tt, ss and ff: worst knob 0.49, 0.64 and 0.59 steps.
       ``tests/test_planted_logic_fault.py`` applies the inverted compare to a copy of the RTL,
       which ends 1.32, 1.64 and 1.26 steps off and fails. The same patch is the planted
       fault ``inverted_closing_compare`` of ``signoff run``: the ``logic`` bench fails 5 of
       21 cases on it (the three nominal cases, ``beyond_range`` and ``iq_window``), none
       clean (commit 031dc07). Cocotb case
       ``registers_and_reset``. No case reaches a single-offset search window.
   * - 45
     - Outside a correction a pin sent only PRBS or symbol 0, so firmware could send neither
       pad clocks nor a staircase.
     - minor
     - A PATTERN register per DQ pin (fixed symbol, PRBS-15, 1100, 0110, 1010, staircase).
     - Cocotb case ``pattern_register``.
   * - 46
     - The delay line's off loads hang on 1 Gohm bleed resistors and the divider carries
       0.5 fF for ngspice's step, with no silicon counterpart.
     - minor
     - Bleeds move into the benches as nodesets, and the datasheet states what the kit's cards
       leave out.
     - The bleeds are gone. Decks that take an operating point give the switch nodes ``.ic``,
       since nodesets alone do not converge, and the ``uic`` decks need nothing. The divider's
       0.5 fF is now the wire estimate of its two 22-fin tail nets. Covered by ``dcdl`` at
       every corner and crossing and ``rxdivider`` at tt, ss and ff (commit e24b631), and by
       the lanes of the CI run.
   * - 47
     - A receive duty trim run once at reset sees the clock lane before its correction, beyond
       the trim's range.
     - serious
     - The trim runs after the transmit correction and again at the chosen strobe code.
     - The firmware runs the search after the correction and again at the chosen strobe
       code, and not when the correction is skipped. Covered by the cocotb case
       ``receive_duty_sequence`` (the plant's best code at strobe 0 and at 120, 5 mV sensor
       offset), the firmware training cases and ``rxpath`` at strobe 0 and 127.
   * - 48
     - RC averages of ck and ckb match whatever the shift of ckb against ck.
     - serious
     - The sensor looks after the divider (I XOR Q against its complement, inputs swapped).
     - The sensor compares an I-to-Q pulse with a Q-to-IB pulse, each from one rising edge
       to the next and the second circuit a quarter period after the first, averaged at about
       3/4 VDD in the detector's low-pass, on the StrongARM with its inputs swapped, because
       an XOR reads the falling edges (``doc/notes/quadrature_sensor-falling-edges.md``).
       ``dutysensor``: null within 0.020 ps, 6.6 to 7.5 mV/ps, right sign in both orders at
       every corner (schematic). No mismatch run of the sensor.
   * - 49
     - The clock lane's three nulls leave T3 - T2 carrying the errors of all three.
     - serious
     - The clock lane's knobs null its half periods directly, worst half period budgeted at
       1.5 ps.
     - On the clock lane, knobs 1 and 2 move QB and Q alone and null 0010 against 0001 and
       1000 against 0100 with the a1 + a2 reading added, so every half period lands within
       three quarters of a step of 50 ps. The logic bench case ``clock_half_periods`` compares
       the new knobs with the DQ pins' knobs solved exactly on the same plant. Unequal fall
       asymmetries leave (a0 - a2)/4 and half of a0 + a3 - a1 - a2, 0.44 and 0.14 ps at the
       ss plant.
   * - 50
     - Trims spaced 1.25 apart reach 1.29 over the corners against a usable window of 1.21.
     - serious
     - Trims no more than 1.17 apart at every corner, and the rule picks the lowest trim
       reading 24.5 ps or more.
     - Neighbouring trims at most 1.16 apart. The logic and every bench take the lowest trim
       reading 24.5 ps or more, and STATUS[4] flags a kept trim under 24.5 or over 31.5 ps.
       Covered by the cocotb cases ``trim_rule_floor``, ``trim_outside_window`` and
       ``trim_short_line``, and ``dcdl`` at the locked and crossed corners.
   * - 51
     - A Gray-coded strobe code still passes distant codes (from 63 to 64 through 127, 95 and
       79), and plain flops at the line can split a carry between two clock edges.
     - serious
     - The code leaves the logic in binary, one step a cycle, and ``strobe_retime`` retimes it
       at the line: seven static master-slave flops on the receiver output, their clock halves
       matched within 0.6 ps so a carry is taken on one edge, each bit bypassing its flop in
       reset.
     - ``make strobe-writes`` at tt, ss and ff (commit 2047ec8, schematic): 7, 15, 63 and 111
       written to the next code and back, up and down at eight phases, with no slip, phase
       swap or split launch, narrowest pulse 46.94, 46.23 and 45.87 ps. ``make strobe-retime``
       splits 1 of 53 carries at ss (``strobe_retime_carry_gap``). Cocotb case
       ``registers_and_reset`` (the strobe code walks in steps of one).
   * - 52
     - With doubled estimated wires the receive divider stops at ss: its four outputs are nets
       between blocks, go from 1 fF to 2 fF, and its latch then flips 52 to 64 ps after ck,
       later than the 46 to 48 ps that ck is high, so it misses alternate edges.
     - serious
     - A layout budget of 1.25 fF on each divider output, with the sampling clock buffer
       placed at the divider (the divider holds at 1.25 fF and slips at 1.5 fF).
     - ``make wire-loads`` at commit 8790fce (schematic with doubled estimated wires, ss): no
       figure from the lane, model or strobe runs. Listed as ``receive_divider_wire_load``
       (``doc/notes/divider-doubled-wire.md``).
   * - 53
     - Training writes neither THRESHOLDS nor DEEMPHASIS. At reset the thresholds lie outside
       the receive eyes, and the ss eye misses 16 mV.
     - serious
     - The user writes both before training.
     - Lane picks, CI run of commit 2dc377c (``firmware/README.md``).
