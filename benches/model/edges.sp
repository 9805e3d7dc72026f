Falling clock edge to DAC switched, on the slice's decision path into the integrator's network
.include ../../circuits/integrator.spice
.include ../../circuits/comparator.spice
.include ../../circuits/dac.spice

* The input changes sign every two clocks, so the DAC switches each way several times.
.param tclk=5n
.csparam tclk={tclk}

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vrefp refp 0 {vdd/2+0.1}
vrefn refn 0 {vdd/2-0.1}

* 40 mV differential, changing while the comparator resets. It is well above the comparator's
* offset under mismatch (14.4 mV in the worst of 16 samples at ff), so every sample switches.
vsquare sourcep vcm pulse(-20m 20m {2.75*tclk} 50p 50p {2*tclk-50p} {4*tclk})
esquare sourcen vcm sourcep vcm -1
rsourcep sourcep outp 100
rsourcen sourcen outn 100
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* clock and reset, as at the slice ports
vclk sclk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclk sclk clk 50
vrst srst 0 pwl(0 0 15.5n 0 15.55n {vdd})
rrst srst rst_b 50

* the slice's decision path: clock delay and buffer, comparator, retiming flip-flop on the inverted clock, DAC
xclkdly clkd clk vdd 0 sg13g2_dlygate4sd3_1
xclkbuf clkc clkd vdd 0 sg13g2_buf_2
xcmp outp outn clkc d db vdd 0 comparator
xclkinv clkff clk vdd 0 sg13g2_inv_1
xff q qb clkff d rst_b vdd 0 sg13g2_dfrbp_1
xdac q qb refp refn vgp vgn vdd 0 dac
cwclkd clkd 0 2f
cwclkc clkc 0 2f
cwclkff clkff 0 2f
cwd d 0 2f
cwdb db 0 2f
cwq q 0 2f
cwqb qb 0 2f
cwvgp vgp 0 2f
cwvgn vgn 0 2f

* The DAC drives the integrator's network, and an ideal transconductor of 40 mS into 25 kOhm (60 dB)
* holds its virtual grounds, so the switch nodes carry the charge path and the resistors' load as in
* the slice. The input resistors sit at vcm, and the amplifier's outputs see the next stage only.
* With 1 S the loop crossed near 300 GHz, and ngspice stopped at its first steps at tt, bcs, -20 C.
* 40 mS gives the same delays at tt to 1 ps.
rinp vcm inp 100
rinn vcm inn 100
xnetwork inp inn vgp vgn intp intn 0 integrator_rc
gintp vcm intp vgp vgn 40m
gintn vcm intn vgn vgp 40m
rintp intp vcm 25k
rintn intn vcm 25k
cloadintp intp 0 0.5p
cloadintn intn 0 0.5p

* Cf is open at DC, so these hold the operating point. Over the 70 ns run their currents move by
* well under 1% of the DAC current.
ldcp intp vgn 100m
ldcn intn vgp 100m

.control
save v(clk) v(q) v(outp) v(outn) v(xdac.swp) v(xdac.swn) v(vgp) v(vgn)
let tstop = 14*tclk
tran 10p $&tstop
linearize v(clk) v(q) v(outp) v(outn) v(xdac.swp) v(xdac.swn) v(vgp) v(vgn)
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(clk) v(q) v(outp) v(outn) v(xdac.swp) v(xdac.swn) v(vgp) v(vgn)
.endc
.end
