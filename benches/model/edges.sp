Falling clock edge to DAC switched, on the slice's decision path without the integrator
.include ../../circuits/comparator.spice
.include ../../circuits/dac.spice

* The input changes sign every two clocks, so the DAC switches each way several times.
.param tclk=5n
.csparam tclk={tclk}

vsupply vdd 0 {vdd}
vrefp refp 0 {vdd/2+0.1}
vrefn refn 0 {vdd/2-0.1}

* 40 mV differential, changing while the comparator resets. It is well above the comparator's
* offset under mismatch (14.4 mV in the worst of 16 samples at ff), so every sample switches.
vmid mid 0 {vdd/2}
vsquare sourcep mid pulse(-20m 20m {2.75*tclk} 50p 50p {2*tclk-50p} {4*tclk})
esquare sourcen mid sourcep mid -1
rsourcep sourcep outp 100
rsourcen sourcen outn 100
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* clock and reset, as at the slice ports
vclk sclk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclk sclk clk 50
vrst srst 0 pwl(0 0 15.5n 0 15.55n {vdd})
rrst srst rst_b 50

* the slice's decision path: clock buffer, comparator, retiming flip-flop on the inverted clock, DAC
xclkbuf clkc clk vdd 0 sg13g2_buf_2
xcmp outp outn clkc d db vdd 0 comparator
xclkinv clkff clk vdd 0 sg13g2_inv_1
xff q qb clkff d rst_b vdd 0 sg13g2_dfrbp_1
xdac q qb refp refn dacp dacn vdd 0 dac

* DAC into the virtual grounds, held at vcm
vgp dacp mid 0
vgn dacn mid 0

.control
save v(clk) v(q) v(outp) v(outn) v(xdac.swp) v(xdac.swn)
let tstop = 14*tclk
tran 10p $&tstop
linearize v(clk) v(q) v(outp) v(outn) v(xdac.swp) v(xdac.swn)
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(clk) v(q) v(outp) v(outn) v(xdac.swp) v(xdac.swn)
.endc
.end
