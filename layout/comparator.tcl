# Comparator cell, drawn in batch Magic from the kit's generators (um, x = 0 on the axis)

# devices: name, type, w per finger, l, fingers, gate contacts (top, bottom, joined), centre
# of the active area. A name ending in L gets a twin ending in R at -x.
set DEVICES {
  tail       nmos 2.0  0.13 4 {0 1 1} 0     1.80
  pair_lower nmos 2.0  0.5  6 {0 1 0} 0     5.62
  pair_upper nmos 2.0  0.5  6 {1 0 0} 0     8.22
  crossL     nmos 1.5  0.4  2 {1 0 1} -2.0  10.80
  loadL      pmos 1.0  0.4  2 {0 1 1} -2.0  13.10
  preL       pmos 0.5  0.13 2 {0 1 1} -3.91 13.10
  inv1pL     pmos 1.2  0.13 1 {1 0 0} -3.0  15.80
  inv2pL     pmos 0.6  0.13 1 {1 0 0} -4.5  15.80
  nandpL     pmos 1.0  0.13 2 {1 0 0} -1.5  15.80
  inv1nL     nmos 0.15 0.13 1 {0 1 0} -3.0  19.00
  inv2nL     nmos 0.6  0.13 1 {0 1 0} -4.5  19.00
  nandnL     nmos 1.0  0.13 2 {0 1 0} -1.5  19.00
}
# tail: XMT. pair_lower, pair_upper: XM1 (A) and XM2 (B) as a cross quad, A B over B A, with a
# dummy finger at each end of a row. cross: XM3, XM4. load: XM5, XM6. pre: XM7 with XM9, XM8
# with XM10. inv1: XM11 to XM14. inv2: XM15 to XM18. nand: XM19 to XM22, XM23 to XM26.

# supply current at ff, 85 C, mA (benches/comparator.sp on the extracted cell gave 41.5 uA)
set IDD 0.042
# kit densities: mA per um of metal, mA per cut of Via1
set DENSITY {metal1 1.0 metal2 2.0 via1 0.4}
# rails: name, layer, width, cuts of Via1 in parallel; each is held to the whole current
set RAILS {
  vss_bottom  metal1 0.5  12
  vss_sides   metal2 0.3  2
  vss_tail    metal2 0.2  1
  vdd_middle  metal1 0.5  0
  vdd_sides   metal1 0.36 0
}

# drawing helpers; inside `both` every shape is drawn at x and at -x
set MX 1
proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
  global MX
  set x1 [expr {$MX * $x1}]; set x2 [expr {$MX * $x2}]
  box values [g5 [expr {min($x1,$x2)}]] [g5 [expr {min($y1,$y2)}]] [g5 [expr {max($x1,$x2)}]] [g5 [expr {max($y1,$y2)}]]
  paint $layer
}
proc both {body} {
  foreach ::MX {1 -1} { uplevel 1 $body }
  set ::MX 1
}
proc cbox {layer x y wx wy} { rect $layer [expr {$x-$wx/2.}] [expr {$y-$wy/2.}] [expr {$x+$wx/2.}] [expr {$y+$wy/2.}] }
proc v1 {x y} { cbox metal2 $x $y 0.3 0.3; cbox via1 $x $y 0.2 0.2 }
proc v2 {x y} { cbox metal2 $x $y 0.3 0.3; cbox metal3 $x $y 0.3 0.3; cbox via2 $x $y 0.2 0.2 }
proc v12 {x y} { v1 $x $y; v2 $x $y; cbox metal2 $x $y 0.4 0.4 }
proc m1v {x y1 y2 {w 0.26}} { rect metal1 [expr {$x-$w/2.}] $y1 [expr {$x+$w/2.}] $y2 }
proc m2h {x1 x2 y} { rect metal2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}] }
proc m2v {x y1 y2} { rect metal2 [expr {$x-0.1}] $y1 [expr {$x+0.1}] $y2 }
proc m3h {x1 x2 y} { rect metal3 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}] }
proc m3v {x y1 y2} { rect metal3 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }

