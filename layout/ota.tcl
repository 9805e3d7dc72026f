# OTA cell of circuits/ota.spice, drawn in batch Magic from the kit's generators (um)

# device sizes, the one place to edit them
# key: type, w (total, um), l (um), fingers. The arrays in_n, in_p, pair and mir interleave two
# devices A B B A with a dummy finger at each end; their w and fingers are per device, and their
# fingers must be a multiple of 4. ravg and rbias: w, total l, series segments; cavg: w, l.
array set SIZE {
  in_n   {nmos 27.6  2   4}
  in_p   {pmos 110.4 1   12}
  dio_n  {nmos 0.72  2   1}
  dio_p  {pmos 2.43  0.8 2}
  crs_n  {nmos 1.04  1.5 1}
  crs_p  {pmos 4.41  0.8 2}
  sen_n  {nmos 0.37  2   1}
  sen_p  {pmos 1.48  1   1}
  cmf_n  {nmos 0.21  2   1}
  cmf_p  {pmos 0.83  1   1}
  hlp_n  {nmos 7.72  2   1}
  hlp_p  {pmos 30.9  1   3}
  bias   {nmos 2.0   1   1}
  tail   {nmos 28.0  1   4}
  pair   {nmos 40.0  0.5 4}
  mir    {pmos 32.0  1   4}
  ravg   {rppd 0.5   385 20}
  rbias  {rppd 0.5   90  8}
  cavg   {cmim 8     8   1}
}

# kit figures: DC current density (mA/um and mA a cut, from the tech LEF) and the spacing of small
# via arrays (Magic cuts 0.19 um squares 0.22 um apart, and 0.29 um apart once both sides of the
# drawn via reach 1.42 um, which the arrays here never do)
array set DENSITY {metal1 1.0 metal2 2.0 metal3 2.0 metal4 2.0 metal5 2.0}
set CUT_MA 0.4
set CUT_PITCH 0.41

