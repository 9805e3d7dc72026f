# The ota cell, drawn in batch Magic from the kit's generators (um). Positions follow from the
# generated cells' sizes, so a size edit re-flows the cell.

# device sizes: the one place to edit
# key      type  w (total, um)  l (um)  fingers   schematic instances
# Arrays (in_n, in_p, pair, mir) hold two devices interleaved A B B A with a dummy finger at each
# end; their w and fingers are per device, and fingers must be a multiple of 4 (common centroid).
array set SIZE {
  in_n     {nmos 27.6   2   4}
  in_p     {pmos 110.4  1   12}
  dio_n    {nmos 2.88   2   1}
  dio_p    {pmos 9.72   0.8 2}
  crs_n    {nmos 2.8    1.5 1}
  crs_p    {pmos 11.92  0.8 2}
  sen_n    {nmos 0.37   2   1}
  sen_p    {pmos 1.48   1   1}
  cmf_n    {nmos 0.21   2   1}
  cmf_p    {pmos 0.83   1   1}
  hlp_n    {nmos 7.72   2   1}
  hlp_p    {pmos 30.9   1   3}
  bias     {nmos 2.0    1   1}
  tail     {nmos 28.0   1   4}
  pair     {nmos 40.0   0.5 4}
  mir      {pmos 32.0   1   4}
  ravg     {rppd 0.5    385 20}
  rbias    {rppd 0.5    90  8}
  cavg     {cmim 8      8   1}
}
# xmn_inp/xmn_inn, xmp_inp/xmp_inn, xm?_diode?, xm?_cross?, xm?_sense?, xm?_cmff, xm?_helper?,
# xmn_bias, xmn_tail, xmn_sense/xmn_ref, xmp_mirror/xmp_out; ravg, rbias: w, total l and series
# segments (ravg: per resistor, even); cavg: w, l.

# what is placed where, and how it is wired
# mos:   NAME SIZE  D G S  gate-exit (up, down or tie to D)
# array: NAME SIZE  DA DB GA GB S  gate-exit;  res: NAME SIZE exit {{start end} ...};  cap: NAME SIZE top bottom
# Each row: type (n/p), the side its ring bar is on, the direction its drains leave, its cells.
set ROWS {
  D n bot up   {{mos sen_nL sen_n cmff inp vss up} {mos cmf_n cmf_n cmff cmff vss tie} {mos sen_nR sen_n cmff inn vss up}}
  A n bot up   {{mos hlp_nL hlp_n outn cmff vss down} {mos crs_nL crs_n outn outp vss up} {mos dio_nL dio_n outn outn vss tie}
                {array in_n in_n outn outp inp inn vss down}
                {mos dio_nR dio_n outp outp vss tie} {mos crs_nR crs_n outp outn vss up} {mos hlp_nR hlp_n outp cmff vss down}}
  B p top down {{mos hlp_pL hlp_p outn cmff vdd up} {mos crs_pL crs_p outn outp vdd down} {mos dio_pL dio_p outn outn vdd tie}
                {array in_p in_p outn outp inp inn vdd up}
                {mos dio_pR dio_p outp outp vdd tie} {mos crs_pR crs_p outp outn vdd down} {mos hlp_pR hlp_p outp cmff vdd up}}
  C p top down {{mos sen_pL sen_p cmff inp vdd down} {mos cmf_p cmf_p cmff cmff vdd tie} {mos sen_pR sen_p cmff inn vdd down}}
  F p bot up   {{array mir mir mirror cmfb mirror mirror vdd up}}
  E n bot down {{res rbias rbias up {{nbias vdd}}} {mos bias bias nbias nbias vss tie}
                {array pair pair mirror cmfb sense vcm tail up} {mos tail tail tail nbias vss up}}
  R n bot down {{cap cavgn cavg outn sense} {res ravg ravg down {{outn sense} {outp sense}}} {cap cavgp cavg outp sense}}
}
# horizontal M2 tracks in the channel above each row (the last row has none)
set CHANNELS {
  D {inp inn cmff}
  A {outn outp}
  B {inp inn cmff}
  C {}
  F {mirror cmfb tail}
  E {nbias vdd vcm sense outn outp}
}
# vertical M3 spines left and right of the rows, outermost first
set SPINES_L {vdd vss outn inp cmff}
set SPINES_R {vdd vss outp inn cmff}
set PORTS {inp inn outp outn vcm cmfb cmff vdd vss}
set INNER {sense tail nbias mirror}