proc tap {kind x1 y1 x2 y2} {
  set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
  set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
  rect $diff $x1 $y1 $x2 $y2
  rect metal1 $x1 $y1 $x2 $y2
  set tall [expr {($y2 - $y1) > ($x2 - $x1)}]
  if {$tall} {
    cbox $cont [expr {($x1 + $x2) / 2.}] [expr {($y1 + $y2) / 2.}] 0.16 [expr {$y2 - $y1 - 0.14}]
  } else {
    cbox $cont [expr {($x1 + $x2) / 2.}] [expr {($y1 + $y2) / 2.}] [expr {$x2 - $x1 - 0.14}] 0.16
  }
}

# devices
set SPOT 0
proc place {name type wf l nf contacts x y} {
  lassign $contacts topc botc joined
  # a fresh spot for each: Magic refuses a copy on top of another
  box values [incr ::SPOT 50] -100 $::SPOT -100
  magic::gencell sg13g2::sg13_lv_$type $name w $wf l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 \
      topc $topc botc $botc conn_gates $joined
  select cell $name
  load [instance list celldef $name]
  select top cell
  lassign [box values] cx1 cy1
  # the strip labels sit level with the centre of the active area
  select area labels
  set centre [lindex [setlabel box] [lsearch -regexp [setlabel text] {^D0?$}] 1]
  load comparator
  select cell $name
  move to [g5 [expr {$x + $cx1}]] [g5 [expr {$y + $cy1 - $centre}]]
}
load comparator
foreach {name type wf l nf contacts x y} $DEVICES {
  place $name $type $wf $l $nf $contacts $x $y
  if {[string index $name end] eq "L"} {
    place [string range $name 0 end-1]R $type $wf $l $nf $contacts [expr {-$x}] $y
  }
}

# tail, clk to the spines
both {
  v1 0.51 1.2; m2v 0.51 -0.25 1.35
  rect metal1 1.0 0.50 5.55 0.66
  m1v 5.4 0.5 0.95 0.3; v12 5.4 0.8
}
foreach x {-1.02 0 1.02} { v1 $x 2.5 }
m2h -2.64 2.64 2.5

# lower pair row, input tracks
both {
  rect metal1 -2.77 2.35 -2.51 4.69
  rect metal1 -2.77 4.32 -2.2 4.48
  v1 -2.64 2.5
  foreach x {-1.32 -0.44} { m1v $x 3.05 4.48 }
}
foreach x {-1.32 -0.44} { v1 $x 3.8; v1 [expr {-$x}] 3.2 }
m2h -4.0 1.32 3.2
m2h -1.32 4.0 3.8
v2 -4.0 3.2; v2 4.0 3.8
both { m3v -4.0 3.05 9.65 }

# pair drains and tail
# In the lower row xa is on the right and xb on the left, so each crosses to its own column on
# Metal2 over the other's drain strip. The two crossings are a point reflection of each other.
both { foreach x {0 -1.76 -2.64} { m1v $x 6.55 7.29 } }
rect metal1 -2.77 6.77 2.77 7.07
v1 0.88 5.27; m2h -3.4 0.88 5.27; v2 -3.4 5.27
v1 -0.88 5.97; m2h -0.88 3.4 5.97; v2 3.4 5.97
both {
  v1 -0.88 8.22; m2h -3.4 -0.88 8.22; v2 -3.4 8.22
  m3v -3.4 5.12 13.85
}

# upper pair row
both {
  foreach x {-1.32 -0.44} { rect metal1 [expr {$x-0.23}] 9.36 [expr {$x+0.23}] 9.66; v1 $x 9.5 }
  m2h -4.0 -0.44 9.5
  v2 -4.0 9.5
  rect metal1 -2.77 9.15 -2.51 9.52
  rect metal1 -2.77 9.36 -2.2 9.52
}

# cross pair and load
both {
  foreach x {-2.78 -1.22} { v1 $x 10.4 }
  m2h -3.4 -1.22 10.4; v2 -3.4 10.4
  v1 -2.0 11.2; rect metal2 -2.15 11.2 -1.85 13.1; v1 -2.0 13.1
  rect metal1 -2.8 11.69 -2.5 12.46
}

# latch crossing
# ya and yb each climb to Metal3 on their own side and land on the far gate link, so both change
# layer the same way. Only the heights of the two bridges differ.
v2 -2.0 11.8; m3h -2.0 2.65 11.8; v12 2.65 11.8
v2 2.0 12.35; m3h -2.65 2.0 12.35; v12 -2.65 12.35

