Comparator offset from a slow differential ramp
.include ../../circuits/comparator.spice

* The differential input ramps from center - span/2 to center + span/2 over ramp clocks and back,
* so that the decision flips once each way. It moves by span/ramp a clock. The defaults are the
* coarse ramp of jonri/offsets.py, which then runs a fine one about the flip it finds.
.param center=0 span=64m ramp=80 tclk=5n tstart=20n tstep=20p
.csparam tclk={tclk}
.csparam tstart={tstart}
.csparam ramp={ramp}
.csparam tstep={tstep}

vsupply vdd 0 {vdd}

* differential ramp through the source resistance, loaded as the integrator outputs are
vmid mid 0 {vdd/2}
vramp sourcep mid pwl(0 {center/2-span/4} {tstart} {center/2-span/4} {tstart+ramp*tclk} {center/2+span/4} {tstart+2*ramp*tclk} {center/2-span/4})
eramp sourcen mid sourcep mid -1
rsourcep sourcep outp 100
rsourcen sourcen outn 100
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* clock through the slice's delay cell and buffer
vclk sclk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclk sclk clk 50
xclkdly clkd clk vdd 0 sg13g2_dlygate4sd3_1
xclkbuf clkc clkd vdd 0 sg13g2_buf_2
cwclkd clkd 0 2f
cwclkc clkc 0 2f
xcmp outp outn clkc d db vdd 0 comparator
cloadd d 0 5f
cloaddb db 0 5f

.control
save v(clk) v(d) v(outp) v(outn)
let tstop = tstart + 2*ramp*tclk + tclk
tran $&tstep $&tstop
linearize v(clk) v(d) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(clk) v(d) v(outp) v(outn)
.endc
.end
