Comparator sampling instant: a small differential step against the rising clock edge, on the slice's clock path
.include ../../circuits/comparator.spice

* The first clock decides high on +10 mV. The input then drops to -10 mV while the comparator resets
* and steps back to +10 mV at tarrive after the second rising edge starts, so the second decision
* is high only when the step came early enough.
.param tclk=5n tarrive=0.5n
.csparam tclk={tclk}

vsupply vdd 0 {vdd}

* step through the source resistance, loaded as the integrator outputs are
vmid mid 0 {vdd/2}
vstep sourcep mid pwl(0 5m {tclk+0.3n} 5m {tclk+0.32n} -5m {1.5*tclk+tarrive} -5m {1.5*tclk+tarrive+20p} 5m)
estep sourcen mid sourcep mid -1
rsourcep sourcep outp 100
rsourcen sourcen outn 100
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* clock and reset at the slice ports, rising at tclk/2 and 1.5 tclk
vclk sclk 0 pulse(0 {vdd} {tclk/2} 50p 50p {tclk/2-50p} {tclk})
rclk sclk clk 50
vrst srst 0 {vdd}
rrst srst rst_b 50

* the slice's decision path
xclkdly clkd clk vdd 0 sg13g2_dlygate4sd3_1
xclkbuf clkc clkd vdd 0 sg13g2_buf_2
xcmp outp outn clkc d db vdd 0 comparator
xclkinv clkff clk vdd 0 sg13g2_inv_1
xff q qb clkff d rst_b vdd 0 sg13g2_dfrbp_1
cwclkd clkd 0 2f
cwclkc clkc 0 2f
cwclkff clkff 0 2f
cwd d 0 2f
cwdb db 0 2f

.control
save v(clk) v(d) v(outp) v(outn)
let tstop = 1.98*tclk
let tkeep = 1.2*tclk
tran 5p $&tstop $&tkeep
linearize v(clk) v(d) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata aperture.dat v(clk) v(d) v(outp) v(outn)
.endc
.end