# precharge, clk spines
# The x strip is drawn up past the y strap, to meet its column clear of it.
both {
  v1 -4.42 13.1; m2h -4.42 -2.0 13.1
  m1v -3.4 13.1 13.85; v12 -3.4 13.7
  rect metal1 -5.55 12.55 -4.42 12.71
  cbox metal1 -5.4 12.63 0.3 0.3; v12 -5.4 12.63
  m3v -5.4 0.43 12.78
}

# sources to the rails
both {
  foreach x {-2.78 -1.22} { m1v $x 13.5 14.2 }
  m1v -3.91 13.2 14.2
  foreach x {-4.245 -2.745 -2.01 -0.99} { m1v $x 14.7 15.6 }
  m1v -4.245 19.1 20.0
  m1v -2.715 19.0 20.0
  m1v -2.01 19.1 20.0
}

# output inverters and SR latch
# Each output climbs beside its strip, 0.35 um out, because a Metal2 line on the strip itself
# would come within 0.1 um of the via on the next gate link.
both {
  m1v -4.5 16.24 18.56
  m1v -3.0 16.54 18.71
  m1v -1.755 16.44 18.36
  m1v -1.245 16.44 18.36
  v1 -3.255 15.8; m2h -3.605 -3.255 15.8
  m1v -3.285 18.92 19.35; v1 -3.285 19.2; m2h -3.605 -3.285 19.2
  m2v -3.605 15.65 19.35
  m2h -4.5 -3.605 17.4; v1 -4.5 17.4
  v1 -4.755 15.8; m2h -5.105 -4.755 15.8
  v1 -4.755 19.0; m2h -5.105 -4.755 19.0
  m2v -5.105 15.65 19.15
  v2 -5.105 17.7; m3h -5.105 -1.755 17.7; v12 -1.755 17.7
  v2 -2.0 13.1; m3v -2.0 13.1 17.1; m3h -3.0 -2.0 17.1; v12 -3.0 17.1
  v1 -1.5 15.8; m2h -1.5 -0.99 15.8
  m2v -0.99 15.65 18.9; v1 -0.99 18.75
}

# SR latch crossing
# q and qb land on Metal1 stubs of the far gate links, clear of the other's Metal2.
rect metal1 -1.375 17.55 -0.3 17.85
rect metal1 0.3 16.95 1.375 17.25
v2 -0.99 17.1; m3h -0.99 0.45 17.1; v12 0.45 17.1
v2 0.99 17.7; m3h -0.45 0.99 17.7; v12 -0.45 17.7

# well, taps and rails
rect nwell -6.45 12.0 6.45 17.4
tap p -6.18 -0.25 6.18 0.25
tap p -6.18 20.0 6.18 20.5
tap n -6.18 14.2 6.18 14.7
both {
  tap p -6.18 -0.25 -5.82 11.7
  tap p -6.18 17.7 -5.82 20.5
  tap n -6.18 12.3 -5.82 17.1
}
rect metal2 -6.18 -0.25 6.18 0.25
both {
  rect metal2 -6.15 -0.25 -5.85 20.5
  foreach y {19.8 20.25} { cbox via1 -6.0 $y 0.2 0.2 }
}
foreach x {-5.2 -4.4 -3.6 -2.8 -2.0 -1.2 1.2 2.0 2.8 3.6 4.4 5.2} { cbox via1 $x 0 0.2 0.2 }

# rail check
set CUTS [dict get $DENSITY via1]
foreach {rail layer width cuts} $RAILS {
  set limit [expr {$width * [dict get $DENSITY $layer]}]
  if {$limit < $IDD} { error "$rail: $width um of $layer carries $limit mA, less than $IDD mA" }
  if {$cuts > 0 && $cuts * $CUTS < $IDD} { error "$rail: $cuts cuts of Via1 carry [expr {$cuts * $CUTS}] mA, less than $IDD mA" }
  puts "comparator: $rail, $width um of $layer, Via1 cuts $cuts, $IDD mA"
}

# ports, in the schematic's order
set idx 0
foreach {name layer x y} {inp metal3 -4.0 6.0 inn metal3 4.0 6.0 clk metal3 -5.4 6.0 q metal2 -0.99 18.0
                          qb metal2 0.99 18.0 vdd metal1 0 14.62 vss metal2 0 0} {
  box values $x $y $x $y
  label $name c $layer
  port make [incr idx]
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "comparator: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
writeall force
gds write comparator_magic.gds
quit -noprompt
