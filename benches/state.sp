JONRI slice state swing, 2 MHz input of 100 mV differential peak
.include ../circuits/slice.spice

* Clocks start at t = 0 with the rising edge. rst_b is released after three clocks
* and the record starts at clock 30, so the loop has 27 clocks to recover from the rail.
.param vcm={vdd/2} tclk=5n tstart=150n tstop=650n
.csparam tstart={tstart}
.csparam tstop={tstop}

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vrefp refp 0 {vcm+0.1}
Vrefn refn 0 {vcm-0.1}

* input at phase degrees at the start of the record, held at that value before it
* The long records set a DC differential input (udc) with no sine (upk = 0).
.param phase=0 upk=100m udc=0
Vinp sinp 0 sin({vcm+udc/2} {upk/2} 2meg {tstart} 0 {phase})
Vinn sinn 0 sin({vcm-udc/2} {-upk/2} 2meg {tstart} 0 {phase})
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

* R Cf replica, the integrator's own rsil and cap_cmim sizes
Vtaur1 taur1 0 {vcm+50m}
Vtaur2 taur2 0 {vcm-50m}
XRtau taur1 taur2 0 rsil w=1u l=727u
Vtauc tauc 0 dc {vcm} ac 1
XCtau tauc 0 cap_cmim w=33.61u l=33.61u

* KLU, because the extracted network's many small couplings made the default solver's LU
* factorisation take over half of the run. It is left out of the .noise benches, which it breaks.
.option klu

.control
save v(clk) v(xdut.swp) v(xdut.swn) v(q) v(outp) v(outn) v(xdut.vgp) v(xdut.vgn) i(Vtaur1) i(Vtauc)

* replica tau, R from the operating point and C from the 10 MHz current
op
let rtau = 0.1/(-i(Vtaur1))
set rtau = "$&rtau"
ac lin 1 10meg 10meg
let ctau = imag(-i(Vtauc))/(2*pi*10meg)
let tau_ns = ctau*$rtau*1e9
print tau_ns

* The record starts at tstart, so every vector below covers the 100 clocks only.
tran 10p $&tstop $&tstart 10p
let state = abs(v(outp)-v(outn))
let xpk = -1
meas tran xpk max state
if xpk < 0
  echo "error: state peak not measured"
  quit 1
end
let state_pk_mv = xpk*1e3
print state_pk_mv

* wrdata prints too few digits for the timestep at edges, so the record goes out on the
* uniform tran grid.
linearize v(clk) v(xdut.swp) v(xdut.swn) v(q) v(outp) v(outn) v(xdut.vgp) v(xdut.vgn)
set wr_singlescale
set wr_vecnames
wrdata state.dat v(clk) v(xdut.swp) v(xdut.swn) v(q) v(outp) v(outn) v(xdut.vgp) v(xdut.vgn)
.endc
.end
