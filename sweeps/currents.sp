JONRI slice supply current by block, 50 mV differential input
.include ../circuits/integrator.spice
.include ../circuits/comparator.spice
.include ../circuits/dac.spice

* The slice's netlist with one supply per block, and the dc testbench's drive and loads. The
* integrator is its schematic here, so its share differs a little from the drawn OTA's.
.param vcm={vdd/2} tclk=5n tstart=150n tstop=650n
.options method=gear reltol=1e-4
.csparam tstart={tstart}
.csparam tstop={tstop}

* one supply per block
Vota vota 0 {vdd}
Vcmp vcmp 0 {vdd}
Vclock vclock 0 {vdd}
Vff vff 0 {vdd}
Vdac vdac 0 {vdd}

* references and input
Vcm vcm 0 {vcm}
Vrefp refp 0 {vcm+0.1}
Vrefn refn 0 {vcm-0.1}
Vinp sinp 0 {vcm+25m}
Vinn sinn 0 {vcm-25m}
Rinp sinp inp 100
Rinn sinn inn 100

* clock and reset
Vclk sclk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
Rclk sclk clk 50
Vrst srst 0 pwl(0 0 15.5n 0 15.55n {vdd})
Rrst srst rst_b 50

* the slice
Xint inp inn swp swn vgp vgn outp outn vcm vota 0 integrator
Xclkdly clkd clk vclock 0 sg13g2_dlygate4sd3_1
Xclkbuf clkc clkd vclock 0 sg13g2_buf_2
Xcmp outp outn clkc d db vcmp 0 comparator
Xclkinv clkff clk vff 0 sg13g2_inv_1
Xff q qb clkff d rst_b vff 0 sg13g2_dfrbp_1
Xdac q qb refp refn swp swn vdac 0 dac
Cwclkd clkd 0 2f
Cwclkc clkc 0 2f
Cwclkff clkff 0 2f
Cwd d 0 2f
Cwdb db 0 2f
Cwq q 0 2f
Cwqb qb 0 2f
Cwswp swp 0 2f
Cwswn swn 0 2f

* next stages
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Cloadq q 0 5f
Cloadqb qb 0 5f

.control
save i(Vota) i(Vcmp) i(Vclock) i(Vff) i(Vdac) i(Vrefp) i(Vrefn)
tran 20p $&tstop $&tstart 20p
let fail = 0
foreach name ota cmp clock ff dac refp refn
  let i_$name = 1
  meas tran i_$name avg i(V$name) from=$&tstart to=$&tstop
end
let ota_ma = -i_ota*1e3
let comparator_ma = -i_cmp*1e3
let clock_path_ma = -i_clock*1e3
let flip_flop_ma = -i_ff*1e3
let dac_drivers_ma = -i_dac*1e3
let refp_ma = -i_refp*1e3
let refn_ma = -i_refn*1e3
let vdd_ma = ota_ma + comparator_ma + clock_path_ma + flip_flop_ma + dac_drivers_ma
if ota_ma <= 0 or comparator_ma <= 0 or clock_path_ma <= 0 or flip_flop_ma <= 0
  echo "error: a block supply carries no current"
  let fail = 1
end
print ota_ma comparator_ma clock_path_ma flip_flop_ma dac_drivers_ma vdd_ma refp_ma refn_ma
if fail > 0
  quit 1
end
.endc
.end
