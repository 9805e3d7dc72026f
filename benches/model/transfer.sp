DC transfer of the OTA alone, the input that holds each output difference with no output current

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* The outputs are held apart by two sources from a floating node, so the CMFB sets their common
* mode as it does in the integrator. With both outputs forced about vcm, the common mode could not
* move with the difference, and the model's HD2 under mismatch came out about 5 dB low.
vup middle outn dc 0
vdown middle outp dc 0

* The input is set by a transresistance of 10 MOhm on the differential output current, so at
* every point the OTA delivers under 1 nA and e is its static input for that output. The sign
* raises e when the OTA sinks current from the outputs.
bnull e 0 v = 1e7*(i(vdown) - i(vup))
binp inp 0 v = {vdd/2} + v(e)/2
binn inn 0 v = {vdd/2} - v(e)/2

xdut inp inn outp outn vcm cmff cmff vdd 0 ota

.control
op
let ota_e_zero_mv = v(e)*1e3
print ota_e_zero_mv

* Each half is swept out from the operating point, so that every point starts near its answer.
dc vup 0 400m 10m
let e_up = v(e)
let y_up = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata transfer_up.dat e_up y_up
dc vdown 0 400m 10m
let e_down = v(e)
let y_down = v(outp) - v(outn)
wrdata transfer_down.dat e_down y_down
.endc
.end
