* prim_mirror: ratio error of the mirror primitives, and the column sink's power-down leakage
* colsink_mirror: 10 uA into IBIAS (the architecture's minimum), PD low; COL held by a
* source at 0.3, 0.6 and 1.0 V, and at V(IBIAS) (equal drain voltages); ratio error =
* I(COL) / IBIAS - 1 (ratio 1:1).
* pmirror_1x2: 5 uA out of IN, OUT held at 0.5 V; ratio error = I(OUT) / (2 x 5 uA) - 1.
* Power down: PD high, IBIAS source off, COL at 1.0 V and at vdd + 0.3 V; the current into COL.
Vdd vdd 0 {vdd}
Ib vdd ib 10u
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vcol col 0 0.6
Xcs ib col pd pdb 0 colsink_mirror
Vc3 col3 0 0.3
Xc3 ib3 col3 pd pdb 0 colsink_mirror
Ib3 vdd ib3 10u
Vc1 col1 0 1.0
Xc1 ib1 col1 pd pdb 0 colsink_mirror
Ib1 vdd ib1 10u
Ibm vdd ibm 10u
Xcm ibm colm pd pdb 0 colsink_mirror
Ecm colm 0 ibm 0 1
Ip in 0 5u
Vout out 0 0.5
Xpm in out vdd pmirror_1x2
Vpon pon 0 {vdd}
Vpoff poff 0 0
Vpl cl 0 1.0
Xpl ibl cl pon poff 0 colsink_mirror
Vph ch 0 {vdd + 0.3}
Xph ibh ch pon poff 0 colsink_mirror
.control
op
let e6 = (-i(Vcol) / 10u - 1) * 100
let e3 = (-i(Vc3) / 10u - 1) * 100
let e10 = (-i(Vc1) / 10u - 1) * 100
let em = (-i(Ecm) / 10u - 1) * 100
let ep = (i(Vout) / 10u - 1) * 100
let il = -i(Vpl) * 1e9
let ih = -i(Vph) * 1e9
let vg = v(ib)
let vx = v(xcs.so)
let vib = v(xcs.sd)
echo "sink_vibias_v = $&vg"
echo "sink_vso_v = $&vx"
echo "sink_vsd_v = $&vib"
echo "sink_err_0v3_pct = $&e3"
echo "sink_err_0v6_pct = $&e6"
echo "sink_err_1v0_pct = $&e10"
echo "sink_err_matched_pct = $&em"
echo "pmirror_err_pct = $&ep"
echo "sink_ipd_1v_na = $&il"
echo "sink_ipd_above_vdd_na = $&ih"
.endc
.end
