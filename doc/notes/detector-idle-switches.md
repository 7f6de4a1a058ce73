# Detector testbench: idle pad switches missing from the bus

**Cause.** The eight idle pins' switches were written as one `detector_switch` instance with
`m=8`. An AC run of the bus with that instance read 0.271 fF for `m=1` and `m=8` alike, so
ngspice applied no multiplier to the subcircuit's devices and the bus carried one idle switch,
about 1.75 fF short. The runs before the fix (tt, ss and ff, errors 0.078, 0.164 and 0.126 ps)
are therefore slightly optimistic on the bus load.

**Fix.** One idle switch stays a transistor instance and the other seven are 1.75 fF on the
bus, 0.25 fF each, the off-state load that the driver testbench gives for the pad side of the
symmetric gate. Eight more instances would have added 28 devices to a deck whose time is
nearly all device evaluation.

**Run.** One-off AC run of a switch on the bus at tt (0.27 fF with `m=1` and `m=8`), then the
`detector` testbench at tt, ss and ff.
