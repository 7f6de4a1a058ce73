* slicer offset against trim code: one StrongARM, pad-side input behind 40 ohm, threshold behind the ladder
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The threshold (.param threshold), the code stride (.csparam stride: 1 for every code, 64 for
* codes 0, 64 and 127) and the clock cycles before the judged one (.csparam cycles) come from
* benches/slicer.py, which writes this file into the run folder.
.include slicer_trim_stimulus.sp

Vdd vdd 0 {vdd}
.csparam supply={vdd}

* clock, 5 GHz behind 100 ohm
Vclock clock_source 0 pulse(0 {vdd} 20p 12p 12p 88p 200p)
Rclock clock_source clk 100
Cw_clk clk 0 {1e-15*wscale}

* pad: threshold plus the trial difference, behind 40 ohm
Vcommon common 0 {threshold}
Vdiff pad_source common 0
Rpad pad_source pad 40
Cpad pad 0 150f
Cw_pad pad 0 {1e-15*wscale}

* threshold: the ladder's switch tree and decoupling
Vref ref_source 0 {threshold}
Rref ref_source ref {100e3*rscale}
Cref ref 0 {4e-12*cscale}
Cw_ref ref 0 {1e-15*wscale}

* trim bits, static
Vt6 t6 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* slicer into its latch
Xslicer pad ref clk t6 t5 t4 t3 t2 t1 t0 outp outn vdd 0 strongarm
Xlatch outp outn q qb vdd 0 sr_latch
Cw_outp outp 0 {1e-15*wscale}
Cw_outn outn 0 {1e-15*wscale}
Cw_q q 0 {1e-15*wscale+1e-15}
Cw_qb qb 0 {1e-15*wscale+1e-15}

.control
set num_threads=1
* Each code bisects the pad difference at which the decision flips. A run starts from the reset
* state and judges the decision of its last cycle, so a trip point judged after some cycles
* also shows any charge that one decision leaves for the next. A code searches +-50 mV, except in a full table, where every code after the
* first searches from 0.4 mV above to 1.6 mV below the code before: the offset falls by about
* 0.3 to 0.8 mV a code.
let stop = 100e-12 + 200e-12 * cycles
let code = 0
let low = -0.05
let high = 0.05
let rounds = 12
while code < 128
  let bits = code
  let b6 = floor(bits / 64)
  let bits = bits - 64 * b6
  let b5 = floor(bits / 32)
  let bits = bits - 32 * b5
  let b4 = floor(bits / 16)
  let bits = bits - 16 * b4
  let b3 = floor(bits / 8)
  let bits = bits - 8 * b3
  let b2 = floor(bits / 4)
  let bits = bits - 4 * b2
  let b1 = floor(bits / 2)
  let b0 = bits - 2 * b1
  let level = b6 * supply
  alter vt6 dc = $&level
  let level = b5 * supply
  alter vt5 dc = $&level
  let level = b4 * supply
  alter vt4 dc = $&level
  let level = b3 * supply
  alter vt3 dc = $&level
  let level = b2 * supply
  alter vt2 dc = $&level
  let level = b1 * supply
  alter vt1 dc = $&level
  let level = b0 * supply
  alter vt0 dc = $&level
  let round = 0
  while round < rounds
    let middle = (low + high) / 2
    alter vdiff dc = $&middle
    tran 1p $&stop 0 1p
    let last = length(time) - 1
    let sign = v(outp)[last] - v(outn)[last]
    setplot const
    if tran1.sign > 0
      let high = middle
    else
      let low = middle
    end
    destroy all
    let round = round + 1
  end
  let trip = (low + high) / 2
  echo "trim_code $&code trip $&trip"
  if stride > 1
    let low = -0.05
    let high = 0.05
    let code = code + stride
    if code > 127
      if code < 127 + stride
        let code = 127
      end
    end
  else
    let low = trip - 0.0016
    let high = trip + 0.0004
    let rounds = 7
    let code = code + 1
  end
end
rusage all
quit
.endc
.end
