Time constant of the integrator network alone, Rin times Cf on each side

* no copy of the network: signoff supplies the cell, drawn or schematic
.include ../circuits/integrator_rc.spice

* Every port sits at vcm through a source of its own. The virtual grounds are held by vholdp and
* vholdn, whose currents are read, and the other sources step or drive one port at a time.
vvcm vcm 0 {vdd/2}
vdinp inp vcm dc 0
vdinn inn vcm dc 0
vdswp swp vcm dc 0
vdswn swn vcm dc 0
vdoutp outp vcm dc 0 ac 0
vdoutn outn vcm dc 0 ac 0
vholdp vgp vcm dc 0
vholdn vgn vcm dc 0

xdut inp inn swp swn vgp vgn outp outn 0 integrator_rc

.control
set num_threads=1
let dv = 0.01
let f = 1e6

* Each figure is kept in a variable, since the next analysis opens a new plot.
* input resistors: 10 mV on inp and inn
alter vdinp dc = 0.01
alter vdinn dc = 0.01
op
let rin_p = dv/i(vholdp)
let rin_n = dv/i(vholdn)
set rin_p = "$&rin_p"
set rin_n = "$&rin_n"

* DAC resistors: 10 mV on swp and swn
alter vdinp dc = 0
alter vdinn dc = 0
alter vdswp dc = 0.01
alter vdswn dc = 0.01
op
let rdac_p = dv/i(vholdp)
let rdac_n = dv/i(vholdn)
set rdac_p = "$&rdac_p"
set rdac_n = "$&rdac_n"
alter vdswp dc = 0
alter vdswn dc = 0

* Feedback capacitors: each output driven alone at 1 MHz. The held virtual ground takes only
* the current through the capacitance to that output.
alter vdoutn acmag = 1
ac lin 1 1e6 1e6
let cf_p = imag(i(vholdp))/(2*pi*f)
set cf_p = "$&cf_p"
alter vdoutn acmag = 0
alter vdoutp acmag = 1
ac lin 1 1e6 1e6
let cf_n = imag(i(vholdn))/(2*pi*f)

let rin_p_ohm = $rin_p
let rin_n_ohm = $rin_n
let cf_p_ff = $cf_p*1e15
let cf_n_ff = cf_n*1e15
let dac_ratio_p = $rdac_p/rin_p_ohm
let dac_ratio_n = $rdac_n/rin_n_ohm
let tau_p_ns = rin_p_ohm*cf_p_ff*1e-6
let tau_n_ns = rin_n_ohm*cf_n_ff*1e-6
if abs(tau_p_ns - 8.5) > abs(tau_n_ns - 8.5)
  let tau_ns = tau_p_ns
else
  let tau_ns = tau_n_ns
end
print rin_p_ohm rin_n_ohm cf_p_ff cf_n_ff dac_ratio_p dac_ratio_n
print tau_p_ns tau_n_ns tau_ns
.endc
.end