# drawing
proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
  box values [g5 [expr {min($x1, $x2)}]] [g5 [expr {min($y1, $y2)}]] [g5 [expr {max($x1, $x2)}]] [g5 [expr {max($y1, $y2)}]]
  paint $layer
}
proc hwire {layer x1 x2 y {h 0.3}} {
  rect $layer [expr {min($x1, $x2) - $h / 2.}] [expr {$y - $h / 2.}] [expr {max($x1, $x2) + $h / 2.}] [expr {$y + $h / 2.}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
  rect $layer [expr {$x - $w / 2.}] [expr {min($y1, $y2) - $w / 2.}] [expr {$x + $w / 2.}] [expr {max($y1, $y2) + $w / 2.}]
}

# a via of layer n (1 to 4) over a drawn area, with its two metals grown by {x y} around it
set METAL {metal1 metal2 metal3 metal4 metal5}
proc via {n x1 y1 x2 y2 {lower {0.05 0.05}} {upper {0.05 0.05}}} {
  global METAL
  lassign $lower lx ly
  lassign $upper ux uy
  rect [lindex $METAL [expr {$n - 1}]] [expr {$x1 - $lx}] [expr {$y1 - $ly}] [expr {$x2 + $lx}] [expr {$y2 + $ly}]
  rect [lindex $METAL $n] [expr {$x1 - $ux}] [expr {$y1 - $uy}] [expr {$x2 + $ux}] [expr {$y2 + $uy}]
  rect via$n $x1 $y1 $x2 $y2
}
proc dot {n x y {lower {0.05 0.05}} {upper {0.05 0.05}}} {
  via $n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $lower $upper
}
# via1 and via2 stacked, with enough Metal2 between them for M2.d, reaching towards dir if given
proc stack {x y {lower {0.05 0.05}} {dir 0}} {
  dot 1 $x $y $lower
  dot 2 $x $y
  if {$dir} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - $dir * 0.15}] [expr {$x + 0.15}] [expr {$y + $dir * 0.35}]
  } else {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
  }
}
# via3 and via4 with Metal4 pads large enough for M4.d
proc v3 {x y} {
  rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
  rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc v4 {x y} {
  rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  rect metal5 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# cols x rows cuts centred on x y; returns the count
proc cuts {n x y cols rows {lower {0.05 0.05}}} {
  global CUT_PITCH
  set hx [expr {(0.22 + ($cols - 1) * $CUT_PITCH) / 2.}]
  set hy [expr {(0.22 + ($rows - 1) * $CUT_PITCH) / 2.}]
  if {$hx >= 0.7 && $hy >= 0.7} { error "via$n array $cols x $rows at $x $y is wide enough for the larger spacing" }
  via $n [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] $lower
  return [expr {$cols * $rows}]
}

# supply checks: a rail's width and a join's cuts against the current it carries at ff
proc rail {name layer x1 y1 x2 y2 ma} {
  global DENSITY
  set width [expr {min(abs($x2 - $x1), abs($y2 - $y1))}]
  if {$width * $DENSITY($layer) < $ma} { error "$name: $width um of $layer carries only [expr {$width * $DENSITY($layer)}] mA, not $ma" }
  rect $layer $x1 $y1 $x2 $y2
  puts "rail $name: $ma mA on [format %.2f $width] um of $layer"
}
proc joined {name count ma} {
  global CUT_MA
  if {$count * $CUT_MA < $ma} { error "$name: $count cuts carry only [expr {$count * $CUT_MA}] mA, not $ma" }
  puts "join $name: $ma mA through $count cuts"
}

# generated devices
# Each device is centred on its own origin; INFO holds type, width per finger, l, fingers and pitch,
# and a flipped device (right half) has its fingers counted from the right.
set SPOT 0
proc generate {name key {mode single}} {
  global SIZE INFO SPOT
  lassign $SIZE($key) type w l nf
  incr SPOT 100
  box values $SPOT 500 $SPOT 500
  switch $type {
    nmos - pmos {
      if {$mode eq "array"} {
        if {$nf % 4} { error "$key: $nf fingers, not a multiple of 4" }
        set wf [g5 [expr {double($w) / $nf}]]
        set nf [expr {2 * $nf + 2}]
        magic::gencell sg13g2::sg13_lv_$type $name w $wf l $l nf $nf guard 1 viasrc 0 viadrn 0 viagate 0 conn_gates 0
      } elseif {$mode eq "bare"} {
        set wf [g5 [expr {double($w) / $nf}]]
        magic::gencell sg13g2::sg13_lv_$type $name w $wf l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 0 botc 0
        # Below 0.3 um the contacts sit further out than l + 0.38 gives: take them from the cell's edge.
        lassign [half $name] hx
        set INFO($name) [list $type $wf $l $nf [expr {2 * ($hx - 0.15)}] 1]
        return
      } else {
        set wf [g5 [expr {double($w) / $nf}]]
        magic::gencell sg13g2::sg13_lv_$type $name w $wf l $l nf $nf guard 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1
      }
      set INFO($name) [list $type $wf $l $nf [expr {$l + 0.38}] 1]
    }
    rppd {
      if {$nf % 2} { error "$key: $nf segments, not even" }
      set segments [expr {$name eq "ravg" ? 2 * $nf : $nf}]
      magic::gencell sg13g2::rppd $name w $w l [g5 [expr {double($l) / $nf}]] nx $segments bar 0 vias 0 guard 1
      set INFO($name) [list $type $w [g5 [expr {double($l) / $nf}]] $segments 0.98 1]
    }
    cmim {
      magic::gencell sg13g2::cap_cmim $name w $w l $l
      set INFO($name) [list $type $w $l 1 0 1]
    }
  }
}
# move a device's origin to x y, mirrored left to right if asked
proc place {name x y {flip 0}} {
  global INFO ORIGIN
  select cell $name
  if {$flip} {
    sideways
    lset INFO($name) 5 -1
  }
  lassign [box values] x1 y1 x2 y2
  move to [g5 [expr {$x - ($x2 - $x1) / 2.}]] [g5 [expr {$y - ($y2 - $y1) / 2.}]]
  set ORIGIN($name) [list $x $y]
}
proc half {name} {
  select cell $name
  lassign [box values] x1 y1 x2 y2
  return [list [expr {($x2 - $x1) / 2.}] [expr {($y2 - $y1) / 2.}]]
}

# generator geometry, as the kit's mos_draw and res_draw give it: strips at a pitch of l + 0.38,
# contacts 0.07 um inside the diffusion, gate contacts 0.22 um outside it and the guard ring
# 0.59 um outside it and 0.51 um beyond the outer strips (MOS); resistor heads 0.28 um beyond
# the body and the ring 0.71 um beyond the heads, segments 0.98 um apart
proc strip {name k} {
  global INFO ORIGIN
  lassign $INFO($name) type wf l nf p s
  return [expr {[lindex $ORIGIN($name) 0] + $s * ($k - $nf / 2.) * $p}]
}
proc gate {name j} {
  global INFO ORIGIN
  lassign $INFO($name) type wf l nf p s
  return [expr {[lindex $ORIGIN($name) 0] + $s * ($j + 0.5 - $nf / 2.) * $p}]
}
proc ylevel {name what} {
  global INFO ORIGIN
  lassign $INFO($name) type wf l nf p s
  set y [lindex $ORIGIN($name) 1]
  switch $what {
    top      { return [expr {$y + $wf / 2. - 0.07}] }
    bottom   { return [expr {$y - $wf / 2. + 0.07}] }
    padtop   { return [expr {$y + $wf / 2. + 0.22}] }
    padbot   { return [expr {$y - $wf / 2. - 0.22}] }
    ringtop  { return [expr {$y + ($type eq "rppd" ? $l / 2. + 0.99 : $wf / 2. + 0.59)}] }
    ringbot  { return [expr {$y - ($type eq "rppd" ? $l / 2. + 0.99 : $wf / 2. + 0.59)}] }
    headtop  { return [expr {$y + $l / 2. + 0.28}] }
    headbot  { return [expr {$y - $l / 2. - 0.28}] }
  }
}
proc ringx {name} {
  global INFO
  lassign $INFO($name) type wf l nf p s
  return [expr {$type eq "rppd" ? ($nf - 1) / 2. * $p + 0.81 : $nf * $p / 2. + 0.51}]
}
# the generator must agree with the figures above
proc check {name} {
  global INFO
  lassign $INFO($name) type wf l nf p s
  if {$type eq "cmim"} return
  load [instance list celldef $name]
  set fb [property FIXED_BBOX]
  load ota
  if {$fb eq ""} return
  set ry [expr {$type eq "rppd" ? $l / 2. + 0.99 : $wf / 2. + 0.59}]
  lassign [half $name] hx hy
  set margin [expr {$type eq "rppd" || [string match *mos $type] ? 0.46 : 0}]
  if {abs($hx - $margin - [ringx $name]) > 0.006 || abs($hy - $margin - $ry) > 0.006} {
    error "$name: generated as [expr {2 * $hx}] x [expr {2 * $hy}] um, not as the ring at [ringx $name], $ry predicts"
  }
}

# wiring pieces
# an M3 column from x y1 down or up to a Metal2 track at y2
proc column {x y1 y2} {
  vwire metal3 $x $y1 $y2
  dot 2 $x $y2
}
# a device with its gates joined: drains and gate leave on side dir (1 up, -1 down) and the
# sources run the other way to a rail at yrail over the guard ring, which they tie. The exits
# go to EXIT(name,D) and EXIT(name,G); diode 1 ties the gate to the drain instead.
proc single {name dir yrail {diode 0}} {
  global INFO EXIT
  lassign $INFO($name) type wf l nf p s
  set far [ylevel $name [expr {$dir > 0 ? "top" : "bottom"}]]
  set near [ylevel $name [expr {$dir > 0 ? "bottom" : "top"}]]
  set yd [expr {$far - $dir * 0.35}]
  set drains {}
  set sources {}
  for {set k 0} {$k <= $nf} {incr k} {
    if {$k % 2} { lappend sources [strip $name $k] } else { lappend drains [strip $name $k] }
  }

  # drains, the outer strip leaving
  set xd [lindex $drains 0]
  stack $xd $yd {0.03 0.05}
  foreach x [lrange $drains 1 end] { dot 1 $x $yd {0.03 0.05} }
  if {[llength $drains] > 1} { hwire metal2 [lindex $drains 0] [lindex $drains end] $yd }
  set EXIT($name,D) [list $xd $yd]

  # sources to the rail
  set y1 [expr {$near + $dir * 0.05}]
  set y2 [expr {$nf == 1 ? $far - $dir * 0.05 : $yd - $dir * 0.45}]
  set ring [ylevel $name [expr {$dir > 0 ? "ringbot" : "ringtop"}]]
  foreach x $sources {
    via 1 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}] {0.03 0.05}
    rect metal2 [expr {$x - 0.2}] $yrail [expr {$x + 0.2}] $y2
    dot 1 $x $ring {0.05 0.005}
  }

  # gate
  set yp [ylevel $name [expr {$dir > 0 ? "padtop" : "padbot"}]]
  if {$diode} {
    dot 1 $xd $yp {0.05 0.005}
    vwire metal2 $xd $yd $yp
  } else {
    set xg [lindex $::ORIGIN($name) 0]
    stack $xg $yp {0.05 0.005} $dir
    set EXIT($name,G) [list $xg $yp]
  }
}
# a device without ring or gate contacts (under 0.5 um per finger, where the generator's gate
# bars break M1.b): strips led down to vias below it, gate poly led up to a contact above
proc bare {name yrail} {
  global INFO ORIGIN EXIT
  lassign $INFO($name) type wf l nf p s
  lassign $ORIGIN($name) xc yc
  set yv [expr {$yc - 0.4}]
  foreach k {0 1} {
    set x [strip $name $k]
    rect metal1 [expr {$x - 0.15}] [expr {$yv - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.08}]
  }
  set xd [strip $name 0]
  set xs [strip $name 1]
  stack $xd $yv
  set EXIT($name,D) [list $xd $yv]
  dot 1 $xs $yv
  rect metal2 [expr {$xs - 0.2}] $yrail [expr {$xs + 0.2}] [expr {$yv + 0.15}]
  set yg [expr {$yc + $wf / 2. + 0.5}]
  rect poly [expr {$xc - $l / 2.}] [expr {$yc + $wf / 2. + 0.1}] [expr {$xc + $l / 2.}] [expr {$yg + 0.2}]
  rect polycont [expr {$xc - 0.08}] [expr {$yg - 0.08}] [expr {$xc + 0.08}] [expr {$yg + 0.08}]
  stack $xc $yg
  set EXIT($name,G) [list $xc $yg]
}

