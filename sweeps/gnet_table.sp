Output conductance terms of the OTA at the ota_ac operating point, from device probes
.include ../circuits/integrator.spice
.include ../circuits/comparator.spice

* the ota_ac operating point: inputs at vcm, DC held by the 1 GH inductors
vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vsource source 0 {vdd/2}
rsourcep source inp 100
rsourcen source inn 100
xdut inp inn vcm vcm vgp vgn outp outn vcm vdd 0 integrator
cloadp outp 0 0.5p
cloadn outn 0 0.5p
xcomp outp outn vdd compq compqb vdd 0 comparator
ldcp outp vgn 1g
ldcn outn vgp 1g

.control
op

* one output node (outp): the devices whose drains sit on it
let gm_in_us = (@n.xdut.xota.xcore.xmn_inn.nsg13_lv_nmos[gm] + @n.xdut.xota.xcore.xmp_inn.nsg13_lv_pmos[gm])*1e6
let gds_in_us = (@n.xdut.xota.xcore.xmn_inn.nsg13_lv_nmos[gds] + @n.xdut.xota.xcore.xmp_inn.nsg13_lv_pmos[gds])*1e6
let gds_loads_us = (@n.xdut.xota.xcore.xmn_diodep.nsg13_lv_nmos[gds] + @n.xdut.xota.xcore.xmp_diodep.nsg13_lv_pmos[gds] + @n.xdut.xota.xcore.xmn_crossp.nsg13_lv_nmos[gds] + @n.xdut.xota.xcore.xmp_crossp.nsg13_lv_pmos[gds])*1e6
let gds_helper_us = (@n.xdut.xota.xcore.xmn_helperp.nsg13_lv_nmos[gds] + @n.xdut.xota.xcore.xmp_helperp.nsg13_lv_pmos[gds])*1e6
let gds_total_us = gds_in_us + gds_loads_us + gds_helper_us
let gm_diode_us = (@n.xdut.xota.xcore.xmn_diodep.nsg13_lv_nmos[gm] + @n.xdut.xota.xcore.xmp_diodep.nsg13_lv_pmos[gm])*1e6
let gm_cross_us = (@n.xdut.xota.xcore.xmn_crossp.nsg13_lv_nmos[gm] + @n.xdut.xota.xcore.xmp_crossp.nsg13_lv_pmos[gm])*1e6
let gm_excess_us = gm_cross_us - gm_diode_us
let gds_total_pct = 100*gds_total_us/gm_in_us
let gm_excess_pct = 100*gm_excess_us/gm_in_us
let cmff_share = v(xdut.cmff)/vdd
print gm_in_us gds_total_us gm_excess_us gds_total_pct gm_excess_pct cmff_share
.endc
.end
