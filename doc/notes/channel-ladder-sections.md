# Channel: a short RLGC ladder disperses the pulse

## Cause
The first ladder had 30 to 40 plain RLGC sections, each with its own skin and dielectric
branches. The phase error of a lumped LC ladder grows with the cube of frequency, so with 4 to 5 ps
of delay a section the pulse's leading edge came out early and the pulse error against the
inverse FFT of the lines' S21 was 10 to 13 %. Eighty sections still left 2 to 2.7 %, too close to
the 3 % limit once ngspice's own time step is added.

## Fix
The delay is carried by 120 LC sections (1.3 ps each, coupled through K and mutual capacitors),
and the skin and dielectric branches sit at 20 loss stations, one in the middle of every six
sections. A station carries only 0.3 dB, so lumping the loss costs little, and the element count
of `channel3` stays at 2,706 instead of over 8,000 with branches in every section.

## Run
Ladder against the lines in `channel/generate.py --check` (pulse error 1.03 %), and the `channel`
bench at tt: `pulse_error_pct` = 1.047.
