* comp_timing: decision time, energy and kickback of the comparator
* =============================================================================
* comp_timing.sp
* Decision time at 0.5 and 0.01 LSB, energy, kickback on a top plate
* =============================================================================
.param vcm = 0.3
.param lsb = {vref / 256}
.param ctop = 1.77p
.csparam vsup = {vdd}

* ---- Top plate, precharged until 2 ns ----------------------------------------
Vdd vdd 0 {vdd}
Vpre pre 0 {vcm}
Vsw sw 0 pwl(0 1 1.9n 1 2n 0 37.9n 0 38n 1)
S1 pre inp sw 0 swtop
.model swtop sw vt=0.5 vh=0.1 ron=10 roff=1e14
Ctop inp 0 {ctop}

* ---- Comparator, trim at mid code --------------------------------------------
Vcmp vcmp 0 {vcm}
Vpd pd 0 pwl(0 0 100n 0 100.1n {vdd})
Vclk clk 0 pwl(0 0 3n 0 3.05n {vdd} 33n {vdd} 33.05n 0)
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 0 {vdd}
Xc inp vcmp clk pd t0 t1 t2 t3 t4 t5 t6 outp outn valid vdd 0 comparator
* The operating point leaves the SR latch at its metastable midpoint, and its late
* fall couples into QP and QN; the latch starts in a defined state
.ic v(outp)=0 v(outn)={vdd}

.control
let lsb = 1 / 256
let ctop = 1.77e-12
let half = vsup / 2

* trip point by bisection on the precharge level
let lo = -0.02
let hi = 0.02
let k = 0
while k < 14
  let mid = (lo + hi) / 2
  alter Vpre dc = 0.3 + mid
  tran 5p 8n
  meas tran q find v(xc.qp) at=7n
  if q > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let trip = (lo + hi) / 2
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"

* one decision at each input, from the trip point
let inputs = vector(4)
let inputs[0] = 0.5 * lsb
let inputs[1] = -0.5 * lsb
let inputs[2] = 0.01 * lsb
let inputs[3] = -0.01 * lsb
let t_dec = 0
let t_meta = 0
let e_dec = 0
let kick = 0
let left = 0
let wrong = 0
let valid_reset = 0
let wrong_meta = 0
let k = 0
while k < 4
  let dv = trip + inputs[k]
  alter Vpre dc = 0.3 + dv
  tran 5p 40n
  meas tran t_valid when v(valid)=half rise=1
  meas tran out find v(outp) at=32n
  meas tran v_lo min v(inp) from=3n to=33n
  meas tran v_hi max v(inp) from=3n to=33n
  meas tran v_end find v(inp) at=37.5n
  meas tran q_vdd integ i(Vdd) from=2.5n to=37.5n
  meas tran v_valid find v(valid) at=37.5n
  let t = t_valid - 3.025e-9
  if k < 2
    let t_dec = max(t_dec, t)
    let e_dec = max(e_dec, -q_vdd * vsup)
  else
    let t_meta = max(t_meta, t)
  end
  let pre = 0.3 + dv
  let kick = max(kick, max(abs(v_lo - pre), abs(v_hi - pre)))
  let left = max(left, abs(v_end - pre))
  let valid_reset = max(valid_reset, v_valid)
  if (out > half) ne (inputs[k] > 0)
    if k < 2
      let wrong = wrong + 1
    else
      let wrong_meta = wrong_meta + 1
    end
  end
  destroy all
  let k = k + 1
end
let t_dec_ns = t_dec * 1e9
let t_meta_ns = t_meta * 1e9
let e_dec_fj = e_dec * 1e15
let kick_fc = kick * ctop * 1e15
let kick_left_fc = left * ctop * 1e15
echo "t_dec_ns = $&t_dec_ns"
echo "t_meta_ns = $&t_meta_ns"
echo "e_dec_fj = $&e_dec_fj"
echo "kick_fc = $&kick_fc"
echo "kick_left_fc = $&kick_left_fc"
echo "wrong_decisions = $&wrong"
echo "valid_reset_v = $&valid_reset"
echo "wrong_metastable = $&wrong_meta"

* power-down after one decision: VDD and VCMP current
alter Vpre dc = 0.3
tran 50p 300n
meas tran q_pd integ i(Vdd) from=250n to=300n
meas tran q_cmp integ i(Vcmp) from=250n to=300n
let comp_pd_na = -(q_pd + q_cmp) / 50e-9 * 1e9
echo "comp_pd_na = $&comp_pd_na"
.endc
.end
