Dip of the losing SR latch input against the comparator input
.include ../circuits/comparator.spice

* one channel: static input from 100 Ohm and 0.5 pF, flip-flop loads as in the slice
.subckt channel vsup clks clkbs params: vid=1m
Vp sp 0 {vdd/2+vid/2}
Vn sn 0 {vdd/2-vid/2}
Rp sp inp 100
Rn sn inn 100
Cp inp 0 0.5p
Cn inn 0 0.5p
Rclk clks clk 50
Rclkb clkbs clkb 50
Xdut inp inn clk q qb vsup 0 comparator
Xffq dq dqb clkb q vsup vsup 0 sg13g2_dfrbp_1
Xffqb dbq dbqb clkb qb vsup vsup 0 sg13g2_dfrbp_1
.ends channel

* ya inverter alone (XM11, XM12 sizes) for its static trip point
Vtrip tripin 0 0
XMtripn tripout tripin 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMtripp tripout tripin vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* clocks, rising edges at 1 ns + k 5 ns
Vclk clks 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Vclkb clkbs 0 pulse({vdd} 0 1n 50p 50p 2.45n 5n)
Vdd vdd 0 {vdd}

* A positive input sets q, so yb and rn are on the losing side.
Xc1 vdd clks clkbs channel vid=0.5m
Xc2 vdd clks clkbs channel vid=1.4m
Xc3 vdd clks clkbs channel vid=5m
Xc4 vdd clks clkbs channel vid=20m

.csparam supply={vdd}

.control
dc Vtrip 0 $&supply 1m
let trip_static = 1e30
meas dc trip_static find v(tripin) when v(tripout)=$&supply/2
if trip_static > 1e29
  echo "error: no static trip point found"
  quit 1
end

foreach k 1 2 3 4
  save v(xc{$k}.xdut.ya) v(xc{$k}.xdut.yb) v(xc{$k}.xdut.yai) v(xc{$k}.xdut.sn) v(xc{$k}.xdut.rn) v(xc{$k}.q) v(xc{$k}.qb)
end
save v(vdd)
tran 2p 13.5n
let half = v(vdd)[0]/2

* Second evaluation, 6 to 8.5 ns, with q already high: the dip of the losing yb and of rn, the
* winner's ya as its yai crosses half the supply, the time both SR inputs spend below half the
* supply at once, and the glitch that this puts on qb.
* A failed measure keeps the value set here, which the check below catches.
foreach k 1 2 3 4
  let yb_min_$k = 1e30
  let rn_min_$k = 1e30
  let sn_min_$k = 1e30
  let trip_$k = 1e30
  let qb_max_$k = 1e30
  let q_end_$k = 1e30
  let both_ps_$k = 1e30
  meas tran yb_min_$k min v(xc{$k}.xdut.yb) from=6n to=8.5n
  meas tran rn_min_$k min v(xc{$k}.xdut.rn) from=6n to=8.5n
  meas tran sn_min_$k min v(xc{$k}.xdut.sn) from=6n to=8.5n
  meas tran trip_$k find v(xc{$k}.xdut.ya) when v(xc{$k}.xdut.yai)=$&half rise=2
  meas tran qb_max_$k max v(xc{$k}.qb) from=6n to=8.5n
  meas tran q_end_$k find v(xc{$k}.q) at=8.5n
  let both = (v(xc{$k}.xdut.sn) lt half)*(v(xc{$k}.xdut.rn) lt half)*(time ge 6n)*(time le 8.5n)
  meas tran both_ps_$k integ both from=6n to=8.5n
  if yb_min_$k + rn_min_$k + sn_min_$k + trip_$k + qb_max_$k + q_end_$k + both_ps_$k > 1e29
    echo "error: a measure failed in channel $k"
    quit 1
  end
  let both_ps_$k = both_ps_$k*1e12
  if q_end_$k < half
    echo "error: channel $k decided q low for a positive input"
    quit 1
  end
end

echo "input mV, losing yb min V, rn min V, sn min V, winner's ya at yai = vdd/2 V, both SR inputs low ps, qb peak V"
echo "0.5 $&yb_min_1 $&rn_min_1 $&sn_min_1 $&trip_1 $&both_ps_1 $&qb_max_1"
echo "1.4 $&yb_min_2 $&rn_min_2 $&sn_min_2 $&trip_2 $&both_ps_2 $&qb_max_2"
echo "5 $&yb_min_3 $&rn_min_3 $&sn_min_3 $&trip_3 $&both_ps_3 $&qb_max_3"
echo "20 $&yb_min_4 $&rn_min_4 $&sn_min_4 $&trip_4 $&both_ps_4 $&qb_max_4"
.endc
.end
