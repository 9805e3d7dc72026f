DAC shoot-through from refp to refn at each transition, driven by the kit flip-flop as in the slice
.include ../circuits/dac.spice
.include ../circuits/integrator_rc.spice

.param vcm={vdd/2} tclk=5n
.csparam half={vdd/2}

* supply and ideal references, so their currents can be read
Vdd vdd 0 {vdd}
Vrefp refp 0 {vcm+0.1}
Vrefn refn 0 {vcm-0.1}

* DAC resistors end at the OTA's virtual grounds, the network's other pins at vcm
Vvgp vgp 0 {vcm}
Vvgn vgn 0 {vcm}
Vvcm vcmnet 0 {vcm}
Xnetwork vcmnet vcmnet swp swn vgp vgn vcmnet vcmnet 0 integrator_rc

* Clock, reset and a decision that toggles every clock. d changes 0.5 ns after the rising edge,
* about when the comparator's SR latch would, and q then toggles at every falling edge from
* 12.5 ns on: up at 12.5, 22.5, 32.5 and 42.5 ns, down at 17.5, 27.5, 37.5 and 47.5 ns.
Vclk sclk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
Rclk sclk clk 50
Vd sd 0 pulse(0 {vdd} 0.5n 50p 50p {tclk-50p} {2*tclk})
Rd sd d 50
Vrst srst 0 pwl(0 0 6n 0 6.05n {vdd})
Rrst srst rst_b 50

* retiming as in the slice
Xclkinv clkff clk vdd 0 sg13g2_inv_1
Xff q qb clkff d rst_b vdd 0 sg13g2_dfrbp_1
Xdac q qb refp refn swp swn vdd 0 dac

* wire estimates and next stage as in the slice and its testbenches
Cwclkff clkff 0 2f
Cwd d 0 2f
Cwq q 0 2f
Cwqb qb 0 2f
Cloadq q 0 5f
Cloadqb qb 0 5f

* channel currents of the four gates on each switch node
.save i(Vrefp) i(Vrefn) v(q)
.save @n.xdac.xm1.nsg13_lv_nmos[ids] @n.xdac.xm2.nsg13_lv_pmos[ids]
.save @n.xdac.xm5.nsg13_lv_nmos[ids] @n.xdac.xm6.nsg13_lv_pmos[ids]
.save @n.xdac.xm3.nsg13_lv_nmos[ids] @n.xdac.xm4.nsg13_lv_pmos[ids]
.save @n.xdac.xm7.nsg13_lv_nmos[ids] @n.xdac.xm8.nsg13_lv_pmos[ids]

.control
tran 2p 50n

* Current drawn from refp and returned into refn at once, less the steady 20 uA through the DAC
* resistors. Most of it charges one switch node up by 200 mV from refp while the other discharges
* into refn, so it loads the references whether or not the gates overlap.
let reference = (-i(Vrefp) + i(Vrefn))/2

* Current through both gates of one switch node at once, the path straight from refp to refn.
* The kit reports ids without its sign, so the smaller of the two sides bounds it from above.
let swp_refp = @n.xdac.xm5.nsg13_lv_nmos[ids] + @n.xdac.xm6.nsg13_lv_pmos[ids]
let swp_refn = @n.xdac.xm1.nsg13_lv_nmos[ids] + @n.xdac.xm2.nsg13_lv_pmos[ids]
let swn_refp = @n.xdac.xm3.nsg13_lv_nmos[ids] + @n.xdac.xm4.nsg13_lv_pmos[ids]
let swn_refn = @n.xdac.xm7.nsg13_lv_nmos[ids] + @n.xdac.xm8.nsg13_lv_pmos[ids]
let swp_through = swp_refp + (swp_refn - swp_refp)*(swp_refn lt swp_refp)
let swn_through = swn_refp + (swn_refn - swn_refp)*(swn_refn lt swn_refp)
let through = swp_through + (swn_through - swp_through)*(swn_through gt swp_through)

* worst of four transitions each way, q alternating up and down
let reference_peak = 0*vector(2)
let reference_charge = 0*vector(2)
let through_peak = 0*vector(2)
let through_charge = 0*vector(2)
let up = 1
let k = 0
while k < 8
  let edge = 12.5n + k*5n
  let base_from = edge - 1.5n
  let base_to = edge - 0.1n
  let window_to = edge + 2n

  * A failed measure keeps the value set here, which the check below catches.
  let q_before = 1e30
  let q_after = 1e30
  let base = 1e30
  let top = 1e30
  let area = 1e30
  let through_top = 1e30
  let through_area = 1e30
  meas tran q_before find v(q) at=$&base_to
  meas tran q_after find v(q) at=$&window_to
  meas tran base avg reference from=$&base_from to=$&base_to
  meas tran top max reference from=$&edge to=$&window_to
  meas tran area integ reference from=$&edge to=$&window_to
  meas tran through_top max through from=$&edge to=$&window_to
  meas tran through_area integ through from=$&edge to=$&window_to
  if q_before + q_after + base + top + area + through_top + through_area > 1e29
    echo "error: a measure failed at the falling edge at $&edge s"
    quit 1
  end
  if (q_after - q_before)*(2*up - 1) < half
    echo "error: q did not switch at the falling edge at $&edge s"
    quit 1
  end

  let way = 1 - up
  let peak = top - base
  let charge = area - base*2n
  let reference_peak[way] = reference_peak[way] + (peak - reference_peak[way])*(peak gt reference_peak[way])
  let reference_charge[way] = reference_charge[way] + (charge - reference_charge[way])*(charge gt reference_charge[way])
  let through_peak[way] = through_peak[way] + (through_top - through_peak[way])*(through_top gt through_peak[way])
  let through_charge[way] = through_charge[way] + (through_area - through_charge[way])*(through_area gt through_charge[way])
  let up = 1 - up
  let k = k + 1
end

let reference_up_ma = reference_peak[0]*1e3
let reference_up_fc = reference_charge[0]*1e15
let reference_down_ma = reference_peak[1]*1e3
let reference_down_fc = reference_charge[1]*1e15
let through_up_ma = through_peak[0]*1e3
let through_up_fc = through_charge[0]*1e15
let through_down_ma = through_peak[1]*1e3
let through_down_fc = through_charge[1]*1e15
print reference_up_ma reference_up_fc reference_down_ma reference_down_fc
print through_up_ma through_up_fc through_down_ma through_down_fc
.endc
.end