# rules used (um)
set TP 0.6   ;# pitch of M2 tracks and M3 columns
set RW 1.0   ;# width of the supply spines

# drawing helpers
proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
  box values [g5 [expr {min($x1,$x2)}]] [g5 [expr {min($y1,$y2)}]] [g5 [expr {max($x1,$x2)}]] [g5 [expr {max($y1,$y2)}]]
  paint $layer
}
proc cbox {layer x y wx wy} { rect $layer [expr {$x-$wx/2.}] [expr {$y-$wy/2.}] [expr {$x+$wx/2.}] [expr {$y+$wy/2.}] }
proc v1  {x y} { cbox metal2 $x $y 0.5 0.3; cbox via1 $x $y 0.2 0.2 }         ;# on a metal1 strip
proc v1g {x y} { cbox metal1 $x $y 0.3 0.21; v1 $x $y }                       ;# on a 0.16 um gate bar
proc v2  {x y} { cbox metal2 $x $y 0.5 0.3; cbox metal3 $x $y 0.3 0.3; cbox via2 $x $y 0.2 0.2 }
proc v3  {x y} { cbox metal3 $x $y 0.3 0.3; cbox metal4 $x $y 0.5 0.5; cbox via3 $x $y 0.2 0.2 }
proc v4  {x y} { cbox metal4 $x $y 0.5 0.5; cbox metal5 $x $y 0.5 0.5; cbox via4 $x $y 0.2 0.2 }
proc m1h {x1 x2 y} { rect metal1 [expr {min($x1,$x2)-0.25}] [expr {$y-0.15}] [expr {max($x1,$x2)+0.25}] [expr {$y+0.15}] }
proc m2h {x1 x2 y} { rect metal2 [expr {min($x1,$x2)-0.25}] [expr {$y-0.15}] [expr {max($x1,$x2)+0.25}] [expr {$y+0.15}] }
proc m2v {x y1 y2} { rect metal2 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }

# M3 columns from devices to the channel tracks
# An exit leaves a device at height y, anywhere in [xa, xb], for the net's track in channel ch.
# It takes the free column nearest to pref, so that other nets' columns stay a pitch apart.
set M3 {}
proc m3free {net x y1 y2} {
  global M3 TP
  foreach s $M3 {
    lassign $s n sx sy1 sy2
    set dx [expr {abs($sx - $x)}]
    if {($n ne $net || $dx > 0.005) && $dx < $TP - 0.005 && $y1 < $sy2 + 0.55 && $sy1 < $y2 + 0.55} { return 0 }
  }
  return 1
}
proc exit {net ch xa xb y {pref {}} {from m2}} {
  global TRACKY TRACKX M3
  if {![info exists TRACKY($ch,$net)]} { error "channel $ch has no track for $net (exit at y = $y)" }
  set yt $TRACKY($ch,$net)
  if {$pref eq ""} { set pref [expr {($xa + $xb) / 2.}] }
  set y1 [expr {min($y, $yt)}]; set y2 [expr {max($y, $yt)}]
  for {set i 0} {$i < 2000} {incr i} {
    foreach s {1 -1} {
      set x [g5 [expr {$pref + $s * $i * 0.05}]]
      if {$x >= $xa - 1e-6 && $x <= $xb + 1e-6 && [m3free $net $x $y1 $y2]} {
        lappend M3 [list $net $x $y1 $y2]
        if {$from eq "m2"} { v2 $x $y }
        rect metal3 [expr {$x-0.15}] $y [expr {$x+0.15}] $yt
        v2 $x $yt
        lappend TRACKX($ch,$net) $x
        return $x
      }
    }
  }
  error "no free column for $net in \[$xa, $xb\]"
}

