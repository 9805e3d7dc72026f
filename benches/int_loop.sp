Differential integrator loop, cut at the OTA outputs
.include ../circuits/integrator.spice
.include ../circuits/comparator.spice

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* inputs at vcm through the source resistance, DAC switch ends at vcm
vsource source 0 {vdd/2}
rsourcep source inp 100
rsourcen source inn 100

* The integrator is rebuilt around the OTA so that the probe can sit at the OTA outputs. The
* CMFB output drives the common-mode node as in the integrator: one net on both ports.
xota vgp vgn drivep driven vcm cmff cmff vdd 0 ota
xnetwork inp inn vcm vcm vgp vgn outp outn 0 integrator_rc

* next stage, and the comparator held in evaluation with its latch decided, where its input
* capacitance is largest
cloadp outp 0 0.5p
cloadn outn 0 0.5p
xcomp outp outn vdd compq compqb vdd 0 comparator

* A symmetric operating point leaves the StrongARM at its metastable point (ya = yb, both SR
* inputs low), so the latch is set to a decision here: ya high, q low. The outputs start at
* mid-rail too, because from 0 V a mismatch sample fell back to gmin stepping, which drops the
* nodeset.
.nodeset v(xcomp.ya)={vdd} v(xcomp.yb)=0 v(xcomp.xa)=0 v(xcomp.xb)=0 v(xcomp.tail)=0
+ v(xcomp.yai)=0 v(xcomp.ybi)={vdd} v(xcomp.sn)={vdd} v(xcomp.rn)=0 v(xcomp.sa)=0 v(xcomp.sb)=0
+ v(compq)=0 v(compqb)={vdd} v(outp)={vdd/2} v(outn)={vdd/2}

* differential operating point
ldcp outp vgn 1g
ldcn outn vgp 1g

* Tian probes, driven in antiphase so that only the differential loop is measured
vinjectp drivep outp dc 0 ac 1
vinjectn driven outn dc 0 ac 1 180
iinjectp 0 drivep dc 0 ac 0
iinjectn 0 driven dc 0 ac 0

.control
op
* latch decided
let comparator_ya = v(xcomp.ya)
let comparator_yb = v(xcomp.yb)
print comparator_ya comparator_yb
if abs(comparator_ya - comparator_yb) < 0.2
  echo "error: comparator latch undecided, ya and yb within 0.2 V"
  quit 1
end

let vdiff = v(outp) - v(outn)
if abs(vdiff) > 5e-3
  echo "error: outputs $&vdiff V apart at the operating point"
  quit 1
end

ac dec 40 1k 20g
let v1 = v(drivep)
let i1 = i(vinjectp)
set injectplot = $curplot
alter @vinjectp[acmag] = 0
alter @vinjectn[acmag] = 0
alter @iinjectp[acmag] = 1
alter @iinjectn[acmag] = 1
alter @iinjectn[acphase] = 180
ac dec 40 1k 20g
let v2 = v(drivep)
let i2 = i(vinjectp)
let t = -1/(1 - 1/(2*({$injectplot}.i1*v2 - {$injectplot}.v1*i2) + {$injectplot}.v1 + i2))

let tmag = mag(t)
let phase = 180/pi*ph(t)
if vecmax(tmag) < 1
  echo "error: integrator loop gain below unity everywhere"
  quit 1
end
if tmag[length(tmag)-1] >= 1
  echo "error: no unity crossing of the integrator loop"
  quit 1
end
meas ac ugf_hz when tmag=1 fall=1
meas ac phase_ugf find phase at=ugf_hz
let pm_deg = 180 - abs(phase_ugf)
let loop_ugf_mhz = ugf_hz/1e6
print loop_ugf_mhz pm_deg
.endc
.end
