# Akapam training firmware

The firmware trains the slice through the logic's registers and nothing else. It takes the
logic out of reset as it finds it, runs the per-pin correction and the receiver's calibration
(the receive clock's duty, then the slicer offsets), sweeps the strobe line with the PRBS-15
checker on dq0, settles on the centre of the widest error-free window, and reads back what it
left. Everything it needs from the hardware is in `RegisterAccess`
(`register_access.hpp`): 32-bit reads and writes, a wait of some nanoseconds, and a report line
for whoever runs it. The register map is in `registers.hpp`, as the logic's register table gives
it.

`make firmware` (part of `make build`) compiles it with g++ as C++17 with `-O2 -Wall -Wextra
-Wpedantic -Werror` into `build/firmware/akapam_firmware`, along with `window_probe`, the window
search on its own for the tests.

## Before training

The firmware writes neither THRESHOLDS nor DEEMPHASIS, so both must be written before it runs.
Their reset values do not make a working lane. The reset thresholds (taps 11, 32 and 53) are
the midpoints of the transmit levels, but the channel draws the received PRBS levels in towards
their mean, so the low and high thresholds lie outside the receive eyes at every corner. No
strobe code is then free of errors, the sweep finds no window and training ends in an error.
An earlier tt lane run (schematic) at these taps decided 76 of 416 bits wrong
(`doc/notes/lane-interim-thresholds.md`). With DEEMPHASIS at 0 on every pin the ss eye at the
slicer input misses the specification's 16 mV.

The lane runs at the settings below, which the model bench picks at each corner (transistor
lane, schematic, CI run of commit 2dc377c, 0 of 416 bits wrong at each corner). The model
gives the eight DQ pins one eye, so each register value writes one de-emphasis code to every
pin. No single setting has been run at all three corners.

| corner | thresholds (low, mid, high) | THRESHOLDS | de-emphasis | DEEMPHASIS |
|---|---|---|---|---|
| tt | 20, 34, 47 | 0x002F2214 | 2 | 0x00492492 |
| ss | 19, 33, 46 | 0x002E2113 | 3 | 0x006DB6DB |
| ff | 22, 35, 48 | 0x00302316 | 2 | 0x00492492 |

## Sequence

| step | what the firmware does |
|---|---|
| start | reads STATUS (a running correction is an error and training stops there), writes CTRL to 0, reads STROBE and walks it to code 0 |
| correction | writes CTRL[0], then waits 1 us and reads STATUS, up to 500 times, until busy falls; done must then be set. Reads CYCLES, reports the trim flags of STATUS and every range, detector or time-out error in PIN_ERRORS. A pin with an error keeps its codes, and training goes on |
| duty search | after a correction only: sets CTRL[6] with CTRL[1], [2] and [4] as read, then waits 1 us and reads DUTY_TRIM, up to 20 times, until its bit 8 falls; reports the code, and STATUS[6] as an error |
| slicer trim | after each duty search, or once after the start step when the correction is skipped: sets CTRL[5] with CTRL[1], [2] and [4] as read, then waits 1 us and reads STATUS, up to 40 times, until bit 5 is set; reads the twelve SLICER_TRIM registers and reports their codes, and each range error (bit 7) as an error |
| sweep | turns PRBS on (CTRL[1]) and counts errors at every strobe code from 0 to 127 |
| chosen code | walks the strobe back to the chosen code, runs the duty search and the slicer trim again there if the correction ran, then counts 8,192 bits, which must be free of errors |
| read-back | reads the four codes of all nine pins, TRIM, STROBE, STATUS, PIN_ERRORS, ERROR_COUNT and BITS_CHECKED, and reports them |

A calibration that does not finish within its polls is an error and ends training before the
sweep. A slicer with a range error keeps the code at the end of the trim that the search ran
into, as a pin with a range error keeps its codes, and training goes on with it. Each slicer trim
reports its own range errors, so a slicer beyond reach counts as two errors in a training with a
correction.

The slicer trim takes 3 x (2,048 + 9 x 25 + 5) cycles of 1.6 ns, about 11 us, most of it spent
waiting for the pad to settle at each threshold. With the 1 us polls it adds 11 to 12 us a run.

When the correction is skipped, the duty search is skipped too, because the clock lane's duty is
not known. The slicer trim still runs, once, since a slicer's offset is measured with its input
joined to its own threshold and depends on neither the clock lane nor the strobe code. Only the
duty trim, which sets the clock the slicers decide on, would call for a second run, and without
a duty search DUTY_TRIM keeps its value.

The strobe only ever moves one code a write, in the start step, in the sweep and on the way back.
A write that jumps can swallow a divider pulse and swap I with IB. Every limit is a count of
polls, waits or codes, so a run takes the same steps whatever the host's speed.

At each strobe code the sweep writes STROBE one step on and waits 4 ns for the line, then writes
CTRL with PRBS, the checker enabled and a realign in one write. The realign must come at every
code, because a code that moves the sampling instant across a UI boundary shifts the received
symbols by one, and a receive divider started in its other state shifts them by two. The
checker's prediction only advances while it is enabled, so the enable goes with the realign.
After the bits have arrived (512 bits take 12.8 ns) and 8 ns for the realign's three words, a
second CTRL write stops the counting, and after 10 ns more, for the last word to reach the
counters, ERROR_COUNT and BITS_CHECKED are read. A code is error-free when it shows no error in
at least 512 bits, and fewer bits than that is an error of the sweep.

512 bits a code is enough to tell open from closed in simulation, where a closed code decides
about one bit in four wrong, so it reads clean with a chance of about 1e-64. On silicon, codes
near an eye edge fail far more rarely, and `--bits` sets a larger count there.

## Window search

`choose_window` (`window.cpp`) takes the 128 results and returns the code to settle on.

The strobe line spans 78 to 115 ps from ff to ss, 1.6 to 2.3 UI, so the same eye shows up again
one UI further on. The sweep therefore sees whole windows and windows cut by code 0 or code 127.
A cut window has no centre of its own, so it is never centred on. Its eye is the same as the
window one UI away, which is either seen whole or, on a line shorter than one UI plus the
window, is the cut window at the other end, and then the two are joined into one window that
runs below code 0.

The UI in codes is measured from the sweep itself, as the mean distance between successive
rising edges and between successive falling edges of the windows. The line's step moves from
0.61 ps at ff to 0.91 ps at ss (55 to 82 codes a UI), and the firmware does not know its corner.
A UI taken from the nominal step could therefore be 15 codes off and would place a joined
window's centre up to 7 codes off. When any of those distances differs from the mean by more
than a quarter of it, the sweep is not periodic and the search reports an error. Only a sweep
without two like edges falls back to the nominal UI (50 ps over the tt step of 0.72 ps, 69.4
codes). With the line's present range and the lane's eye widths that happens only when one window
lies wholly inside the sweep, and then the UI is not needed.

Among the whole windows and a joined one, the widest wins. Between equally wide windows, the
one whose centre is nearer the middle of the line wins, since it leaves the most codes on both
sides for the eye to drift with voltage and temperature, and then the lower one. The centre of
an even window is the lower of its two middle codes. A joined window is centred on whichever of
its copies lies on the line nearer the middle. No error-free code, every code error-free (the
eye never closed, so the checker is not working), no whole or joined window, and a centre that
did not check error-free are errors.

In the logic bench's tt case, for example, the sweep found codes 35 to 63 and 104 to 127 free
of errors. The second window is cut at 127, the rising edges lie 69 codes apart, and the firmware
settled on code 49, 0.42 UI wide.

## Register shim protocol

The firmware sends one request a line on stdout and reads one answer a line on stdin. Its log
goes to stderr.

| request | answer |
|---|---|
| `read 0x014` | `ok 0x00000031` |
| `write 0x014 0x00000031` | `ok` |
| `wait 1000` (ns) | `ok` |
| `report KEY VALUE ...` | none |
| `done ERRORS` | none, and the firmware exits |

`error TEXT` answers a failed access (for example a `pslverr`). That and an answer the firmware
can't read stop it with exit status 3 and no `done`. Otherwise it exits with 0 when it reported
no error and 1 when it did, and 2 for a bad option.

| report | meaning |
|---|---|
| `error TEXT` | one error, in words |
| `pin_error PIN KIND` | a pin's range, detector or time-out error (`dq0` to `dq7`, `ck`) |
| `trim_flag failed`, `trim_flag outside_window` | STATUS[3] or STATUS[4] after the correction |
| `correction_cycles N` | CYCLES |
| `window LOW HIGH WIDTH UI SOURCE KIND` | the chosen window in codes, the UI in codes, `measured` or `nominal`, `whole` or `joined` |
| `chosen CODE` | the strobe code settled on |
| `duty_trim corrected CODE`, `duty_trim chosen CODE` | DUTY_TRIM after the search that follows the correction and the one at the chosen code |
| `duty_flag at_limit` | STATUS[6] after a duty search |
| `slicer_trim WHEN C0 ... C11` | the twelve SLICER_TRIM codes (slicer s = 3 x phase + threshold) after the trim that follows the duty search `corrected` or `chosen`, or the one at `start` |
| `slicer_error WHEN SLICER` | a slicer whose trim ended with a range error |
| `code PIN I Q IB QB` | the pin's codes as read back |
| `trim`, `strobe`, `status`, `pin_errors` | the registers as read back |
| `final_count ERRORS BITS` | the checker at the chosen code |

| option | default | use |
|---|---|---|
| `--bits N` | 512 | bits counted at each code of the sweep |
| `--final-bits N` | 8192 | bits counted at the chosen code |
| `--polls N`, `--poll-ns N` | 500, 1000 | polls of STATUS during the correction and the wait before each |
| `--skip-correction` | | sweep and read-back only, keeping the transmit codes |
| `--trace-codes` | | reads all 36 codes at every poll of the correction and the twelve slicer trims at every poll of the slicer trim, for the training trace |

`tb/firmware_shim.py` is the shim in the cocotb bench, and `tests/test_firmware.py` runs the
firmware against a small fake of the register map.
