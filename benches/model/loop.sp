Closed-loop gain of the integrator with the DAC held, the transistors' side of the model's comparison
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

xdut inp inn swp swn vgp vgn outp outn vcm vdd 0 integrator

* DAC held at q high, so refn reaches vgp
vq q 0 {vdd}
vqb qb 0 0
xdac q qb refp refn swp swn vdd 0 dac

* next stage, and the comparator held in evaluation with its latch decided
cloadp outp 0 0.5p
cloadn outn 0 0.5p
xcomp outp outn vdd compq compqb vdd 0 comparator
* The latch is set to a decision (ya high, q low) and the outputs start at mid-rail, because a
* symmetric operating point leaves the StrongARM at its metastable point, and from 0 V a mismatch
* sample can fall back to gmin stepping, which drops the nodeset.
.nodeset v(xcomp.ya)={vdd} v(xcomp.yb)=0 v(xcomp.xa)=0 v(xcomp.xb)=0 v(xcomp.tail)=0
+ v(xcomp.yai)=0 v(xcomp.ybi)={vdd} v(xcomp.sn)={vdd} v(xcomp.rn)=0 v(xcomp.sa)=0 v(xcomp.sb)=0
+ v(compq)=0 v(compqb)={vdd} v(outp)={vdd/2} v(outn)={vdd/2}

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
let ya = v(xcomp.ya)
let yb = v(xcomp.yb)
if abs(ya - yb) < 0.5
  echo "error: comparator latch undecided at the operating point"
  quit 1
end

* 1 to 100 MHz
ac dec 40 1meg 100meg
let h = (v(outp) - v(outn))/(v(inp) - v(inn))
let h_re = real(h)
let h_im = imag(h)
set wr_singlescale
set wr_vecnames
wrdata loop.dat h_re h_im

* the test frequency
ac lin 1 20meg 20meg
let h = (v(outp) - v(outn))/(v(inp) - v(inn))
let h20_re = real(h)
let h20_im = imag(h)
print h20_re h20_im
.endc
.end
