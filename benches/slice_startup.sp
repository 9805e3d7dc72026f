JONRI slice start-up from a supply ramp, clock and reset, zero differential input
.include ../circuits/slice.spice

* The clock starts at the end of the ramp, and rst_b is released three clocks later while clk
* is high. The run then leaves 120 clocks, of which the post script needs the last 100 in band.
.param vcm={vdd/2} tramp=1u tclk=5n trelease={tramp+15.5n} tstop={trelease+600n}
.csparam tstop={tstop}

* supply, vcm and references ramp together
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vcm vcm 0 pwl(0 0 {tramp} {vcm})
Vrefp refp 0 pwl(0 0 {tramp} {vcm+0.1})
Vrefn refn 0 pwl(0 0 {tramp} {vcm-0.1})

* zero differential input at vcm
Vsource source 0 pwl(0 0 {tramp} {vcm})
Rinp source inp 100
Rinn source inn 100

* clock and reset
Vclk sclk 0 pulse(0 {vdd} {tramp} 50p 50p {tclk/2-50p} {tclk})
Rclk sclk clk 50
Vrst srst 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})
Rrst srst rst_b 50

Xdut inp inn refp refn vcm clk rst_b q qb outp outn vdd 0 slice

* next stages
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Cloadq q 0 5f
Cloadqb qb 0 5f

* KLU, because the extracted network's many small couplings made the default solver's LU
* factorisation take over half of the run. It is left out of the .noise benches, which it breaks.
.option klu

.control
save v(rst_b) v(outp) v(outn) v(vcm)

* The 20 ps step keeps the band crossings well inside a clock, and the ramp costs little
* because nothing switches before the clock starts.
tran 20p $&tstop
linearize v(rst_b) v(outp) v(outn) v(vcm)
set wr_singlescale
set wr_vecnames
wrdata slice_startup.dat v(rst_b) v(outp) v(outn) v(vcm)
.endc
.end
