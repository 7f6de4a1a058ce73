# Delay line: one loaded node collapses the clock at ss

## Cause
The first draft put all switched loads, with the trim capacitors behind series switches, on one
node. A switched-load step adds delay and about three times as much edge time. At ss with the
largest trim and code 63 the added delay reached about 50 ps, the node no longer settled in a
half period, and the clock collapsed (delay 270 ps, missing edges). The series trim switches also
delivered only about 44 % of their drawn capacitance.

## Fix
The bank is split over two stages of opposite polarity, each with the full binary bank, so each
node carries half the delay and both clock edges move equally. The 24 trim switches this would
need did not fit the device count, so the trim now sets the shared head and foot resistance of
the two loaded stages, which scales the delay of every unit load in the same way.

## Run
Plain ngspice sweep at ss, trims 0 and 3, codes 0, 31, 32 and 63.
