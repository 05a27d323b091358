* mim_unit: one DAC unit capacitor, the kit's cap_cmim (rendered from templates/mim_unit.sp.j2)
.subckt mim_unit TOP BOT
XC0 TOP BOT cap_cmim w={{ w }}u l={{ l }}u
.ends mim_unit
