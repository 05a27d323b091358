* comp_trim: trim step and range of the comparator, without mismatch
* =============================================================================
* comp_trim.sp
* Trip point at the trim codes 0, 63, 65 and 127
* =============================================================================
.param vcm = 0.3
.csparam vsup = {vdd}

Vdd vdd 0 {vdd}
Vinp inp 0 {vcm}
Vcmp vcmp 0 {vcm}
Vpd pd 0 0
Vclk clk 0 pulse(0 {vdd} 2n 50p 50p 5n 10n)
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 0 0
Xc inp vcmp clk pd t0 t1 t2 t3 t4 t5 t6 outp outn valid vdd 0 comparator
* The operating point leaves the SR latch at its metastable midpoint, and its late
* fall couples into QP and QN; the latch starts in a defined state
.ic v(outp)=0 v(outn)={vdd}

.control
let half = vsup / 2

* code 0
alter Vt0 dc = 0
alter Vt1 dc = 0
alter Vt2 dc = 0
alter Vt3 dc = 0
alter Vt4 dc = 0
alter Vt5 dc = 0
alter Vt6 dc = 0
let lo = -0.064
let hi = 0.064
let k = 0
while k < 12
  let mid = (lo + hi) / 2
  alter Vinp dc = 0.3 + mid
  tran 20p 7n
  meas tran q find v(xc.qp) at=6.5n
  if q > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let trip_0 = (lo + hi) / 2 * 1000

* code 63
alter Vt0 dc = $&vsup
alter Vt1 dc = $&vsup
alter Vt2 dc = $&vsup
alter Vt3 dc = $&vsup
alter Vt4 dc = $&vsup
alter Vt5 dc = $&vsup
alter Vt6 dc = 0
let lo = -0.064
let hi = 0.064
let k = 0
while k < 12
  let mid = (lo + hi) / 2
  alter Vinp dc = 0.3 + mid
  tran 20p 7n
  meas tran q find v(xc.qp) at=6.5n
  if q > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let trip_63 = (lo + hi) / 2 * 1000

* code 65
alter Vt0 dc = $&vsup
alter Vt1 dc = 0
alter Vt2 dc = 0
alter Vt3 dc = 0
alter Vt4 dc = 0
alter Vt5 dc = 0
alter Vt6 dc = $&vsup
let lo = -0.064
let hi = 0.064
let k = 0
while k < 12
  let mid = (lo + hi) / 2
  alter Vinp dc = 0.3 + mid
  tran 20p 7n
  meas tran q find v(xc.qp) at=6.5n
  if q > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let trip_65 = (lo + hi) / 2 * 1000

* code 127
alter Vt0 dc = $&vsup
alter Vt1 dc = $&vsup
alter Vt2 dc = $&vsup
alter Vt3 dc = $&vsup
alter Vt4 dc = $&vsup
alter Vt5 dc = $&vsup
alter Vt6 dc = $&vsup
let lo = -0.064
let hi = 0.064
let k = 0
while k < 12
  let mid = (lo + hi) / 2
  alter Vinp dc = 0.3 + mid
  tran 20p 7n
  meas tran q find v(xc.qp) at=6.5n
  if q > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let trip_127 = (lo + hi) / 2 * 1000

let trim_step_mv = (trip_63 - trip_65) / 2
let trim_high_mv = trip_0
let trim_low_mv = -trip_127
echo "trim_step_mv = $&trim_step_mv"
echo "trim_high_mv = $&trim_high_mv"
echo "trim_low_mv = $&trim_low_mv"
.endc
.end
