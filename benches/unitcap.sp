* unitcap: capacitance of one extracted DAC unit, TOP to BOT, by an AC current
* The unit's BOT and the substrate sit at 0 V; 1 V AC on TOP; C = Im(I) / (2 pi f).
Vt top 0 dc 0.3 ac 1
Xdut top 0 mim_unit
.control
ac lin 1 1e6 1e6
let c_ff = -imag(i(Vt)) / (2 * pi * 1e6) * 1e15
print c_ff
echo "unit_ff = $&c_ff"
.endc
.end
