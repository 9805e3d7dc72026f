Input-referred noise density of the OTA, for the model's white and flicker terms
.include ../../circuits/comparator.spice

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* drive through large coupling capacitors, so no bench resistor adds noise at the inputs
vdrive drive 0 dc 0 ac 1
ccouplep drive inp 1u
ccouplen 0 inn 1u

xdut inp inn outp outn vcm cmff cmff vdd 0 ota

* next stage, and the comparator held in evaluation
cloadp outp 0 0.5p
cloadn outn 0 0.5p
xcomp outp outn vdd compq compqb vdd 0 comparator

* DC feedback from each output to the opposite input, open from 1 kHz up
ldcp outp inn 1g
ldcn outn inp 1g

.control
op
let vdiff = v(outp) - v(outn)
if abs(vdiff) > 5e-3
  echo "error: outputs $&vdiff V apart at the operating point"
  quit 1
end

noise v(outp,outn) vdrive dec 10 1k 100meg
setplot noise1
let density = inoise_spectrum^2
set wr_singlescale
set wr_vecnames
wrdata noise.dat density
.endc
.end
