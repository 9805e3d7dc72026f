Input-referred noise of the OTA at 1 MHz, and its spectrum from 1 kHz to 1 GHz
.include ../circuits/comparator.spice

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* drive through large coupling capacitors, so no bench resistor adds noise at the inputs
vdrive drive 0 dc 0 ac 1
ccouplep drive inp 1u
ccouplen 0 inn 1u

* The cell ota comes from signoff, as its schematic or its extraction, so this deck reads in no
* copy of it. The CMFB output drives the common-mode node as in the integrator.
xdut inp inn outp outn vcm cmff cmff vdd 0 ota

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

* DC feedback from each output to the opposite input, open at 1 MHz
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

noise v(outp,outn) vdrive lin 1 1meg 1meg
setplot noise1
let vn_1mhz_nv = inoise_spectrum*1e9
print vn_1mhz_nv

* Spectrum for doc/plots.py, taken after the 1 MHz figure so that its analysis stays as it was.
* noise leaves the integrated noise as the current plot, and the spectrum is the one before it.
noise v(outp,outn) vdrive dec 20 1k 1g
setplot previous
let vn_nv = inoise_spectrum*1e9
set wr_singlescale
set wr_vecnames
wrdata ota_noise.dat vn_nv
.endc
.end