# interleaved array: strips S D S D ... with the drains in units A B B A, a dummy finger at
# each end; fills STRIPS(name,S|A|B) and PADS(name,A|B|dummy) with x positions
proc fingers {name} {
  global INFO STRIPS PADS
  lassign $INFO($name) type wf l nf p s
  foreach key {S A B} { set STRIPS($name,$key) {} }
  foreach key {A B dummy} { set PADS($name,$key) {} }
  for {set k 0} {$k <= $nf} {incr k} {
    if {$k % 2 || $k == 0 || $k == $nf} {
      lappend STRIPS($name,S) [strip $name $k]
    } elseif {(($k - 2) / 2) % 4 == 0 || (($k - 2) / 2) % 4 == 3} {
      lappend STRIPS($name,A) [strip $name $k]
    } else {
      lappend STRIPS($name,B) [strip $name $k]
    }
  }
  for {set j 0} {$j < $nf} {incr j} {
    if {$j == 0 || $j == $nf - 1} {
      lappend PADS($name,dummy) [gate $name $j]
    } elseif {(($j - 1) / 2) % 4 == 0 || (($j - 1) / 2) % 4 == 3} {
      lappend PADS($name,A) [gate $name $j]
    } else {
      lappend PADS($name,B) [gate $name $j]
    }
  }
}
# Metal2 strap at y (h tall) over the strips at xs, each with as many via1 cuts as fit; returns the cuts
proc strap {xs y h} {
  set count 0
  foreach x $xs {
    set y1 [expr {$y - $h / 2. + 0.05}]
    set y2 [expr {$y + $h / 2. - 0.05}]
    via 1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 {0.03 0.05}
    incr count [expr {int(($y2 - $y1 + 0.21) / 0.41 + 1e-6)}]
  }
  hwire metal2 [lindex [lsort -real $xs] 0] [lindex [lsort -real $xs] end] $y $h
  return $count
}
# gate pads at xs on the top or bottom row joined by a Metal2 strap
proc padstrap {name side xs} {
  set y [ylevel $name pad$side]
  foreach x $xs { dot 1 $x $y {0.05 0.005} }
  hwire metal2 [lindex [lsort -real $xs] 0] [lindex [lsort -real $xs] end] $y
  return $y
}
# gate pads under 0.09 um2 of Metal1 (M1.d) grown to 0.21 um
proc padfill {name} {
  global INFO PADS
  lassign $INFO($name) type wf l nf p s
  if {($l - 0.04) * 0.16 >= 0.09} return
  foreach side {top bot} {
    set y [ylevel $name pad$side]
    foreach x [concat $PADS($name,A) $PADS($name,B) $PADS($name,dummy)] {
      rect metal1 [expr {$x - ($l - 0.04) / 2.}] [expr {$y - 0.105}] [expr {$x + ($l - 0.04) / 2.}] [expr {$y + 0.105}]
    }
  }
}
# dummy gates tied to their outer strips in Metal1 on one side
proc dummies {name side} {
  global INFO PADS
  lassign $INFO($name) type wf l nf p s
  set yp [ylevel $name pad$side]
  set ys [ylevel $name [expr {$side eq "top" ? "top" : "bottom"}]]
  foreach xg $PADS($name,dummy) xs [list [strip $name 0] [strip $name $nf]] {
    set dir [expr {$yp > $ys ? 1 : -1}]
    rect metal1 [expr {$xs - 0.13}] $ys [expr {$xs + 0.13}] [expr {$yp + $dir * 0.105}]
    rect metal1 $xs [expr {$yp - 0.105}] $xg [expr {$yp + 0.105}]
  }
}

