DC input offset of the OTA inside the integrator, for the draw-order test
.include ../../circuits/integrator.spice

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* the OTA's outputs forced at vcm, and its input set by a transresistance on their current
boutp outp0 0 v = {vdd/2}
boutn outn0 0 v = {vdd/2}
vsensep outp0 outp 0
vsensen outn0 outn 0
bnull e 0 v = 1e7*(i(vsensep) - i(vsensen))
bvgp vgp 0 v = {vdd/2} + v(e)/2
bvgn vgn 0 v = {vdd/2} - v(e)/2

* The input resistors' far ends float, so the network carries no DC current.
xdut inp inn vgp vgn outp outn vcm vdd 0 integrator
rfloatp inp 0 1t
rfloatn inn 0 1t

.control
op
let ota_e_zero_mv = v(e)*1e3
print ota_e_zero_mv
.endc
.end
