DC transfer of the OTA alone, the input that holds each output with no output current

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* outputs forced about vcm, each through a source whose current is read
vup up 0 dc 0
vdown down 0 dc 0
boutp outp0 0 v = {vdd/2} + (v(up) - v(down))/2
boutn outn0 0 v = {vdd/2} - (v(up) - v(down))/2
vsensep outp0 outp 0
vsensen outn0 outn 0

* The input is set by a transresistance of 10 MOhm on the differential output current, so at
* every point the OTA delivers under 1 nA and e is its static input for that output. The sign
* raises e when the OTA sinks current from the forced outputs.
bnull e 0 v = 1e7*(i(vsensep) - i(vsensen))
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
