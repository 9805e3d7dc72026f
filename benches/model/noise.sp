Input-referred noise density of the OTA, for the model's white and flicker terms
.include ../../circuits/comparator.spice

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* drive through large coupling capacitors, so no bench resistor adds noise at the inputs
vdrive drive 0 dc 0 ac 1
ccouplep drive inp 1u
ccouplen 0 inn 1u

xdut inp inn outp outn vcm cmff cmff vdd 0 ota

* next stage, and the comparator held in evaluation with its latch decided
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

* DC feedback from each output to the opposite input, open from 1 kHz up
ldcp outp inn 1g
ldcn outn inp 1g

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

noise v(outp,outn) vdrive dec 10 1k 100meg
setplot noise1
let density = inoise_spectrum^2
set wr_singlescale
set wr_vecnames
wrdata noise.dat density
.endc
.end
