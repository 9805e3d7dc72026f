Start-up of the OTA in the integrator, from a supply ramp and from outputs at opposite rails
.include ../circuits/integrator.spice
.include ../circuits/comparator.spice

* supply, vcm and inputs ramp together over 1 us
vsupply vdd 0 pwl(0 0 1u {vdd})
vvcm vcm 0 pwl(0 0 1u {vdd/2})
vsource source 0 pwl(0 0 1u {vdd/2})
rsourcep source inp 100
rsourcen source inn 100

* DAC switch ends at vcm
xdut inp inn vcm vcm vgp vgn outp outn vcm vdd 0 integrator

* 20 kOhm across each feedback capacitor, for DC feedback
xrfbp vgp outn 0 rsil w=1u l=2919u
xrfbn vgn outp 0 rsil w=1u l=2919u

* next stage, and the comparator held in evaluation with its latch decided, where its input
* capacitance is largest
cloadp outp 0 0.5p
cloadn outn 0 0.5p
xcomp outp outn vdd compq compqb vdd 0 comparator

* The supply starts at zero, where a .nodeset cannot hold the latch. 10 mV on ya at t = 0
* decides it during the ramp (ya high, q low), which otherwise only rounding in this symmetric
* bench would do.
.ic v(xcomp.ya)=10m

* At 4 us the outputs are driven to opposite rails for 100 ns and then released.
iforcep 0 outp pwl(0 0 4u 0 4.001u 2m 4.1u 2m 4.101u 0)
iforcen outn 0 pwl(0 0 4u 0 4.001u 2m 4.1u 2m 4.101u 0)

* KLU, because the extracted network's many small couplings made the default solver's LU
* factorisation take over half of the run. It is left out of the .noise benches, which it breaks.
.option klu

.control
* The band is 3 mV on the differential output and on the output common mode, both taken
* against the state at the end of the run.
let band = 3e-3
tran 0.5n 8u 0 1n

* latch decided at the end of the ramp and at the end of the run
meas tran comparator_ya find v(xcomp.ya) at=1u
meas tran comparator_yb find v(xcomp.yb) at=1u
meas tran comparator_ya_end find v(xcomp.ya) at=8u
meas tran comparator_yb_end find v(xcomp.yb) at=8u
if abs(comparator_ya - comparator_yb) < 0.2
  echo "error: comparator latch undecided at the end of the ramp, ya and yb within 0.2 V"
  quit 1
end
if abs(comparator_ya_end - comparator_yb_end) < 0.2
  echo "error: comparator latch undecided at the end of the run, ya and yb within 0.2 V"
  quit 1
end

linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2
let t = time
let n = length(t)
let index = vector(n)
let vd_final = vd[n-1]
let vc_final = vc[n-1]
let outside = (abs(vd - vd_final) gt band) + (abs(vc - vc_final) gt band)
let outside = outside gt 0

* last sample outside the band after the ramp, and after the release
let ramp = (t ge 1u)*(t lt 4u)
let forced = t ge 4.101u
let last_ramp = vecmax(outside*ramp*index)
let last_forced = vecmax(outside*forced*index)
let k_before = vecmax((t lt 4u)*index)
let k_ramp = vecmax((t lt 1u)*index)
let k_release = vecmax((t lt 4.101u)*index)
if last_ramp lt k_ramp
  let last_ramp = k_ramp
end
if last_forced lt k_release
  let last_forced = k_release
end

* both starts must end in the same state
if outside[k_before] gt 0
  echo "error: the supply-ramp start and the forced start end in different states"
  quit 1
end
if last_forced ge n - 200
  echo "error: not settled within the run after the forced start"
  quit 1
end

* a start already in band when the ramp ends counts as zero
let settle_ramp_ns = 0
if last_ramp gt k_ramp
  let settle_ramp_ns = (t[last_ramp] - 1u)*1e9
end
let settle_forced_ns = (t[last_forced] - 4.101u)*1e9
let settle_ns = settle_ramp_ns
if settle_forced_ns gt settle_ramp_ns
  let settle_ns = settle_forced_ns
end
print settle_ramp_ns settle_forced_ns settle_ns vc_final
.endc
.end
