Model parameters of the integrator in place, and its closed-loop gain
.include ../../circuits/integrator.spice
.include ../../circuits/comparator.spice
.include ../../circuits/dac.spice

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vrefp refp 0 {vdd/2+0.1}
vrefn refn 0 {vdd/2-0.1}

* differential drive through the source resistance
vinp sourcep 0 dc {vdd/2} ac 0.5
vinn sourcen 0 dc {vdd/2} ac 0.5 180
rsourcep sourcep inp 100
rsourcen sourcen inn 100

* The integrator is rebuilt from the drawn OTA and integrator_rc, with zero-volt sources in
* series so that the OTA input and DAC currents can be read.
xota otap otan outp outn vcm cmff cmff vdd 0 ota
vsenseotap vgp otap 0
vsenseotan vgn otan 0
xnetwork inp inn vgp vgn outp outn 0 integrator_rc

* DAC held at q high, so refn reaches vgp
vq q 0 {vdd}
vqb qb 0 0
xdac q qb refp refn dacp dacn vdd 0 dac
vsensedacp dacp vgp 0
vsensedacn dacn vgn 0

* next stage, and the comparator held in evaluation
cloadp outp 0 0.5p
cloadn outn 0 0.5p
xcomp outp outn vdd compq compqb vdd 0 comparator

* The integrator is open at DC, so these hold the operating point and are open from 10 Hz up.
ldcp outp vgn 1g
ldcn outn vgp 1g

.control
op
let vdiff = v(outp) - v(outn)
if abs(vdiff) > 50e-3
  echo "error: outputs $&vdiff V apart at the operating point"
  quit 1
end
let rdac_ohm = (v(refn) - v(vgp))/i(vsensedacp)
let rdacn_ohm = (v(refp) - v(vgn))/i(vsensedacn)
print rdac_ohm rdacn_ohm

ac dec 20 10 10g
let e = v(vgp) - v(vgn)
let y = v(outp) - v(outn)
let u = v(inp) - v(inn)
let iin = (v(sourcep) - v(inp) - v(sourcen) + v(inn))/100/2
let iota = (i(vsenseotap) - i(vsenseotan))/2
let idac = (i(vsensedacp) - i(vsensedacn))/2
set wr_singlescale
set wr_vecnames
let a_re = real(y/e)
let a_im = imag(y/e)
let h_re = real(y/u)
let h_im = imag(y/u)
let e_re = real(e)
let e_im = imag(e)
let y_re = real(y)
let y_im = imag(y)
let u_re = real(u)
let u_im = imag(u)
let iin_re = real(iin)
let iin_im = imag(iin)
let iota_re = real(iota)
let iota_im = imag(iota)
let idac_re = real(idac)
let idac_im = imag(idac)
wrdata loop.dat a_re a_im h_re h_im e_re e_im y_re y_im u_re u_im iin_re iin_im iota_re iota_im idac_re idac_im

* the transistors' closed-loop gain at the test frequency
ac lin 1 20meg 20meg
let h = (v(outp) - v(outn))/(v(inp) - v(inn))
let h20_re = real(h)
let h20_im = imag(h)
print h20_re h20_im
.endc
.end
