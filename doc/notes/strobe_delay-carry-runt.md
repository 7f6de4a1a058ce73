# Strobe carry swallowed a clock pulse at ss

**Cause.** The load switches took their gates straight from the code pins. An open switch leaves
its capacitor plate floating, and the plate follows the stage output up to several hundred mV.
On the 64-to-63 carry six bits turn on at once, each plate is pulled to ground in a few
picoseconds, and the charge dips every high stage output at the same moment. At ss one step
placed 18.75 ps into the clock period made a runt, the divider missed an edge, and all four
slicer clocks moved by one 10 GHz period.

**Fix.** Each code pin now reaches its switches through a 200 kohm and 2 fF filter (400 ps).
The plates discharge over several periods, and because an NMOS switch turns on below mid-swing
and turns off only near ground, the new loads connect before the old ones leave. The delay
then only grows during a carry and settles back slowly, so no pulse can shrink toward a runt.

**Run.** Step bench (`benches/strobe.py step`) at ss, code 63 and 64 alternated 16 times, each
change 6.25 ps later in the clock period than the one before: 4 slipped periods before the fix,
none after.
