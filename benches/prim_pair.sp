* prim_pair: input offset and input capacitance of comp_pair, the comparator's PMOS pair
* Tail on (CLK at 0), drains DP and DN held at 0.2 V by sources, INN at 0.3 V (VCM);
* INP swept; the offset is INP - INN where I(DP) = I(DN). With --samples 20 each run is
* one fixed-seed mismatch sample. Input capacitance: 1 V AC on INP at 0.3 V, INN, the
* drains and CLK on AC ground; C = Im(I) / (2 pi f).
Vdd vdd 0 {vdd}
Vclk clk 0 0
Vinn inn 0 0.3
Vinp inp 0 dc 0.3 ac 1
Vdp dp 0 0.2
Vdn dn 0 0.2
Xp inp inn dp dn tail clk vdd comp_pair
.control
dc Vinp 0.2 0.4 0.0005
let d = i(Vdp) - i(Vdn)
meas dc vx when d=0
let vos = (vx - 0.3) * 1000
echo "pair_vos_mv = $&vos"
op
let itail = (i(Vdp) + i(Vdn)) * 1e6
echo "pair_itail_ua = $&itail"
ac lin 1 1e6 1e6
let cin = -imag(i(Vinp)) * 1e15 / (2 * pi * 1e6)
echo "pair_cin_ff = $&cin"
.endc
.end
