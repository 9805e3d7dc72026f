Open-loop gain of the OTA alone, each output loaded by 0.5 pF

* no copy of the OTA: signoff supplies the cell, drawn or schematic

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* differential drive at vcm through the 100 Ohm source resistance
vinp sourcep 0 dc {vdd/2} ac 0.5
vinn sourcen 0 dc {vdd/2} ac 0.5 180
rsourcep sourcep inp 100
rsourcen sourcen inn 100

* The CMFB output drives the common-mode node, one net on both ports as in the integrator.
xdut inp inn outp outn vcm cmff cmff vdd 0 ota

* next stage
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* v(outp) - v(outn) = +A (v(inp) - v(inn)), so each output goes back to the opposite input for
* negative feedback at DC. 1 GH is 63 GOhm at 10 Hz against the 100 Ohm source: open there.
ldcp outp inn 1g
ldcn outn inp 1g

.control
op
let vdiff = v(outp) - v(outn)
let vdiff_mv = vdiff*1e3
let cm_error_mv = ((v(outp) + v(outn))/2 - vdd/2)*1e3
print vdiff_mv cm_error_mv
if abs(vdiff) > 5e-3
  echo "error: outputs $&vdiff V apart at the operating point"
  quit 1
end

ac dec 20 1 100
let a = v(outp,outn)/v(inp,inn)
meas ac gain_db find vdb(a) at=10

* The feedback above is negative only for a gain of positive sign.
let are = real(a)
meas ac gain_re find are at=10
if gain_re < 0
  echo "error: v(outp) - v(outn) falls with v(inp) - v(inn), so the DC feedback is positive"
  quit 1
end
.endc
.end
