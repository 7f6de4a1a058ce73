# Strobe retiming flops: a carry left on two clock edges

**Cause.** In the first `strobe_retime`, ckp came from two inverters after ck and ckn from a third
one behind it, so every pass gate's PMOS half switched 6 to 8 ps before its NMOS half. A rising
bit needs the PMOS half to pass its master, so it met a closed master earlier than a falling bit.
In a carry such as 63 to 64, bit 6 rises while bits 5 to 0 fall, and a write arriving between
the two closing times was taken by bits 5 to 0 on one edge and by bit 6 on the next. The strobe
bench's writes at tt (`benches/strobe.py writes`, commit 768c46d, schematic) found this in 8 of
its 64 writes, 2 on each code pair, with the bits 88 to 89 ps apart. For one period the line saw
0 or 127 on the way from 63 to 64. The control filters took it without a slip or a phase swap,
and the narrowest pulse was 46.1 ps.

**Fix.** ckp now reaches the pass gates through an always-on 2-fin pass gate and ckn through a
6-fin inverter of the same delay, both after a 6-fin stage. The two halves of every pass gate
switch within 0.6 ps of each other at tt, ss and ff. The retime bench writes the 63-to-64 carry
back and forth at advances 1 ps apart across the clock edge, with bit 6 always moving against the
others. No change splits at tt, and one does at ss, 14.7 ps after the edge, so the window left
is about 1 ps wide. A write can still land in it, because the code arrives at any phase, and the
line then sees the distant code for one period as above.

**Run.** With the fix, `make strobe-writes` (commit 2047ec8, schematic) writes 7, 15, 63 and 111
to the next code and back, up and down at eight points of the period each, and finds no split
launch at tt, ss or ff. `make strobe-retime` finds the 1 ps gap at ss only.
