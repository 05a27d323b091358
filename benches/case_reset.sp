* case_reset: the second review's case 4 on the extracted capacitor array.
* After B7 of code 255 every bottom-plate group is at VREF and the joined top plates
* float at VCM; a reset at DONE that takes the groups to VSS before the top plates are
* tied to VCM pushes the top plates below VSS. No switch junction clamps here.
.param vref = 1.0
.param vcm = 0.3
Vref vr 0 {vref}
Vrst rst 0 pwl(0 0 10n 0 11n 1)
* bottom-plate groups follow VREF * (1 - rst)
Bdrv bp 0 v = v(vr) * (1 - v(rst))
Rt0 top0 top1 1m
Rt1 top1 top2 1m
Rt2 top2 top3 1m
Rt3 top3 top4 1m
Rt4 top4 top5 1m
Rt5 top5 top6 1m
Rt6 top6 top7 1m
Rleak top0 vcmn 1G
Vcm vcmn 0 {vcm}
Xdut top0 top1 top2 top3 top4 top5 top6 top7
+ bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp
+ 0 capdac_array
.control
tran 0.1n 30n
meas tran v_before find v(top0) at = 9n
meas tran v_after find v(top0) at = 25n
let dv = v_after - v_before
echo "top_before_v = $&v_before"
echo "top_after_v = $&v_after"
.endc
.end
