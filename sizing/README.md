# Sizing tables

Every device in the lane is `nmos_lvt` or `pmos_lvt` at L = 20 nm, sized by its fin count. The
tables in `tables/` give what one fin, one inverter or one NAND does at each corner, so a
block can be sized by hand and its size comments can cite a figure. They are written by

```
python3 sizing/characterise.py
```

which runs plain ngspice (one thread a run, four runs at once by default, `--jobs` to change
it) in `build/sizing/`, one folder a run with its deck, log and waveforms. It takes under a
minute of wall time on four cores. It exits non-zero when a run fails, its log reports an
error, or a measurement finds no edge. The CSV files are generated, so they are never edited
by hand. Their first line says so.

## Tables

| file | cited as | contents |
|---|---|---|
| `gmid_nmos.csv`, `gmid_pmos.csv` | gm/ID table | one fin at tt, \|VDS\| of 0.35 V and 0.70 V, \|VGS\| from 0 to 0.70 V in 10 mV steps |
| `ron.csv` | ron table | on-resistance per fin at \|VDS\| = 50 mV and \|VGS\| = VDD, both devices, tt, ss and ff |
| `inverter.csv` | inverter table | inverters of 1, 2, 4 and 8 fins (N and P equal) at tt, ss and ff |
| `nand.csv` | NAND table | NAND2 and NAND3 of 2-fin devices at tt, every input |

The corners are tt (0.70 V, 25 C), ss (0.665 V, 105 C) and ff (0.735 V, -10 C), with the kit's
`7nm_TT.pm`, `7nm_SS.pm` and `7nm_FF.pm`. PMOS figures are magnitudes.

A size comment names the table and the figure it used, for example
`* 4 fins: 2.8 ps/fF rise into the pre-driver (inverter table, tt)` or
`* 8 fins: 0.94 kohm at ss (ron table)`.

### gm/ID table

| column | meaning |
|---|---|
| `vds_v`, `vgs_v` | bias magnitudes |
| `id_per_fin_ua` | drain current |
| `gm_per_fin_us` | dID/dVGS, from a 1 mV sweep |
| `gm_over_id_per_v` | gm/ID |
| `gds_per_fin_us` | dID/dVDS, from VDS +-5 mV |
| `cgg_per_fin_af` | total gate capacitance from the model (intrinsic, overlap and fringe) |
| `ft_ghz` | gm / (2 pi Cgg) |

The script checks the numeric gm against the model's own gm wherever ID is above 100 nA and
stops if they differ by more than 5 %.

### Ron table

`ron_per_fin_ohm` is VDS / ID of a 1-fin device times one fin. `ron_per_fin_from_8_fins_ohm`
repeats the figure on an 8-fin device (times eight). The two agree, because the model scales
exactly with `nfin`, so a leg of n fins has ron per fin / n.

### Inverter table

The device under test is driven by two inverters of its own size, each loaded to fanout 4, so
its input edge is an FO4 edge. Delays are taken between 50 % points. Rise and fall refer to the
output.

| column | meaning |
|---|---|
| `cin_ff` | input capacitance, the charge drawn through the input on a full swing over VDD, measured in the FO4 chain (Miller charge included) |
| `intrinsic_rise_ps`, `intrinsic_fall_ps` | delay with nothing on the output but the inverter's own drains |
| `per_ff_rise_ps`, `per_ff_fall_ps` | slope of delay against an added load capacitor of 0 to 2 fF per fin |
| `fo4_rise_ps`, `fo4_fall_ps`, `fo4_ps` | delay of a stage in a chain where every stage drives four copies of itself, and their mean |
| `balanced_p_to_n` | rise slope over fall slope, the P/N fin ratio that equalises the pull-up and pull-down strength |

A delay estimate is the intrinsic delay plus the slope times the load. For example a 4-fin
inverter into 2 fF at tt rises in about 1.7 + 2 x 2.8 = 7.3 ps. Because the model scales with
`nfin`, the rows at 1 to 8 fins are the same inverter scaled, and the table can be used for any
fin count by scaling Cin up and the slopes down.

### NAND table

`input` 1 is the NMOS next to the output and the highest number is the one next to vss. The
other inputs are held at VDD. The columns mean the same as in the inverter table, with Cin
measured at a 1 fF load. The input next to vss has the longest intrinsic delay, because the
stack nodes above it must be discharged along with the output.

## Using gm/ID

gm/ID says how efficiently a device turns current into transconductance. It is near 1/(n UT)
(about 37 /V here) in weak inversion and falls towards 2 to 3 /V in strong inversion, where the
device is fast (high fT) but current-hungry. We pick gm/ID from the trade-off a block needs,
then read the current per fin at that gm/ID from the table and divide.

For example, a comparator input pair that needs 300 uS per side at gm/ID of about 10 /V
takes 29 uA. At |VDS| = 0.35 V the NMOS reaches 10.3 /V at 0.38 V with 8.4 uA per fin, so
four fins carry it with a little margin. The same row gives gds of 3.0 uS per fin (an intrinsic
gain near 29) and Cgg of 44 aF per fin for the kickback and load estimate.

## Limits

The tables hold bare devices and gates. No wire capacitance is included, so a block adds its
own 0.15 fF per internal net and 1 fF per net between blocks as load, using the delay per fF.
Mismatch is not characterised here.