# generating cells
set GENX 0
proc gen {inst dev args} {
  global GENX
  # a fresh spot for each new use: Magic refuses a copy exactly on top of another
  set GENX [expr {$GENX + 100}]
  box values $GENX -1000 $GENX -1000
  magic::gencell sg13g2::$dev $inst {*}$args
}
# an instance's labels relative to its centre (dict name -> {x y}) and its FIXED_BBOX
proc labels {inst} {
  load [instance list celldef $inst]
  select top cell
  select area labels
  set d [dict create]
  foreach t [setlabel text] b [setlabel box] { if {![dict exists $d $t]} { dict set d $t [lrange $b 0 1] } }
  set fb [property FIXED_BBOX]
  if {$fb eq ""} { set fb {0 0 0 0} }
  load ota
  return [list $d $fb]
}
proc mosgen {inst key cg} {
  global SIZE
  lassign $SIZE($key) type w l nf
  set wf [g5 [expr {double($w) / $nf}]]
  # Under 0.5 um the generator's gate bars sit too close to the 0.16 um strips (M1.b): such an
  # NMOS is drawn without ring and gate contacts, and the script contacts its gate above.
  set narrow [expr {$wf < 0.5 && $type eq "nmos"}]
  set args [list w $wf l $l nf $nf guard 1 viasrc 0 viadrn 0 viagate 0 conn_gates $cg]
  if {$narrow} { set args [list w $wf l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 0 botc 0] }
  gen $inst sg13_lv_$type {*}$args
  return [concat [list $type $wf $l $nf $narrow] [labels $inst]]
}

