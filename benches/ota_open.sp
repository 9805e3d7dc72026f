OTA alone, open loop, 0.5 pF per output (stand-in deck for the layout worker's own runs; replaced at merge)
.include ../circuits/ota.spice

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180

* the integrator joins the CMFB output and the core's common-mode node outside the cell
xdut inp inn outp outn vcm cm cm vdd 0 ota
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
op
let vdiff = v(outp) - v(outn)
print vdiff
ac dec 20 1 1g
let a = v(outp,outn)/v(inp,inn)
meas ac gain_db find vdb(a) at=10
.endc
.end