# generate every device
load ota
foreach {name key mode} {
  in_n in_n array   in_p in_p array   mir mir array   pair pair array
  hlp_nL hlp_n single  crs_nL crs_n single  dio_nL dio_n single  sen_nL sen_n bare  cmf_n cmf_n bare
  sen_nR sen_n bare  dio_nR dio_n single  crs_nR crs_n single  hlp_nR hlp_n single
  hlp_pL hlp_p single  crs_pL crs_p single  dio_pL dio_p single  sen_pL sen_p single  cmf_p cmf_p single
  sen_pR sen_p single  dio_pR dio_p single  crs_pR crs_p single  hlp_pR hlp_p single
  tail tail single  bias bias single  rbias rbias single  ravg ravg single  cavgn cavg single  cavgp cavg single
} {
  generate $name $key $mode
  check $name
}
proc hw {name} { return [lindex [half $name] 0] }
proc ringh {name} {
  global INFO
  return [expr {[lindex $INFO($name) 1] / 2. + 0.59}]
}

# columns of the cell: output and input spines, then vss and vdd, outside the widest row
set X1 [g5 [expr {[hw cmf_p] + 2 * ([hw sen_pL] + [hw dio_pL] + [hw crs_pL] + [hw hlp_pL]) + 0.85}]]
set X2 [expr {$X1 + 0.8}]
set X3 [expr {$X2 + 1.45}]
set X4 [expr {$X3 + 2.5}]
set SUPPLY_W 2.0

# rows from the bottom: NMOS loads (exits up), their channel, the NMOS inputs, the PMOS inputs, the
# PMOS loads' channel and row (exits down), then the CMFB rows
set Y(nl_rail) 0.5
set T_NL [expr {$Y(nl_rail) + 1.0 + 2 * max([ringh hlp_nL], [ringh crs_nL], [ringh dio_nL])}]
set Y(nl_cmff) [expr {$T_NL + 1.0}]
set Y(nl_in) [expr {$T_NL + 1.8}]
set Y(nl_out) [expr {$T_NL + 2.6}]
set Y(na_low) [expr {$T_NL + 3.4}]
set Y(na) [expr {$Y(na_low) + [lindex $INFO(in_n) 1] / 2. + 1.02}]
set Y(na_high) [expr {$Y(na) + [lindex $INFO(in_n) 1] / 2. + 1.02}]
set Y(pa_low) [expr {$Y(na_high) + 0.8}]
set Y(pa) [expr {$Y(pa_low) + [lindex $INFO(in_p) 1] / 2. + 1.02}]
set Y(pa_high) [expr {$Y(pa) + [lindex $INFO(in_p) 1] / 2. + 1.02}]
set Y(pl_out) [expr {$Y(pa_high) + 0.8}]
set Y(pl_in) [expr {$Y(pl_out) + 0.8}]
set Y(pl_cmff) [expr {$Y(pl_in) + 0.8}]
set B_PL [expr {$Y(pl_cmff) + 1.0}]
set Y(pl_rail) [expr {$B_PL + 2 * max([ringh hlp_pL], [ringh crs_pL], [ringh dio_pL], [ringh sen_pL]) + 0.5}]
set Y(f) [expr {$Y(pl_rail) + 1.5 + [ringh mir]}]
set T_F [expr {$Y(f) + [ringh mir]}]
set Y(mirror) [expr {$T_F + 1.0}]
set Y(cmfb) [expr {$T_F + 1.8}]
set Y(sense) [expr {$T_F + 2.6}]
set Y(nbias) [expr {$T_F + 3.4}]
set Y(e) [expr {$Y(nbias) + 1.0 + [lindex $INFO(rbias) 2] / 2. + 0.99}]
set Y(er_rail) [expr {$Y(e) + [lindex $INFO(rbias) 2] / 2. + 0.99}]
set Y(r) [expr {$Y(er_rail) + 1.0 + [lindex $INFO(ravg) 2] / 2. + 0.99}]

