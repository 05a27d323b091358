* topcap: capacitance of TOP0 of the extracted capacitor array, every other net at 0 V.
* A second opinion on the wiring figure of phoslice.bench.netcap: C(TOP0) must equal the
* two units' device capacitance plus the wiring that netcap sums on TOP0.
Vt top0 0 dc 0.3 ac 1
Xdut top0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 capdac_array
.control
ac lin 1 1e6 1e6
let c_ff = -imag(i(Vt)) / (2 * pi * 1e6) * 1e15
echo "top0_ff = $&c_ff"
.endc
.end
