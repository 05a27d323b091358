* noise: input-referred noise of the comparator over its integration
* =============================================================================
* noise.sp
* Comparator noise from .noise on comp_input
* =============================================================================
.param vcm = 0.3

* ---- Comparator, inputs at VCM, trim at mid code ------------------------------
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
Vt6 t6 0 {vdd}
Xc inp vcmp clk pd t0 t1 t2 t3 t4 t5 t6 outp outn valid vdd 0 comparator
* The operating point leaves the SR latch at its metastable midpoint, and its late
* fall couples into QP and QN; the latch starts in a defined state
.ic v(outp)=0 v(outn)={vdd}

* ---- Input stage alone, drains held -------------------------------------------
Vtg tg 0 0
Vsp sp 0 dc {vcm} ac 1
Vsn sn 0 {vcm}
Vdp dp 0 0
Vdn dn 0 0
Xi sp sn dp dn tail tg vdd comp_input
Hp op 0 Vdp 1k
Hn on 0 Vdn 1k

* ---- kT from a resistor's thermal noise ---------------------------------------
Iref rn 0 dc 0 ac 1
Rref rn 0 1k noisy=1

.control
* integration: from CKB falling to the first output leaving VSS by 0.1 V
tran 2p 8n
meas tran t_start when v(xc.ckb)={vdd/2} fall=1
meas tran t_qp when v(xc.qp)=0.1 rise=1
meas tran t_qn when v(xc.qn)=0.1 rise=1
let t_end = min(t_qp, t_qn)
let t_int = t_end - t_start
let t_mid = t_start + t_int / 2
meas tran v_dp find v(xc.dp) at=t_mid
meas tran v_dn find v(xc.dn) at=t_mid
let v_mid = (v_dp + v_dn) / 2
let t_int_ns = t_int * 1e9
echo "t_int_ns = $&t_int_ns"
echo "v_mid_v = $&v_mid"
let f_hi = 1 / (2 * t_int)
set f_hi = "$&f_hi"
set t_int = "$&t_int"

* drains at their mid-integration voltage; noise up to 1/(2 T_int)
alter Vdp dc = $&v_mid
alter Vdn dc = $&v_mid
ac lin 1 1k 1k
let gm = abs(i(Vdp))
set gm = "$&gm"
let gm_us = gm * 1e6
echo "gm_us = $&gm_us"
noise v(op,on) Vsp dec 20 1k $f_hi
let vn_rms_mv = inoise_total * 1000
echo "vn_rms_mv = $&vn_rms_mv"
set vn_rms_mv = "$&vn_rms_mv"

* second opinion: thermal noise of the pair over T_int, gamma 2/3, kT from Rref
noise v(rn) Iref lin 2 1k 2k
let kt = onoise_total^2 / (4 * 1k * 1k)
let vn_hand_mv = sqrt(4 * kt * (2 / 3) / ($gm * $t_int)) * 1000
echo "vn_hand_mv = $&vn_hand_mv"
let noise_hand_ratio = $vn_rms_mv / vn_hand_mv
echo "noise_hand_ratio = $&noise_hand_ratio"
.endc
.end