load ota
foreach {row type bar ddir items} $ROWS {
  lappend ROWNAMES $row
  foreach it $items {
    lassign $it kind name key
    switch $kind {
      mos   { set INFO($name) [mosgen $name $key 1] }
      array {
        lassign $SIZE($key) type w l nf
        if {$nf % 4} { error "$key: $nf fingers, not a multiple of 4 (A B B A)" }
        set SIZE(${key}_x) [list $type [expr {double($w) / $nf * (2 * $nf + 2)}] $l [expr {2 * $nf + 2}]]
        set INFO($name) [mosgen $name ${key}_x 0]
      }
      res {
        lassign $SIZE($key) type w l seg
        set nch [llength [lindex $it 4]]
        if {$nch == 2 && $seg % 2} { error "$key: $seg segments, not even" }
        gen $name rppd w $w l [g5 [expr {double($l) / $seg}]] nx [expr {$seg * $nch}] bar 0 vias 0 guard 1
        set INFO($name) [labels $name]
      }
      cap {
        lassign $SIZE($key) type w l
        gen $name cap_cmim w $w l $l
        set INFO($name) [labels $name]
      }
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set PAD($name) [expr {$kind eq "mos" && [lindex $INFO($name) 4] ? 1.2 : 0}]
    set WH($name) [list [expr {$x2 - $x1 + $PAD($name)}] [expr {$y2 - $y1 + 2 * $PAD($name)}]]
    lappend ROWCELLS($row) $name
  }
}

# placement: rows centred on x = 0, a channel of tracks above each
set y 0
foreach {row type bar ddir items} $ROWS {
  set wsum 0; set hmax 0
  foreach c $ROWCELLS($row) { lassign $WH($c) w h; set wsum [expr {$wsum + $w}]; set hmax [expr {max($hmax, $h)}] }
  set x [expr {-$wsum / 2.}]
  foreach c $ROWCELLS($row) {
    lassign $WH($c) w h
    set yy [expr {$bar eq "bot" ? $y : $y + $hmax - $h}]
    select cell $c
    move to [g5 [expr {$x + $PAD($c) / 2.}]] [g5 [expr {$yy + $PAD($c)}]]
    set ORG($c) [list [g5 [expr {$x + $w / 2.}]] [g5 [expr {$yy + $h / 2.}]]]
    set x [expr {$x + $w}]
  }
  set ROW($row) [list [expr {-$wsum / 2.}] $y [expr {$wsum / 2.}] [expr {$y + $hmax}]]
  set y [expr {$y + $hmax}]
  set nets [expr {[dict exists $CHANNELS $row] ? [dict get $CHANNELS $row] : {}}]
  set ty [expr {$y + 1.0}]
  foreach n $nets { set TRACKY($row,$n) [g5 $ty]; set ty [expr {$ty + $TP}] }
  set y [expr {$y + ([llength $nets] ? 1.4 + [llength $nets] * $TP : 1.0)}]
}
# the channel a row's exits use: up = its own, down = the row below's
set prev ""
foreach r $ROWNAMES { set CH($r,up) $r; set CH($r,down) $prev; set prev $r }
# the side whose channel carries the net, preferring d
proc side {row d net} {
  global CH TRACKY
  if {[info exists TRACKY($CH($row,$d),$net)]} { return $d }
  set o [expr {$d eq "up" ? "down" : "up"}]
  if {[info exists TRACKY($CH($row,$o),$net)]} { return $o }
  error "no channel next to row $row carries $net"
}
proc other {d} { return [expr {$d eq "up" ? "down" : "up"}] }
proc sgn {d} { return [expr {$d eq "up" ? 1 : -1}] }

# the middle of a row's ring bar
proc bary {row} {
  global ROWS ROW
  lassign $ROW($row) x1 y1 x2 y2
  set bar [lindex $ROWS [expr {[lsearch -exact $ROWS $row] + 2}]]
  return [expr {$bar eq "bot" ? $y1 + 0.46 - 0.07 : $y2 - 0.46 + 0.07}]
}

# MOS devices
# strip k of a device at x0 + k p; straps of M2 across strips; gates on bars or pads
proc mosgeom {name} {
  global INFO ORG
  lassign $INFO($name) type wf l nf narrow lab fb
  lassign $ORG($name) ox oy
  if {$nf == 1} {
    set x0 [lindex [dict get $lab D] 0]; set p [expr {[lindex [dict get $lab S] 0] - $x0}]
    set yc [lindex [dict get $lab D] 1]
  } else {
    set x0 [lindex [dict get $lab D0] 0]; set p [expr {[lindex [dict get $lab S1] 0] - $x0}]
    set yc [lindex [dict get $lab D0] 1]
  }
  set hh [expr {max($wf / 2. - 0.07, 0.08)}]
  if {$narrow} { set yg [expr {$yc + $wf / 2. + 0.5}] } else {
    set yg [lindex [dict get $lab [expr {[dict exists $lab G] ? "G" : "G0"}]] 1] }
  return [list [expr {$ox + $x0}] $p [expr {$oy + $yc}] $hh [expr {$oy + $yg}] [expr {$oy - $yg}] \
      [expr {$ox - [lindex $fb 2]}] [expr {$ox + [lindex $fb 2]}] $narrow $nf $ox $oy [expr {$oy - [lindex $fb 3]}]]
}
# via from a strip's M2 to the ring on side s (-1 left, 1 right) at height y
proc toring {xr s y} {
  set xv [expr {$xr + $s * 0.025}]
  rect metal1 [expr {$xr - $s * 0.08}] [expr {$y - 0.15}] [expr {$xr + $s * 0.13}] [expr {$y + 0.15}]
  v1 $xv $y
  return $xv
}
proc strips_via {xs y narrow yv} {
  foreach x $xs {
    if {$narrow} {
      rect metal1 [expr {$x - 0.13}] [expr {$yv - 0.105}] [expr {$x + 0.13}] $y
      v1 $x $yv
    } else { v1 $x $y }
  }
}

proc wire_mos {row ddir name D G S gexit} {
  global CH INFO
  lassign $INFO($name) type wf l
  set ddir [side $row $ddir $D]
  if {$gexit ne "tie"} { set gexit [side $row $gexit $G] }
  lassign [mosgeom $name] x0 p yc hh ygt ygb xl xr narrow nf ox oy yrb
  set rail [expr {$S eq "vss" || $S eq "vdd"}]
  set xD {}; set xS {}
  for {set k 0} {$k <= $nf} {incr k} {
    if {$k % 2} { lappend xS [expr {$x0 + $k * $p}] } else { lappend xD [expr {$x0 + $k * $p}] }
  }
  set xfirst $x0; set xlast [expr {$x0 + $nf * $p}]
  if {$narrow} {
    # metal1 led below each 0.16 um strip to its via; the gate poly led up to a contact
    set yv [expr {$yc - 0.4}]
    set yD $yv; set yS $yv
    foreach x [concat $xD $xS] { rect metal1 [expr {$x - 0.15}] [expr {$yv - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.08}]; v1 $x $yv }
    rect poly [expr {$ox - $l / 2.}] [expr {$yc + $wf / 2. + 0.1}] [expr {$ox + $l / 2.}] [expr {$ygt + 0.2}]
    cbox polycont $ox $ygt 0.16 0.16
    cbox metal1 $ox $ygt 0.3 0.3
  } elseif {$nf == 1} {
    set yD $yc; set yS $yc
    strips_via [concat $xD $xS] $yc 0 0
  } else {
    set off [expr {$hh - 0.22}]
    set yD [expr {$yc + [sgn $ddir] * $off}]; set yS [expr {$yc - [sgn $ddir] * $off}]
    strips_via $xD $yD 0 0; strips_via $xS $yS 0 0
    m2h [lindex $xD 0] [lindex $xD end] $yD
    m2h [lindex $xS 0] [lindex $xS end] $yS
  }
  # source: to the ring (a rail) or out
  if {$rail && $narrow} {
    set yb [bary $row]
    cbox metal1 $xS $yb 0.3 0.3; v1 $xS $yb; m2v $xS $yb $yS
  } elseif {$rail} {
    if {$nf == 1} {
      set s [expr {$xS > $ox ? 1 : -1}]
      set xv [toring [expr {$s > 0 ? $xr : $xl}] $s $yS]
      m2h $xS $xv $yS
    } else {
      m2h [toring $xl -1 $yS] [toring $xr 1 $yS] $yS
    }
  } else { exit $S $CH($row,[side $row $ddir $S]) [lindex $xS 0] [lindex $xS end] $yS }
  # gate
  set gside [expr {$gexit eq "tie" ? $ddir : $gexit}]
  if {$narrow} { set gside up }
  set yg [expr {$gside eq "up" ? $ygt : $ygb}]
  if {$narrow} {
    set ga [expr {$x0 + 0.45}]; set gb [expr {$xlast - 0.45}]
  } else { set ga $xfirst; set gb $xlast }
  if {$gexit eq "tie"} {
    set xt [expr {$narrow ? ($ga + $gb) / 2. : [lindex $xD 0]}]
    v1g $xt $yg
    if {$narrow} { m2h $xt [lindex $xD 0] $yg; m2v [lindex $xD 0] $yD $yg } else { m2v $xt $yD $yg }
  } else {
    set x [exit $G $CH($row,$gexit) $ga $gb $yg]
    v1g $x $yg
  }
  # drain
  exit $D $CH($row,$ddir) [lindex $xD 0] [lindex $xD end] $yD
}

# interleaved pair: units of two fingers around a drain, A B B A ..., a dummy finger at each end
proc wire_array {row ddir name DA DB GA GB S gexit} {
  global CH INFO
  lassign $INFO($name) type wf l
  set ddir [side $row $ddir $DA]
  set gexit [side $row $gexit $GA]
  lassign [mosgeom $name] x0 p yc hh ygt ygb xl xr narrow nft ox oy
  set nf [expr {($nft - 2) / 2}]
  set rail [expr {$S eq "vss" || $S eq "vdd"}]
  set off [expr {$hh - 0.22}]
  set ys [expr {$yc - [sgn $ddir] * $off}]
  set yA [expr {$yc + [sgn $ddir] * $off}]
  set yB $yc
  set xS {}; set xA {}; set xB {}; set gA {}; set gB {}
  for {set k 0} {$k <= $nft} {incr k} {
    set x [expr {$x0 + $k * $p}]
    if {$k % 2 || $k == 0 || $k == $nft} { lappend xS $x; continue }
    set u [expr {($k - 2) / 2}]
    if {$u % 4 == 0 || $u % 4 == 3} { lappend xA $x } else { lappend xB $x }
  }
  for {set j 0} {$j < $nft} {incr j} {
    set x [expr {$x0 + ($j + 0.5) * $p}]
    if {$j == 0 || $j == $nft - 1} continue
    set u [expr {($j - 1) / 2}]
    if {$u % 4 == 0 || $u % 4 == 3} { lappend gA $x } else { lappend gB $x }
  }
  strips_via $xS $ys 0 0; strips_via $xA $yA 0 0; strips_via $xB $yB 0 0
  m2h [lindex $xA 0] [lindex $xA end] $yA
  m2h [lindex $xB 0] [lindex $xB end] $yB
  if {$rail} {
    m2h [toring $xl -1 $ys] [toring $xr 1 $ys] $ys
  } else {
    m2h [lindex $xS 0] [lindex $xS end] $ys
    exit $S $CH($row,$ddir) [lindex $xS 0] [lindex $xS end] $ys
  }
  # gate pads: metal1 on every pad (area), A on the exit side, B on the other, both leave on gexit
  set ynear [expr {$gexit eq "up" ? $ygt : $ygb}]
  set yfar  [expr {$gexit eq "up" ? $ygb : $ygt}]
  for {set j 0} {$j < $nft} {incr j} {
    set x [expr {$x0 + ($j + 0.5) * $p}]
    set pw [expr {max(0.3, $l - 0.04)}]
    cbox metal1 $x $ygt $pw 0.21; cbox metal1 $x $ygb $pw 0.21
  }
  if {$GA eq $GB} {
    set gall [lsort -real [concat $gA $gB]]
    foreach x $gall { v1 $x $ynear }
    m2h [lindex $gall 0] [lindex $gall end] $ynear
    exit $GA $CH($row,$gexit) [lindex $gall 0] [lindex $gall end] $ynear
  } else {
    foreach x $gA { v1 $x $ynear }
    foreach x $gB { v1 $x $yfar }
    m2h [lindex $gA 0] [lindex $gA end] $ynear
    m2h [lindex $gB 0] [lindex $gB end] $yfar
    exit $GA $CH($row,$gexit) [lindex $gA 0] [lindex $gA end] $ynear [lindex $gA 0]
    exit $GB $CH($row,$gexit) [lindex $gB 0] [lindex $gB end] $yfar [lindex $gB 0]
  }
  # dummies: gate pad to the outer strip on metal1 (on the far side), both strips to S
  foreach {j k sgn} [list 0 0 1 [expr {$nft - 1}] $nft -1] {
    set xg [expr {$x0 + ($j + 0.5) * $p}]
    set xs [expr {$x0 + $k * $p}]
    set yin [expr {$yfar > $yc ? $yc + $hh - 0.1 : $yc - $hh + 0.1}]
    rect metal1 [expr {$xs - $sgn * 0.13}] $yin $xg [expr {$yfar + ($yfar > $yc ? 0.08 : -0.08)}]
  }
  # drains
  exit $DA $CH($row,$ddir) [lindex $xA 0] [lindex $xA end] $yA
  exit $DB $CH($row,$ddir) [lindex $xB 0] [lindex $xB end] $yB
}

# resistors: segments joined in series, two chains interleaved A B B A
proc wire_res {row name dir chains} {
  global CH INFO ORG
  lassign $INFO($name) lab fb
  lassign $ORG($name) ox oy
  set nseg 0
  while {[dict exists $lab R1_$nseg]} { incr nseg }
  foreach i [lrange [lsearch -all [lrepeat $nseg x] x] 0 end] {
    lassign [dict get $lab R1_$i] x yt; lassign [dict get $lab R2_$i] x yb
    set X($i) [expr {$ox + $x}]; set Y($i,top) [expr {$oy + $yt}]; set Y($i,bot) [expr {$oy + $yb}]
    cbox metal1 $X($i) $Y($i,top) 0.5 0.3; cbox metal1 $X($i) $Y($i,bot) 0.5 0.3
  }
  if {[llength $chains] == 1} {
    set lists [list [lsearch -all [lrepeat $nseg x] x]]
  } else {
    set a {}; set b {}
    for {set i 0} {$i < $nseg} {incr i} { if {$i % 4 == 0 || $i % 4 == 3} { lappend a $i } else { lappend b $i } }
    set lists [list $a [lreverse $b]]
  }
  set s0 [expr {$dir eq "up" ? "top" : "bot"}]
  set s1 [expr {$dir eq "up" ? "bot" : "top"}]
  foreach chain $lists ends $chains {
    lassign $ends n1 n2
    set n [llength $chain]
    for {set k 0} {$k < $n - 1} {incr k} {
      set i [lindex $chain $k]; set j [lindex $chain [expr {$k + 1}]]
      set side [expr {$k % 2 ? $s0 : $s1}]
      set yy $Y($i,$side)
      if {abs($i - $j) == 1} { m1h $X($i) $X($j) $yy } else { v1 $X($i) $yy; v1 $X($j) $yy; m2h $X($i) $X($j) $yy }
    }
    set i [lindex $chain 0]; v1 $X($i) $Y($i,$s0)
    exit $n1 $CH($row,$dir) $X($i) $X($i) $Y($i,$s0)
    set i [lindex $chain end]; set side [expr {($n - 1) % 2 ? $s0 : $s1}]
    v1 $X($i) $Y($i,$side)
    exit $n2 $CH($row,$dir) $X($i) $X($i) $Y($i,$side)
  }
}

# MIM capacitors: bottom plate (Metal5) and top plate (TopMetal1) down to Metal3
proc wire_cap {row name top bot} {
  global CH INFO ORG
  lassign $INFO($name) lab fb
  lassign $ORG($name) ox oy
  set hw [lindex $fb 2]
  set s [expr {$ox < 0 ? -1 : 1}]
  # bottom plate: a Metal5 tongue below the plate, via4 and via3 clear of the MIM
  set yb [expr {$oy - $hw - 0.6}]
  rect metal5 [expr {$ox - 0.3}] [expr {$yb - 0.3}] [expr {$ox + 0.3}] [expr {$oy - $hw + 0.1}]
  v4 $ox $yb; v3 $ox $yb
  exit $bot $CH($row,down) $ox $ox $yb $ox m3
  # top plate: TopMetal1 out to the side, TopVia1 onto a Metal5 island, down to Metal3
  set xv [expr {$ox + $s * ($hw + 1.0)}]
  rect metal6 [expr {$ox}] [expr {$oy - 1.0}] [expr {$xv + $s * 0.95}] [expr {$oy + 1.0}]
  rect metal5 [expr {$xv - 0.31}] [expr {$oy - 1.3}] [expr {$xv + 0.31}] [expr {$oy + 0.31}]
  cbox via5 $xv $oy 0.62 0.62
  v4 $xv [expr {$oy - 1.0}]; v3 $xv [expr {$oy - 1.0}]
  exit $top $CH($row,down) $xv $xv [expr {$oy - 1.0}] $xv m3
}

# wire every row
foreach {row type bar ddir items} $ROWS {
  foreach it $items {
    switch [lindex $it 0] {
      mos   { wire_mos $row $ddir {*}[lrange $it 1 1] {*}[lrange $it 3 end] }
      array { wire_array $row $ddir {*}[lrange $it 1 1] {*}[lrange $it 3 end] }
      res   { wire_res $row [lindex $it 1] [lindex $it 3] [lindex $it 4] }
      cap   { wire_cap $row [lindex $it 1] [lindex $it 3] [lindex $it 4] }
    }
  }
}

# spines, tracks, ring bars
set xmin 0; set xmax 0
foreach r $ROWNAMES { lassign $ROW($r) x1 y1 x2 y2; set xmin [expr {min($xmin, $x1)}]; set xmax [expr {max($xmax, $x2)}] }
foreach {side spines} [list -1 $SPINES_L 1 $SPINES_R] {
  set x [expr {$side < 0 ? $xmin - 0.8 : $xmax + 0.8}]
  foreach n [lreverse $spines] {
    set wd [expr {$n eq "vdd" || $n eq "vss" ? $RW : 0.3}]
    set x [expr {$x + $side * $wd / 2.}]
    set SPX($side,$n) [g5 $x]
    set x [expr {$x + $side * ($wd / 2. + ($wd > 0.5 ? 0.6 : 0.3))}]
  }
}
# tracks: from the spines of their net (if any) over every exit
foreach k [array names TRACKY] {
  lassign [split $k ,] ch n
  set xs [expr {[info exists TRACKX($k)] ? $TRACKX($k) : {}}]
  foreach side {-1 1} { if {[info exists SPX($side,$n)]} { lappend xs $SPX($side,$n); v2 $SPX($side,$n) $TRACKY($k); lappend SPY($side,$n) $TRACKY($k) } }
  if {[llength $xs] == 0} continue
  set xs [lsort -real $xs]
  m2h [lindex $xs 0] [lindex $xs end] $TRACKY($k)
}
# ring bars of each row, to the supply spines
foreach {row type bar ddir items} $ROWS {
  lassign $ROW($row) x1 y1 x2 y2
  set n [expr {$type eq "n" ? "vss" : "vdd"}]
  if {$bar eq "bot"} { set yr [expr {$y1 + 0.46}]; set b1 [expr {$yr - 0.2}]; set b2 [expr {$yr + 0.08}] } else {
    set yr [expr {$y2 - 0.46}]; set b1 [expr {$yr - 0.08}]; set b2 [expr {$yr + 0.2}] }
  set ym [expr {($b1 + $b2) / 2.}]
  rect metal1 [expr {$SPX(-1,$n) - 0.3}] $b1 [expr {$SPX(1,$n) + 0.3}] $b2
  foreach side {-1 1} {
    cbox metal1 $SPX($side,$n) $ym 0.5 0.3; v1 $SPX($side,$n) $ym; v2 $SPX($side,$n) $ym
    lappend SPY($side,$n) $ym
  }
}
foreach k [array names SPX] {
  lassign [split $k ,] side n
  if {![info exists SPY($k)]} continue
  set ys [lsort -real $SPY($k)]
  set wd [expr {$n eq "vdd" || $n eq "vss" ? $RW : 0.3}]
  rect metal3 [expr {$SPX($k) - $wd / 2.}] [expr {[lindex $ys 0] - 0.25}] [expr {$SPX($k) + $wd / 2.}] [expr {[lindex $ys end] + 0.25}]
}

# labels: ports in order, then inner nets
set idx 0
foreach n [concat $PORTS $INNER] {
  if {[info exists SPX(-1,$n)] && [info exists SPY(-1,$n)]} {
    set x $SPX(-1,$n); set y [lindex [lsort -real $SPY(-1,$n)] 0]; set layer metal3
  } else {
    set k [lindex [lsort [array names TRACKX *,$n]] 0]
    set x [lindex [lsort -real $TRACKX($k)] 0]; set y $TRACKY($k); set layer metal2
  }
  box values [g5 $x] [g5 $y] [g5 $x] [g5 $y]
  label $n c $layer
  if {[lsearch $PORTS $n] >= 0} { port make [incr idx] }
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "ota: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
writeall force
gds write ota_magic.gds
quit -noprompt
