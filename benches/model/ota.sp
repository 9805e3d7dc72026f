Differential two-port of the OTA alone, and the input admittance of its loads, for the model's transconductor
.include ../../circuits/comparator.spice

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* Each pin is driven through 1 F from a source whose current is read. The capacitors are open at
* DC and a short from 1 MHz up, so the operating point is the one the inductors hold.
vdrvinp drvinp 0 dc 0 ac 0
vdrvinn drvinn 0 dc 0 ac 0
vdrvoutp drvoutp 0 dc 0 ac 0
vdrvoutn drvoutn 0 dc 0 ac 0
cdrvinp drvinp inp 1
cdrvinn drvinn inn 1
cdrvoutp drvoutp outp 1
cdrvoutn drvoutn outn 1

* OTA pins sensed apart from the loads on the same nodes
vsenseoutp outp otap 0
vsenseoutn outn otan 0
xdut inp inn otap otan vcm cmff cmff vdd 0 ota

* next stage, and the comparator held in evaluation with its latch decided
vsenseloadp outp loadp 0
vsenseloadn outn loadn 0
cloadp loadp 0 0.5p
cloadn loadn 0 0.5p
xcomp loadp loadn vdd compq compqb vdd 0 comparator
* The latch is set to a decision (ya high, q low) and the outputs start at mid-rail, because a
* symmetric operating point leaves the StrongARM at its metastable point, and from 0 V a mismatch
* sample can fall back to gmin stepping, which drops the nodeset.
.nodeset v(xcomp.ya)={vdd} v(xcomp.yb)=0 v(xcomp.xa)=0 v(xcomp.xb)=0 v(xcomp.tail)=0
+ v(xcomp.yai)=0 v(xcomp.ybi)={vdd} v(xcomp.sn)={vdd} v(xcomp.rn)=0 v(xcomp.sa)=0 v(xcomp.sb)=0
+ v(compq)=0 v(compqb)={vdd} v(outp)={vdd/2} v(outn)={vdd/2}

* The OTA is open at DC, so these hold the operating point as the integrator's feedback does.
ldcp outp inn 1g
ldcn outn inp 1g

.control
op
let vdiff = v(outp) - v(outn)
if abs(vdiff) > 5e-3
  echo "error: outputs $&vdiff V apart at the operating point"
  quit 1
end
let ya = v(xcomp.ya)
let yb = v(xcomp.yb)
if abs(ya - yb) < 0.5
  echo "error: comparator latch undecided at the operating point"
  quit 1
end
let vout_cm = (v(outp) + v(outn))/2
print vout_cm

* inputs driven, outputs held: Y11 and Y21
alter @vdrvinp[acmag] = 0.5
alter @vdrvinn[acmag] = 0.5
alter @vdrvinn[acphase] = 180
ac dec 20 1meg 1g
let y11 = (i(vdrvinn) - i(vdrvinp))
let y21 = (i(vsenseoutp) - i(vsenseoutn))
let y11_re = real(y11)
let y11_im = imag(y11)
let y21_re = real(y21)
let y21_im = imag(y21)
set wr_singlescale
set wr_vecnames
wrdata ota_inputs.dat y11_re y11_im y21_re y21_im

* outputs driven, inputs held: Y12, Y22 and the loads
alter @vdrvinp[acmag] = 0
alter @vdrvinn[acmag] = 0
alter @vdrvoutp[acmag] = 0.5
alter @vdrvoutn[acmag] = 0.5
alter @vdrvoutn[acphase] = 180
ac dec 20 1meg 1g
let y12 = (i(vdrvinn) - i(vdrvinp))
let y22 = (i(vsenseoutp) - i(vsenseoutn))
let yload = (i(vsenseloadp) - i(vsenseloadn))
let y12_re = real(y12)
let y12_im = imag(y12)
let y22_re = real(y22)
let y22_im = imag(y22)
let yload_re = real(yload)
let yload_im = imag(yload)
wrdata ota_outputs.dat y12_re y12_im y22_re y22_im yload_re yload_im
.endc
.end