# NMOS loads, top-aligned under their channel, the right half mirrored
set xpos(cmf) 0
set xpos(sen) [expr {[hw cmf_n] + 0.5 + [hw sen_nL]}]
set xpos(dio) [expr {$xpos(sen) + [hw sen_nL] + 0.5 + [hw dio_nL]}]
set xpos(crs) [expr {$xpos(dio) + [hw dio_nL] + [hw crs_nL]}]
set xpos(hlp) [expr {$xpos(crs) + [hw crs_nL] + [hw hlp_nL]}]
place cmf_n 0 [expr {$T_NL - 0.87 - [lindex $INFO(cmf_n) 1] / 2.}]
foreach {side s flip} {L -1 0 R 1 1} {
  place sen_n$side [expr {$s * $xpos(sen)}] [expr {$T_NL - 0.87 - [lindex $INFO(sen_n$side) 1] / 2.}] $flip
  foreach dev {dio crs hlp} { place ${dev}_n$side [expr {$s * $xpos($dev)}] [expr {$T_NL - [ringh ${dev}_n$side]}] $flip }
}

# NMOS and PMOS inputs, centred
place in_n 0 $Y(na)
place in_p 0 $Y(pa)

# PMOS loads, bottom-aligned over their channel
set xpos(sen) [expr {[hw cmf_p] + [hw sen_pL]}]
set xpos(dio) [expr {$xpos(sen) + [hw sen_pL] + [hw dio_pL]}]
set xpos(crs) [expr {$xpos(dio) + [hw dio_pL] + [hw crs_pL]}]
set xpos(hlp) [expr {$xpos(crs) + [hw crs_pL] + [hw hlp_pL]}]
place cmf_p 0 [expr {$B_PL + [ringh cmf_p]}]
foreach {side s flip} {L -1 0 R 1 1} {
  foreach dev {sen dio crs hlp} { place ${dev}_p$side [expr {$s * $xpos($dev)}] [expr {$B_PL + [ringh ${dev}_p$side]}] $flip }
}

# CMFB: the mirror with the averaging capacitors beside it, then bias resistor, pair, tail and
# bias device, then the averaging resistors
place mir 0 $Y(f)
set xpos(cavg) [expr {[hw mir] + 0.5 + [hw cavgn]}]
place cavgn [expr {-$xpos(cavg)}] $Y(f)
place cavgp $xpos(cavg) $Y(f)
place pair 0 $Y(e)
place rbias [expr {-[hw pair] - [hw rbias]}] $Y(e)
set xpos(tail) [expr {[hw pair] + [hw tail]}]
place tail $xpos(tail) $Y(e)
place bias [expr {$xpos(tail) + [hw tail] + [hw bias]}] $Y(e)
place ravg 0 $Y(r)

# NMOS loads: drains and gates up into their channel, sources down to the rail
set yrail [expr {$Y(nl_rail) + 0.5}]
foreach side {L R} {
  single hlp_n$side 1 $yrail
  single crs_n$side 1 $yrail
  single dio_n$side 1 $yrail 1
  bare sen_n$side $yrail
}
bare cmf_n $yrail

# a load channel: cmff across, each half's output and input tracks out to its spines
proc load_channel {type row} {
  global EXIT Y X1 X2
  foreach {side s} {L -1 R 1} {
    hwire metal2 [expr {$s * $X1}] [lindex $EXIT(dio_$type$side,D) 0] $Y(${row}_out)
    dot 2 [expr {$s * $X1}] $Y(${row}_out)
    foreach dev {hlp crs dio} { column {*}$EXIT(${dev}_$type$side,D) $Y(${row}_out) }
    hwire metal2 [expr {$s * $X2}] [lindex $EXIT(sen_$type$side,G) 0] $Y(${row}_in)
    dot 2 [expr {$s * $X2}] $Y(${row}_in)
    column {*}$EXIT(sen_$type$side,G) $Y(${row}_in)
    column {*}$EXIT(hlp_$type$side,G) $Y(${row}_cmff)
    column {*}$EXIT(sen_$type$side,D) $Y(${row}_cmff)
  }
  hwire metal2 [lindex $EXIT(hlp_${type}L,G) 0] [lindex $EXIT(hlp_${type}R,G) 0] $Y(${row}_cmff)
  column {*}$EXIT(cmf_$type,D) $Y(${row}_cmff)
}

load_channel n nl
column {*}$EXIT(cmf_n,G) $Y(nl_cmff)

# PMOS loads, the same mirrored top to bottom
set yrail [expr {$Y(pl_rail) + 0.5}]
foreach side {L R} {
  single hlp_p$side -1 $yrail
  single crs_p$side -1 $yrail
  single dio_p$side -1 $yrail 1
  single sen_p$side -1 $yrail
}
single cmf_p -1 $yrail 1
load_channel p pl

# cmff from the NMOS channel to the PMOS channel up the centre line, over both input arrays,
# where it crosses the A and B straps alike
vwire metal3 0 $Y(nl_cmff) $Y(pl_cmff)
dot 2 0 $Y(pl_cmff)

