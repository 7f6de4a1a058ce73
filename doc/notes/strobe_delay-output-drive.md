# strobe_delay: output too weak for the phase buffer

The first receive clock path ran with two inverters standing in for the phase buffer. With the
real `phase_buffer` behind it, the strobe line's 4-fin output stage could not move the buffer's
input (56 fins of inverter and pass gate, which also sees the 48-fin ckb driver through the pass
gate), and the node sat near 0.3 V at 10 GHz.

Fix: the output stage now has 3 and 12 fins, the drive the transmit delay line gives the same
buffer. The lane bench's table deck (tt) shows the strobe output toggling at every code.
