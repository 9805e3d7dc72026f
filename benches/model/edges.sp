Falling clock edge to DAC switched, on the slice's decision path with the DAC's charge path
.include ../../circuits/comparator.spice
.include ../../circuits/dac.spice
.include ../../circuits/integrator_rc.spice

* The input changes sign every two clocks, so the DAC switches each way several times.
.param tclk=5n
.csparam tclk={tclk}

vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vrefp refp 0 {vdd/2+0.1}
vrefn refn 0 {vdd/2-0.1}

* 40 mV differential, changing while the comparator resets. It is well above the comparator's
* offset under mismatch (8.5 mV in the worst of 16 samples at ff), so every sample switches.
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
xdac q qb refp refn swp swn vdd 0 dac
xnetwork vcm vcm swp swn vgp vgn vcm vcm 0 integrator_rc
cwclkd clkd 0 2f
cwclkc clkc 0 2f
cwclkff clkff 0 2f
cwd d 0 2f
cwdb db 0 2f
cwq q 0 2f
cwqb qb 0 2f

* The virtual grounds are held at vcm, so the switch nodes carry the DAC resistors and the charge
* path across them, as in the slice. An ideal amplifier holding them through the integrator's network
* moved the delays by under 1 ps at tt and ss and stopped with 'timestep too small' at 3 of the 45
* crossings, so it is not used.
vvgp vgp vcm 0
vvgn vgn vcm 0

.control
save v(clk) v(q) v(outp) v(outn) v(swp) v(swn) v(vgp) v(vgn)
let tstop = 14*tclk
tran 10p $&tstop
linearize v(clk) v(q) v(outp) v(outn) v(swp) v(swn) v(vgp) v(vgn)
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(clk) v(q) v(outp) v(outn) v(swp) v(swn) v(vgp) v(vgn)
.endc
.end