# input arrays
# Each array is symmetric top to bottom: A (inp, drains on outn) has its gate strap on the top
# pads and its drain strap above the sources, B (inn, outp) the same below, and a shield on each
# side. A's straps run out to the left spines and B's to the right ones, and each drain strap
# reaches over the array to the cross-coupled gate of the other half.
# Rails: each source strap is 2.0 um of Metal2 with 2 x 4 cuts into the supply spine on each
# side, for 0.878 mA (in_n, vss) and 0.992 mA (in_p, vdd) at ff.
foreach {array xs ma} [list in_n $X3 0.878 in_p $X4 0.992] {
  set yc [lindex $ORIGIN($array) 1]
  set da [expr {[lindex $INFO($array) 1] / 2. - 1.15}]
  fingers $array
  padfill $array
  dummies $array top
  dummies $array bot

  # sources: the strap is the row's rail, tied to the ring and joined to both supply spines
  set count [strap $STRIPS($array,S) $yc 2.0]
  joined "$array source strips" $count $ma
  rail "$array source" metal2 [expr {-$xs - 1.0}] [expr {$yc - 1.0}] [expr {$xs + 1.0}] [expr {$yc + 1.0}] $ma
  foreach s {-1 1} {
    cuts 1 [expr {$s * ([lindex $ORIGIN($array) 0] + [ringx $array])}] $yc 1 2 {0.005 0.05}
    joined "$array source, spine [expr {$s < 0 ? "left" : "right"}]" [cuts 2 [expr {$s * $xs}] $yc 2 4] $ma
  }

  # drains and gates
  set x_cross [lindex $ORIGIN([expr {$array eq "in_n" ? "crs_nR" : "crs_pR"}]) 0]
  strap $STRIPS($array,A) [expr {$yc + $da}] 0.7
  hwire metal2 [expr {-$X1}] $x_cross [expr {$yc + $da}] 0.7
  cuts 2 [expr {-$X1}] [expr {$yc + $da}] 1 2
  strap $STRIPS($array,B) [expr {$yc - $da}] 0.7
  hwire metal2 [expr {-$x_cross}] $X1 [expr {$yc - $da}] 0.7
  cuts 2 $X1 [expr {$yc - $da}] 1 2
  set x_pad [lindex $PADS($array,A) end]
  set y [padstrap $array top $PADS($array,A)]
  hwire metal2 [expr {-$X2}] $x_pad $y
  dot 2 [expr {-$X2}] $y
  set y [padstrap $array bot $PADS($array,B)]
  hwire metal2 [expr {-$x_pad}] $X2 $y
  dot 2 $X2 $y
}

# shields above and below each input array
foreach {low high xs} [list $Y(na_low) $Y(na_high) $X3 $Y(pa_low) $Y(pa_high) $X4] {
  foreach y [list $low $high] {
    hwire metal2 [expr {-$xs}] $xs $y
    foreach s {-1 1} { cuts 2 [expr {$s * $xs}] $y 2 1 }
  }
}

# cross-coupled gates: each column drops from the input array's drain strap that carries the
# opposite output (A outn, B outp) to the gate pad
foreach {dev array strap} {
  crs_nL in_n B
  crs_nR in_n A
  crs_pL in_p B
  crs_pR in_p A
} {
  set da [expr {[lindex $INFO($array) 1] / 2. - 1.15}]
  set y [expr {[lindex $ORIGIN($array) 1] + ($strap eq "A" ? $da : -$da)}]
  lassign $EXIT($dev,G) x yg
  dot 2 $x $y
  vwire metal3 $x $y $yg
}

# CMFB mirror: mirror plate over the A drains and all gate pads at the top, cmfb strap in the
# middle, sources down into the PMOS load rail
fingers mir
dummies mir bot
set yc $Y(f)
set da [expr {[lindex $INFO(mir) 1] / 2. - 1.15}]
strap $STRIPS(mir,A) [expr {$yc + $da}] 0.7
padstrap mir top [concat $PADS(mir,A) $PADS(mir,B)]
rect metal2 [expr {[strip mir 1] - 0.15}] [expr {$yc + $da - 0.35}] [expr {[strip mir [lindex $INFO(mir) 3]] - [lindex $INFO(mir) 4] + 0.15}] [expr {[ylevel mir padtop] + 0.15}]
strap $STRIPS(mir,B) [expr {$yc + 0.75}] 0.7
set count [strap $STRIPS(mir,S) [expr {$yc - 1.8}] 1.6]
joined "mir source strips" $count 0.293
rect metal2 [expr {[strip mir 0] - 0.2}] [expr {$Y(pl_rail) + 0.5}] [expr {[strip mir [lindex $INFO(mir) 3]] + 0.2}] [expr {$yc - 1.0}]
foreach x [lrange $STRIPS(mir,S) 2 end-2] { dot 1 $x [ylevel mir ringbot] {0.05 0.005} }
set x [lindex $STRIPS(mir,A) 0]
dot 2 $x [expr {$yc + $da}]
column $x [expr {$yc + $da}] $Y(mirror)
set x [lindex $STRIPS(mir,B) 0]
dot 2 $x [expr {$yc + 0.75}]
column $x [expr {$yc + 0.75}] $Y(cmfb)
set xpos(mir_cmfb) $x

