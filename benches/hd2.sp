Second harmonic of the integrator at 200 mV differential peak output, 1 MHz, loop open
.include ../circuits/integrator.spice
.include ../circuits/comparator.spice

.param amplitude=0.05

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* differential sine through the source resistance
vinp sourcep 0 dc {vdd/2} ac 0.5 sin({vdd/2} {amplitude/2} 1meg 0 0 0)
vinn sourcen 0 dc {vdd/2} ac 0.5 180 sin({vdd/2} {amplitude/2} 1meg 0 0 180)
rsourcep sourcep inp 100
rsourcen sourcen inn 100

xdut inp inn vcm vcm vgp vgn outp outn vcm vdd 0 integrator

* DAC parked at vcm, 20 kOhm across each feedback capacitor
xrfbp vgp outn 0 rsil w=1u l=2919u
xrfbn vgn outp 0 rsil w=1u l=2919u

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

* The offset check is wider than in the AC testbenches because the 20 kOhm loop
* amplifies the input offset about nine times.
* KLU, because the extracted network's many small couplings made the default solver's LU
* factorisation take over half of the run. It is left out of the .noise benches, which it breaks.
.option klu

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
if abs(vdiff) > 50e-3
  echo "error: outputs $&vdiff V apart at the operating point"
  quit 1
end

* gain at 1 MHz sets the input for 200 mV differential peak output
ac lin 1 1meg 1meg
let gain_1mhz = mag(v(outp,outn))
print gain_1mhz
let amplitude_new = 0.2/gain_1mhz
alterparam amplitude = $&amplitude_new
reset

* 3 us of settling, then 8 periods of 256 points (2048, the end point left out)
tran 3.90625n 10.99609375u 3u 1n
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
meas tran vd_max max vd from=10u to=10.99609375u
meas tran vd_min min vd from=10u to=10.99609375u
let vout_pk_mv = (vd_max - vd_min)/2*1e3
print vout_pk_mv
if vout_pk_mv < 195
  echo "error: output peak $&vout_pk_mv mV, below 195 mV"
  quit 1
end
if vout_pk_mv > 205
  echo "error: output peak $&vout_pk_mv mV, above 205 mV"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata hd2.dat vd
.endc
.end
