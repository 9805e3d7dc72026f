Common-mode loop of the OTA in the integrator, cut between its cmfb and cmff ports
.include ../circuits/integrator.spice
.include ../circuits/comparator.spice

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}

* inputs at vcm through the source resistance, DAC switch ends parked at vcm
vsource source 0 {vdd/2}
rsourcep source inp 100
rsourcen source inn 100

* The integrator joins the cell's cmfb and cmff ports. Here the probe sits between them, which
* cuts the common-mode loop and nothing else.
xota vgp vgn outp outn vcm cmfb cmff vdd 0 ota
xnetwork inp inn vcm vcm vgp vgn outp outn 0 integrator_rc

* next stage, and the comparator held in evaluation with its latch decided, where its input
* capacitance is largest
cloadp outp 0 0.5p
cloadn outn 0 0.5p
xcomp outp outn vdd compq compqb vdd 0 comparator

* A symmetric operating point leaves the StrongARM at its metastable point (ya = yb, both SR
* inputs low), so the latch is set to a decision here: ya high, q low.
.nodeset v(xcomp.ya)={vdd} v(xcomp.yb)=0 v(xcomp.xa)=0 v(xcomp.xb)=0 v(xcomp.tail)=0
+ v(xcomp.yai)=0 v(xcomp.ybi)={vdd} v(xcomp.sn)={vdd} v(xcomp.rn)=0 v(xcomp.sa)=0 v(xcomp.sb)=0
+ v(compq)=0 v(compqb)={vdd}

* differential operating point
ldcp outp vgn 1g
ldcn outn vgp 1g

* Start the operating point at mid-rail, so a loop of the wrong sign shows up as a negative
* margin and not as a latched state with no loop gain.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cmff)={vdd/2} v(cmfb)={vdd/2}

* Common-mode hold, open unless the loop latches. A loop of the wrong sign drives the operating
* point to a rail, so the bench then holds the outputs at vcm through 1 GH, which is open at the
* measured frequencies, and measures the loop about its intended operating point. A loop that
* latches for another reason would then pass, so held = 1 is printed and fails cmfb_unheld.
rholdp outp holdp 1e15
rholdn outn holdn 1e15
lholdp holdp vcm 1g
lholdn holdn vcm 1g

* Tian probe: voltage injection with + at the driving node, current injected into that node
vinject cmfb cmff dc 0 ac 1
iinject 0 cmfb dc 0 ac 0

.control
op
set hold = 0
let cmff_share = v(cmff)/vdd
if abs(cmff_share - 0.5) > 0.4
  echo "cmff at $&cmff_share of vdd, the common-mode loop has latched: holding the outputs at vcm"
  set hold = 1
  alter @rholdp[resistance] = 1m
  alter @rholdn[resistance] = 1m
  op
  let cmff_share = v(cmff)/vdd
  if abs(cmff_share - 0.5) > 0.4
    echo "error: cmff at $&cmff_share of vdd with the outputs held"
    quit 1
  end
end
* a shell variable, since the second op opens a plot of its own
let held = $hold
print held
let vdiff = v(outp) - v(outn)
if abs(vdiff) > 5e-3
  echo "error: outputs $&vdiff V apart at the operating point"
  quit 1
end

* latch decided
let comparator_ya = v(xcomp.ya)
let comparator_yb = v(xcomp.yb)
print comparator_ya comparator_yb
if abs(comparator_ya - comparator_yb) < 0.2
  echo "error: comparator latch undecided, ya and yb within 0.2 V"
  quit 1
end

ac dec 40 1 10g
let v1 = v(cmfb)
let i1 = i(vinject)
set injectplot = $curplot
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1 10g
let v2 = v(cmfb)
let i2 = i(vinject)
let t = -1/(1 - 1/(2*({$injectplot}.i1*v2 - {$injectplot}.v1*i2) + {$injectplot}.v1 + i2))

* Phase lag counts from a negative loop at DC, so a loop that is positive at DC starts
* at 180 degrees of lag and can never show a margin.
let tmag = mag(t)
let lag = -180/pi*(cph(t) - cph(t)[0])
if real(t[0]) < 0
  let lag = lag + 180
end
if tmag[0] < 1
  echo "error: common-mode loop gain below unity at DC"
  quit 1
end
if tmag[length(tmag)-1] >= 1
  echo "error: no unity crossing of the common-mode loop"
  quit 1
end
let cmfb_gain_db = db(t[0])
print cmfb_gain_db
meas ac cmfb_ugf_hz when tmag=1 fall=1
let cmfb_ugf_mhz = cmfb_ugf_hz/1e6
meas ac lag_ugf find lag at=cmfb_ugf_hz
let pm_deg = 180 - lag_ugf
print cmfb_ugf_mhz pm_deg

* loop gain and lag for doc/plots.py
let loop_db = db(t)
set wr_singlescale
set wr_vecnames
wrdata cmfb_loop.dat loop_db lag
.endc
.end