# CMFB pair: drains (A mirror, B cmfb) below the sources (tail), gates on the bottom pads
# (sense) and the top pads (vcm)
fingers pair
padfill pair
dummies pair top
set yc $Y(e)
strap $STRIPS(pair,S) [expr {$yc + 1.8}] 1.0
strap $STRIPS(pair,A) [expr {$yc - 3.9}] 0.7
strap $STRIPS(pair,B) [expr {$yc - 2.6}] 0.7
set sense_pads $PADS(pair,A)
set vcm_pads $PADS(pair,B)
set y [padstrap pair bot $sense_pads]
set x [lindex $sense_pads 0]
dot 2 $x $y
column $x $y $Y(sense)
padstrap pair top $vcm_pads
set x [lindex $STRIPS(pair,A) end]
dot 2 $x [expr {$yc - 3.9}]
column $x [expr {$yc - 3.9}] $Y(mirror)
hwire metal2 [lindex $STRIPS(mir,A) 0] $x $Y(mirror)
set x [lindex $STRIPS(pair,B) end]
dot 2 $x [expr {$yc - 2.6}]
column $x [expr {$yc - 2.6}] $Y(cmfb)
hwire metal2 $xpos(mir_cmfb) $x $Y(cmfb)

# tail and bias device: drains and gates down, sources up to the rail; the tail's drain climbs
# to the pair's source strap
set yrail $Y(er_rail)
single tail -1 $yrail
single bias -1 $yrail 1
lassign $EXIT(tail,D) x y
vwire metal3 $x $y [expr {$yc + 1.8}]
dot 2 $x [expr {$yc + 1.8}]
hwire metal2 [lindex $STRIPS(pair,S) end] $x [expr {$yc + 1.8}] 0.6
column {*}$EXIT(tail,G) $Y(nbias)
column {*}$EXIT(bias,D) $Y(nbias)

# bias resistor: segments in series from vdd (first, bottom) to nbias (last, bottom)
lassign $INFO(rbias) type w l n
set ytop [ylevel rbias headtop]
set ybot [ylevel rbias headbot]
for {set i 0} {$i < $n} {incr i} {
  set xr($i) [strip rbias [expr {$i + 0.5}]]
  foreach y [list $ytop $ybot] { rect metal1 [expr {$xr($i) - 0.25}] [expr {$y - 0.15}] [expr {$xr($i) + 0.25}] [expr {$y + 0.15}] }
}
for {set i 0} {$i < $n - 1} {incr i} {
  hwire metal1 $xr($i) $xr([expr {$i + 1}]) [expr {$i % 2 ? $ybot : $ytop}]
}
foreach {i track} [list 0 $Y(nbias) [expr {$n - 1}] $Y(nbias)] {
  stack $xr($i) $ybot {0.15 0.05}
  column $xr($i) $ybot $track
}
foreach i [list 1 [expr {$n - 2}]] { dot 1 $xr($i) [ylevel rbias ringtop] {0.05 0.005} }
hwire metal2 [expr {-$X4}] $xr(0) $Y(nbias)
dot 2 [expr {-$X4}] $Y(nbias)
hwire metal2 $xr([expr {$n - 1}]) [lindex $EXIT(bias,D) 0] $Y(nbias)

# averaging capacitors: the bottom plate (sense) up to the sense track, the top plate (outn,
# outp) out to its side on TopMetal1 and down to the output spine
foreach {cap s} {cavgn -1 cavgp 1} {
  lassign $ORIGIN($cap) ox oy
  set hw [hw $cap]
  set yb [expr {$oy + $hw + 0.6}]
  rect metal5 [expr {$ox - 0.3}] [expr {$oy + $hw - 0.1}] [expr {$ox + 0.3}] [expr {$yb + 0.3}]
  v4 $ox $yb
  v3 $ox $yb
  column $ox $yb $Y(sense)
  set xv [expr {$ox + $s * ($hw + 1.0)}]
  rect metal6 $ox [expr {$oy - 1.0}] [expr {$xv + $s * 0.95}] [expr {$oy + 1.0}]
  rect metal5 [expr {$xv - 0.31}] [expr {$oy - 1.3}] [expr {$xv + 0.31}] [expr {$oy + 0.31}]
  rect via5 [expr {$xv - 0.31}] [expr {$oy - 0.31}] [expr {$xv + 0.31}] [expr {$oy + 0.31}]
  v4 $xv [expr {$oy - 1.0}]
  v3 $xv [expr {$oy - 1.0}]
  hwire metal3 $xv [expr {$s * $X1}] [expr {$oy - 1.0}]
}

