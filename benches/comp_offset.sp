* comp_offset: comparator offset before and after the trim search
* =============================================================================
* comp_offset.sp
* Offset at mid code, trim search, residual offset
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

* ---- offset at mid code -------------------------------------------------------
alter Vt6 dc = $&vsup
let lo = -0.032
let hi = 0.032
let k = 0
while k < 10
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
let vos_untrim_mv = (lo + hi) / 2 * 1000
echo "vos_untrim_mv = $&vos_untrim_mv"

* ---- trim search, both inputs at VCM, MSB first -------------------------------
alter Vinp dc = 0.3
alter Vt6 dc = 0
let code = 0
let bit = 6
while bit >= 0
  let weight = 2^bit
  let code = code + weight
  if bit = 6
    alter Vt6 dc = $&vsup
  end
  if bit = 5
    alter Vt5 dc = $&vsup
  end
  if bit = 4
    alter Vt4 dc = $&vsup
  end
  if bit = 3
    alter Vt3 dc = $&vsup
  end
  if bit = 2
    alter Vt2 dc = $&vsup
  end
  if bit = 1
    alter Vt1 dc = $&vsup
  end
  if bit = 0
    alter Vt0 dc = $&vsup
  end
  tran 20p 7n
  meas tran q find v(xc.qp) at=6.5n
  if q > half
    let code = code - weight
    if bit = 6
      alter Vt6 dc = 0
    end
    if bit = 5
      alter Vt5 dc = 0
    end
    if bit = 4
      alter Vt4 dc = 0
    end
    if bit = 3
      alter Vt3 dc = 0
    end
    if bit = 2
      alter Vt2 dc = 0
    end
    if bit = 1
      alter Vt1 dc = 0
    end
    if bit = 0
      alter Vt0 dc = 0
    end
  end
  destroy all
  let bit = bit - 1
end
echo "trim_code = $&code"
let saturated = (code = 0) | (code = 127)
echo "trim_saturated = $&saturated"

* ---- residual offset at the trim code -------------------------------------------
let lo = -0.032
let hi = 0.032
let k = 0
while k < 10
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
let vos_trim_mv = (lo + hi) / 2 * 1000
echo "vos_trim_mv = $&vos_trim_mv"
.endc
.end
