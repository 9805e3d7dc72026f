JONRI comparator characterisation
.include ../circuits/comparator.spice

* one test channel: source impedance, next-stage load, the slice's clock path, flip-flop loads
* The delay cell and buffer run from the flip-flop supply, so that idd is the comparator's own. The
* delays and the slack are still taken from clk, ahead of the delay cell.
.subckt channel vsup vsupf clks clkbs params: vid=0 flip=1 rs=10k
Vp sp 0 PULSE({vdd/2+vid/2} {vdd/2+flip*vid/2} 4n 50p 50p 4.95n 10n)
Vn sn 0 PULSE({vdd/2-vid/2} {vdd/2-flip*vid/2} 4n 50p 50p 4.95n 10n)
Rp sp inp {rs}
Rn sn inn {rs}
Cp inp 0 0.5p
Cn inn 0 0.5p
Rclk clks clk 50
Rclkb clkbs clkb 50
Xclkdly clkd clk vsupf 0 sg13g2_dlygate4sd3_1
Xclkbuf clkc clkd vsupf 0 sg13g2_buf_2
Cwclkd clkd 0 2f
Cwclkc clkc 0 2f
Xdut inp inn clkc q qb vsup 0 comparator
Xffq dq dqb clkb q vsupf vsupf 0 sg13g2_dfrbp_1
Xffqb dbq dbqb clkb qb vsupf vsupf 0 sg13g2_dfrbp_1
.ends channel

* clocks, rising edges at 1 ns + k 5 ns
Vclk clks 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Vclkb clkbs 0 PULSE({vdd} 0 1n 50p 50p 2.45n 5n)
Vff vsupf 0 {vdd}

* static inputs at 10 kOhm, one toggling input at 1 kOhm
* The toggling channel uses the lower source resistance so that its input settles within one
* reset phase. It sets the supply current with the SR latch switching every cycle.
V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd}
V3 vdd3 0 {vdd}
V4 vdd4 0 {vdd}
V5 vdd5 0 {vdd}
V6 vdd6 0 {vdd}
V7 vdd7 0 {vdd}
Xc1 vdd1 vsupf clks clkbs channel vid=1m
Xc2 vdd2 vsupf clks clkbs channel vid=-1m
Xc3 vdd3 vsupf clks clkbs channel vid=10m
Xc4 vdd4 vsupf clks clkbs channel vid=-10m
Xc5 vdd5 vsupf clks clkbs channel vid=100m
Xc6 vdd6 vsupf clks clkbs channel vid=-100m
Xc7 vdd7 vsupf clks clkbs channel vid=10m flip=-1 rs=1k

* SR latches start opposite to the first decision
.ic v(xc1.q)=0 v(xc2.q)={vdd} v(xc3.q)=0 v(xc4.q)={vdd} v(xc5.q)=0 v(xc6.q)={vdd} v(xc7.q)=0

.control
foreach k 1 2 3 4 5 6 7
  save v(xc{$k}.clk) v(xc{$k}.q) v(xc{$k}.qb) v(xc{$k}.dq) v(xc{$k}.inp) v(xc{$k}.inn) v(xc{$k}.sp) v(xc{$k}.sn) i(v$k)
end
save v(vdd1)
tran 5p 21n
let half = v(vdd1)[0]/2
let fail = 0

* delay from the first rising edge, the later of q and qb
foreach k 1 3 5 7
  let dq$k = -1
  let dqb$k = -1
  meas tran dq$k TRIG v(xc{$k}.clk) VAL=$&half RISE=1 TARG v(xc{$k}.q) VAL=$&half RISE=1
  meas tran dqb$k TRIG v(xc{$k}.clk) VAL=$&half RISE=1 TARG v(xc{$k}.qb) VAL=$&half FALL=1
end
foreach k 2 4 6
  let dq$k = -1
  let dqb$k = -1
  meas tran dq$k TRIG v(xc{$k}.clk) VAL=$&half RISE=1 TARG v(xc{$k}.q) VAL=$&half FALL=1
  meas tran dqb$k TRIG v(xc{$k}.clk) VAL=$&half RISE=1 TARG v(xc{$k}.qb) VAL=$&half RISE=1
end
foreach k 1 2 3 4 5 6 7
  if dq$k < 0 or dqb$k < 0
    echo "error: no output edge in channel $k"
    let fail = 1
  end
end

* decision before each falling edge, and the retimed flip-flop output before the next rising edge
let e1 = 1
let e2 = -1
let e3 = 1
let e4 = -1
let e5 = 1
let e6 = -1
let e7 = 1
let wrong = 0
foreach k 1 2 3 4 5 6 7
  let g$k = 0
  foreach n 0 1 2 3
    let tq = 3.3e-9 + $n*5e-9
    let tf = 5.5e-9 + $n*5e-9
    let qv = -1
    let fv = -1
    meas tran qv FIND v(xc{$k}.q) AT=$&tq
    meas tran fv FIND v(xc{$k}.dq) AT=$&tf
    if qv < 0 or fv < 0
      echo "error: missing sample in channel $k"
      let fail = 1
    end
    let sq = 2*(qv gt half)-1
    if $n = 0
      let g$k = sq
    end
    if sq ne e$k
      echo "error: wrong decision in channel $k, cycle $n"
      let wrong = wrong + 1
    end
    if (2*(fv gt half)-1) ne e$k
      echo "error: flip-flop holds the wrong decision in channel $k, cycle $n"
      let fail = 1
    end
    if $k = 7
      let e7 = -e7
    end
  end
end
if wrong > 0
  let fail = 1
end

* kickback on the 10 kOhm channels
let kick = 0
let kickd = 0
foreach k 1 2 3 4 5 6
  let ep = v(xc{$k}.inp)-v(xc{$k}.sp)
  let en = v(xc{$k}.inn)-v(xc{$k}.sn)
  let kick = max(kick, max(vecmax(abs(ep)), vecmax(abs(en))))
  let kickd = max(kickd, vecmax(abs(ep-en)))
end

* supply current over three whole cycles
let idd = 0
foreach k 1 2 3 4 5 6 7
  let ik = 1
  meas tran ik AVG i(v$k) FROM=6n TO=21n
  if ik > 0
    echo "error: no supply current in channel $k"
    let fail = 1
  end
  let idd = max(idd, -ik)
end
let istat = 1
meas tran istat AVG i(v1) FROM=6n TO=21n
if istat > 0
  let fail = 1
end

let delay_ns = max(max(dq1, dqb1), max(dq2, dqb2))*1e9
let delay_10mv_ns = max(max(dq3, dqb3), max(dq4, dqb4))*1e9
let delay_100mv_ns = max(max(dq5, dqb5), max(dq6, dqb6))*1e9
let slack_ns = 2.5 - delay_ns
let sign_p1mv = g1
let sign_n1mv = g2
let sign_p10mv = g3
let sign_n10mv = g4
let sign_p100mv = g5
let sign_n100mv = g6
let signs_wrong = wrong
let idd_ua = idd*1e6
let idd_static_ua = -istat*1e6
let kickback_mv = kick*1e3
let kickback_diff_mv = kickd*1e3
print delay_ns delay_10mv_ns delay_100mv_ns slack_ns
print sign_p1mv sign_n1mv sign_p10mv sign_n10mv sign_p100mv sign_n100mv signs_wrong
print idd_ua idd_static_ua kickback_mv kickback_diff_mv
if fail > 0
  quit 1
end
.endc
.end