# averaging resistors: two chains interleaved A B B A, A from outn at the left end to sense
# at the right end, B from outp next to it back to sense next to outn. Links alternate between
# the top and bottom heads; a link past other segments is a Metal2 jump, and the A jumps all
# fall on the top and the B jumps on the bottom, so they never meet.
lassign $INFO(ravg) type w l n
set ytop [ylevel ravg headtop]
set ybot [ylevel ravg headbot]
set chainA {}
set chainB {}
for {set i 0} {$i < $n} {incr i} {
  set xr($i) [strip ravg [expr {$i + 0.5}]]
  foreach y [list $ytop $ybot] { rect metal1 [expr {$xr($i) - 0.25}] [expr {$y - 0.15}] [expr {$xr($i) + 0.25}] [expr {$y + 0.15}] }
  if {$i % 4 == 0 || $i % 4 == 3} { lappend chainA $i } else { set chainB [linsert $chainB 0 $i] }
}
foreach chain [list $chainA $chainB] {
  for {set k 0} {$k < [llength $chain] - 1} {incr k} {
    set i [lindex $chain $k]
    set j [lindex $chain [expr {$k + 1}]]
    set y [expr {$k % 2 ? $ybot : $ytop}]
    if {abs($i - $j) == 1} {
      hwire metal1 $xr($i) $xr($j) $y
    } else {
      dot 1 $xr($i) $y {0.15 0.05}
      dot 1 $xr($j) $y {0.15 0.05}
      hwire metal2 $xr($i) $xr($j) $y
    }
  }
}
# ends: outn and outp out to their spines, the two sense ends joined over the bodies
foreach {i s} [list [lindex $chainA 0] -1 [lindex $chainB 0] 1] {
  dot 1 $xr($i) $ybot {0.15 0.05}
  hwire metal2 $xr($i) [expr {$s * $X1}] $ybot
  dot 2 [expr {$s * $X1}] $ybot
}
set ysense [expr {$ybot + 0.6}]
foreach i [list [lindex $chainA end] [lindex $chainB end]] {
  vwire metal1 $xr($i) $ybot $ysense
  dot 1 $xr($i) $ysense
}
hwire metal2 $xr([lindex $chainB end]) $xr([lindex $chainA end]) $ysense
set xpos(sense) [expr {-[hw pair] - 2 * [hw rbias] - 1.0}]
dot 2 $xpos(sense) $ysense
column $xpos(sense) $ysense $Y(sense)
hwire metal2 $xpos(sense) [lindex $ORIGIN(cavgp) 0] $Y(sense)
foreach x {-10 0 10} {
  dot 1 $x [ylevel ravg ringbot] {0.05 0.005}
  vwire metal2 $x $Y(er_rail) [ylevel ravg ringbot]
}

# supply rails and spines, each with its current at ff, 85 C, 1.26 V (mA, operating point of
# the extracted cell) beside its width and cuts
# NMOS loads, sense and cmff diode: 0.376 mA
rail "NMOS load rail" metal2 [expr {-$X3 - 1.0}] $Y(nl_rail) [expr {$X3 + 1.0}] [expr {$Y(nl_rail) + 1.0}] 0.376
foreach s {-1 1} { joined "NMOS load rail to vss" [cuts 2 [expr {$s * $X3}] [expr {$Y(nl_rail) + 0.5}] 2 2] 0.376 }
# PMOS loads, sense and cmff diode, 0.308 mA, and the CMFB mirror above, 0.293 mA
rail "PMOS load rail" metal2 [expr {-$X4 - 1.0}] $Y(pl_rail) [expr {$X4 + 1.0}] [expr {$Y(pl_rail) + 1.0}] 0.601
foreach s {-1 1} { joined "PMOS load rail to vdd" [cuts 2 [expr {$s * $X4}] [expr {$Y(pl_rail) + 0.5}] 2 2] 0.601 }
# CMFB tail and bias device: 0.314 mA
rail "CMFB rail" metal2 [expr {-$X3 - 1.0}] [expr {$Y(er_rail) - 0.4}] [expr {$X3 + 1.0}] [expr {$Y(er_rail) + 0.4}] 0.314
foreach s {-1 1} { joined "CMFB rail to vss" [cuts 2 [expr {$s * $X3}] $Y(er_rail) 2 1] 0.314 }
# spines: all of vss, 1.568 mA, and all of vdd, 1.613 mA, in case one side takes the whole current
foreach s {-1 1} {
  rail "vss spine" metal3 [expr {$s * $X3 - $SUPPLY_W / 2.}] $Y(nl_rail) [expr {$s * $X3 + $SUPPLY_W / 2.}] [expr {$Y(er_rail) + 0.4}] 1.568
  rail "vdd spine" metal3 [expr {$s * $X4 - $SUPPLY_W / 2.}] [expr {$Y(pa_low) - 0.5}] [expr {$s * $X4 + $SUPPLY_W / 2.}] [expr {$Y(nbias) + 0.5}] 1.613
}

# signal spines: outputs from the NMOS channel to the averaging resistors, inputs between the channels
foreach s {-1 1} {
  vwire metal3 [expr {$s * $X1}] $Y(nl_out) [ylevel ravg headbot]
  vwire metal3 [expr {$s * $X2}] $Y(nl_in) $Y(pl_in)
}

# labels: ports in the schematic's order on metal, then the inner nets that benches probe
set ymid [expr {($Y(na) + $Y(pa)) / 2.}]
set n 0
foreach {net layer x y} [list \
    inp metal3 [expr {-$X2}] $ymid  inn metal3 $X2 $ymid  outp metal3 $X1 $ymid  outn metal3 [expr {-$X1}] $ymid \
    vcm metal2 0 [ylevel pair padtop]  cmfb metal2 $xpos(mir_cmfb) $Y(cmfb)  cmff metal2 0 $Y(nl_cmff) \
    vdd metal3 [expr {-$X4}] $Y(pl_rail)  vss metal3 [expr {-$X3}] $Y(nl_rail) \
    sense metal2 $xpos(sense) $Y(sense)  tail metal2 [lindex $STRIPS(pair,S) 0] [expr {$Y(e) + 1.8}] \
    nbias metal2 [lindex $EXIT(bias,D) 0] $Y(nbias)  mirror metal2 [lindex $STRIPS(mir,A) 0] $Y(mirror)] {
  box values [g5 $x] [g5 $y] [g5 $x] [g5 $y]
  label $net c $layer
  if {[incr n] <= 9} { port make $n }
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "ota: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
writeall force
gds write ota_magic.gds
quit -noprompt
