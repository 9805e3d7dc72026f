Model parameters of the integrator in the hd2 setup: in-place gain and the OTA's static terms
.include ../../circuits/integrator.spice
.include ../../circuits/comparator.spice

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* differential drive through the source resistance, swept at DC
vmid mid 0 {vdd/2}
vdrive sourcep mid dc 0 ac 0.5
edrive sourcen mid sourcep mid -1
rsourcep sourcep inp 100
rsourcen sourcen inn 100

* The integrator is rebuilt from the drawn OTA and integrator_rc, as in the hd2 testbench.
xota otap otan outp outn vcm cmff cmff vdd 0 ota
vsenseotap vgp otap 0
vsenseotan vgn otan 0
xnetwork inp inn vgp vgn outp outn 0 integrator_rc

* DAC parked at vcm, 20 kOhm across each feedback capacitor, as in the hd2 testbench
xrdacp vcm dacp 0 rsil w=1u l=727u
xrdacn vcm dacn 0 rsil w=1u l=727u
xrfbp fbp outn 0 rsil w=1u l=2919u
xrfbn fbn outp 0 rsil w=1u l=2919u
vsensedacp dacp vgp 0
vsensedacn dacn vgn 0
vsensefbp fbp vgp 0
vsensefbn fbn vgn 0

* next stage, and the comparator held in evaluation
cloadp outp 0 0.5p
cloadn outn 0 0.5p
xcomp outp outn vdd compq compqb vdd 0 comparator

.control
op
let vdiff = v(outp) - v(outn)
if abs(vdiff) > 50e-3
  echo "error: outputs $&vdiff V apart at the operating point"
  quit 1
end

set wr_singlescale
set wr_vecnames

ac dec 20 10 10g
let e = v(vgp) - v(vgn)
let y = v(outp) - v(outn)
let u = v(inp) - v(inn)
let iin = (v(sourcep) - v(inp) - v(sourcen) + v(inn))/100/2
let iota = (i(vsenseotap) - i(vsenseotan))/2
let idac = (i(vsensedacp) - i(vsensedacn))/2
let ifb = (i(vsensefbp) - i(vsensefbn))/2
let rdac = (v(vcm) - v(vgp))/i(vsensedacp)
let rfb = (v(outn) - v(vgp))/i(vsensefbp)
foreach name e y u iin iota idac ifb rdac rfb
  let {$name}_re = real($name)
  let {$name}_im = imag($name)
end
let a_re = real(y/e)
let a_im = imag(y/e)
let h_re = real(y/u)
let h_im = imag(y/u)
wrdata linearity_ac.dat a_re a_im h_re h_im e_re e_im y_re y_im u_re u_im iin_re iin_im iota_re iota_im idac_re idac_im ifb_re ifb_im rdac_re rdac_im rfb_re rfb_im

dc vdrive -40m 40m 2m
let e_dc = v(vgp) - v(vgn)
let y_dc = v(outp) - v(outn)
wrdata linearity_dc.dat e_dc y_dc
.endc
.end
