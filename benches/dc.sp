JONRI slice DC function and supply current, 50 mV differential input
.include ../circuits/slice.spice

* Clocks start at t = 0 with the rising edge. rst_b is released after three clocks
* and the record of 400 clocks starts at clock 30.
.param vcm={vdd/2} tclk=5n tstart=150n tstop=2150n
.csparam tstart={tstart}
.csparam tstop={tstop}

* slice supply, on its own
Vdd vdd 0 {vdd}

* references
Vcm vcm 0 {vcm}
Vrefp refp 0 {vcm+0.1}
Vrefn refn 0 {vcm-0.1}

* input
Vinp sinp 0 {vcm+25m}
Vinn sinn 0 {vcm-25m}
Rinp sinp inp 100
Rinn sinn inn 100

* clock and reset
Vclk sclk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
Rclk sclk clk 50
Vrst srst 0 pwl(0 0 15.5n 0 15.55n {vdd})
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
save v(clk) v(q) i(Vdd)

* The record starts at tstart, so every vector below covers the 400 clocks only.
tran 20p $&tstop $&tstart 20p
let iavg = 1
meas tran iavg avg i(Vdd)
if iavg > 0
  echo "error: supply current not measured"
  quit 1
end
let idd_ma = -iavg*1e3
print idd_ma

* wrdata prints too few digits for the timestep at edges, so the record goes out on the
* uniform tran grid.
linearize v(clk) v(q)
set wr_singlescale
set wr_vecnames
wrdata dc.dat v(clk) v(q)
.endc
.end
