DC input offset of the OTA inside the integrator, for the draw-order test
.include ../../circuits/integrator.spice

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* the OTA's outputs held together from a floating node, and its input set by a transresistance on
* their current, as in the OTA's DC transfer deck
vup middle outn dc 0
vdown middle outp dc 0
bnull e 0 v = 1e7*(i(vdown) - i(vup))
bvgp vgp 0 v = {vdd/2} + v(e)/2
bvgn vgn 0 v = {vdd/2} - v(e)/2

* The input and DAC resistors' far ends float, so the network carries no DC current.
xdut inp inn swp swn vgp vgn outp outn vcm vdd 0 integrator
rfloatp inp 0 1t
rfloatn inn 0 1t

.control
op
let ota_e_zero_mv = v(e)*1e3
print ota_e_zero_mv
.endc
.end
