OTA open-loop gain, unity-gain frequency and net output conductance in the integrator
.include ../circuits/integrator.spice
.include ../circuits/comparator.spice

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* differential drive through the source resistance
vinp sourcep 0 dc {vdd/2} ac 0.5
vinn sourcen 0 dc {vdd/2} ac 0.5 180
rsourcep sourcep inp 100
rsourcen sourcen inn 100

* DAC switch ends parked at vcm
xdut inp inn vcm vcm vgp vgn outp outn vcm vdd 0 integrator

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

* The integrator is open at DC, so these hold the operating point and are open at 10 Hz and up.
ldcp outp vgn 1g
ldcn outn vgp 1g

* differential test current for g_net, off in the first run
itestp 0 outp dc 0 ac 0
itestn 0 outn dc 0 ac 0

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
let vcmout = (v(outp) + v(outn))/2
let idd_ota_ma = -i(vsupply)*1e3
let cm_error_mv = abs(vcmout - vdd/2)*1e3
if abs(vdiff) > 5e-3
  echo "error: outputs $&vdiff V apart at the operating point"
  quit 1
end
print idd_ota_ma cm_error_mv

* gain and unity-gain frequency
ac dec 40 1 10g
let a = v(outp,outn)/v(vgp,vgn)
let amag = mag(a)
meas ac gain_db find vdb(a) at=10
meas ac ugf_hz when amag=1 fall=1
let are = real(a)
meas ac gain_re find are at=10
set gainplot = $curplot
let ugf_mhz = ugf_hz/1e6
print ugf_mhz
let a_db = vdb(a)
let a_phase_deg = 180/pi*cph(a)
set wr_singlescale
set wr_vecnames
wrdata ota_ac.dat a_db a_phase_deg

* net output conductance, drive off and test current on
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @itestp[acmag] = 0.5
alter @itestn[acmag] = 0.5
alter @itestn[acphase] = 180
ac lin 1 10 10
let g = 2*0.5/v(outp,outn)
let gnet_us = real(g)*1e6
print gnet_us

* one input inverter, n and p
let gm_in_us = {$gainplot}.gain_re*gnet_us
print gm_in_us
.endc
.end
