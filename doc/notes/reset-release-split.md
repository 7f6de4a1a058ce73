# Reset release: two pins' dividers can start a ck0 cycle apart

**Symptom.** The first reset sweep (`make reset-sweep`, `benches/reset_sweep.py`, schematic,
the deck and script of commit ef6d55e) released one reset every 5 ps across a 200 ps ck0 period
into two transmit clock dividers whose clocks lay 27 ps apart, the delay line's widest range at
its picked trim (pin a at delay code 0, pin b at the top of its range). Each divider was loaded by
its pin's two serializers and the logic's clock pins. For most release times both dividers
started on the same ck0 cycle, but in a window of the period pin a took the release one ck0
cycle after pin b, so their 1.25 GHz clocks started 200 ps apart less the lag:

| corner | releases that split, of 41 | release times that split (ps) |
|---|---|---|
| tt | 6 | 300, 305, 485 to 500 |
| ss | 6 | 300, 480 to 500 |
| ff | 7 | 300 to 310, 485 to 500 |

Pin a's ck0 rose at 300 and 500 ps and pin b's at 327 and 527 ps, so the window ran from a
little before pin a's rising edge to a little before pin b's, about 25 to 35 ps of every 200 ps.

**Cause.** Each `clock_divider` retimed the common reset on its own ck0, which its pin's delay
code moves by up to 27 ps. A release that reached the dividers after pin a's capture edge but
before pin b's was taken by b on this cycle and by a on the next. The plan's release, one reset
retimed once on the bench I clock for every divider, was not what the cells did.

**Effect.** The logic launches every pin's words on the clock lane's clk_word, and each pin's
serializers load on their own divider's edge. A pin whose divider ran a ck0 cycle early would
load its words 200 ps sooner, more than the word setup margin (95.8 ps at ss, CI run of commit
5ae188c), so about one release in seven would have corrupted that pin's words until the next
reset.

**Fix.** The release is now retimed once, in a cell of its own (`reset_retime`), on clk_i as it
enters the IP, and that one net runs to the nine dividers, which still take it on their own ck0.
Every pin's ck0 rises 46 to 124 ps after clk_i, by trim, code and corner, so clk_i's falling
edge (108 ps after its rise at 54 % duty) lies among them rather than 100 ps away. We therefore
delay the cell's output by two slow stages, and it releases 73, 99 and 58 ps after clk_i falls
at tt, ss and ff, roughly midway between two ck0 rising edges. (Both sets of figures were run by
hand on the schematic of commit 17d377b: the delay line and phase buffer alone at every trim
and codes 0 and 63 into 11 fF, and the retiming cell alone into 11 fF, each behind clk_i's 50 ohm
source and 10 fF of route.) Three latches retime
it: the first, open while clk_i is low, is static and regenerates for the half period before
the second closes, because the reset is asynchronous to clk_i. The third opens on the falling
edge. The reset still asserts at once, with or without clk_i, and deasserts only through the
latches.

The retiming adds one ck0 cycle between a release and the dividers, so the lane, model and
staircase decks now release the reset at 0.25 ns instead of 0.45 ns, and the dividers still
leave reset near 0.55 ns. Run by hand at the lane's default codes and 54 % duty, the lane's clock
deck puts clk_word's first falling edge at 1100.2, 1128.7 and 1083.3 ps at tt, ss and ff both at
commit 0824d8e and at commit 17d377b, within 0.03 ps, with the DQ's load edge 402 ps later. The
receive slice still takes the bench's reset directly, now at 0.25 ns. The dividers' own edges
at power-up (clk_word falls near 0.3 ns) lie after that release, so the lane reads its word
clocks from 0.45 ns on.

**Check.** The reset sweep now drives clk_i (50 ohm, 10 fF of route) through two delay lines
and phase buffers, pin a at code 0 and pin b at code 63 of trim 3 of the two-bit trim, its widest
range, into the retiming cell, its route and the other seven dividers' reset inputs. Each
pin's serializers and muxes are capacitors of their clock-gate load, since the serializers would
need three more delay lines a pin. Run at commit 17d377b with `signoff sim signoff/akapam.toml
reset_sweep --corner C`, as `make reset-sweep` runs it (schematic):

| corner | releases that split, of 41 | largest offset (ps) | release to the nearest ck0 edge (ps) | pin b's lag (ps) | CPU s |
|---|---|---|---|---|---|
| tt | 0 | 3.4 | 78.6 | 38.8 | 97 |
| ss | 0 | 4.9 | 66.2 | 55.6 | 89 |
| ff | 0 | 2.5 | 84.6 | 25.9 | 106 |

The delay line then took its three-bit trim (merge of that work, schematic), and trim 7 at ss
distorts the duty at code 63 (ck0 high for 160 of 200 ps), which the rule never picks. The
sweep now sets one trim above the rule's pick at each corner (4, 1 and 7 at tt, ss and ff,
against picks of 3, 0 and 7 in the `dcdl` bench), so pin b at code 63 still lies past any
picked range. Rerun with `signoff sim signoff/akapam.toml reset_sweep --corner C` on that tree:

| corner | trim | releases that split, of 41 | largest offset (ps) | release to the nearest ck0 edge (ps) | pin b's lag (ps) | CPU s |
|---|---|---|---|---|---|---|
| tt | 4 | 0 | 1.9 | 80.2 | 28.8 | 103 |
| ss | 1 | 0 | 1.2 | 63.3 | 32.0 | 97 |
| ff | 7 | 0 | 2.3 | 84.8 | 26.5 | 110 |

With both dividers' reset inputs moved back to the bench's reset by hand (same commit, tt), the
sweep splits 8 of 41 releases, from 345 to 380 ps, where pin a's ck0 rises at 360 ps and pin
b's at 399 ps, so the bench still sees the fault. The lane at tt (`signoff sim
signoff/akapam.toml lane --corner tt`, commit 7fac703, schematic) decides all 416 bits right,
and its clock deck puts clk_word at 1112.9 ps with a word setup margin of 184.4 ps (184.3 ps in
the CI run of commit 5ae188c). At 89 to 106 CPU s a corner it now runs in CI
under the row `reset_split` (no split release).
