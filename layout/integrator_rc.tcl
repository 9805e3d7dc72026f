# The integrator_rc cell, drawn in batch Magic from the kit's generators (um)

# sizes
# rsil: w, l of one segment, segments in series per resistor
# cap_cmim: w (across), l (up); each feedback capacitor is four units
set SEG  {1.0 89.78 8}
set CF   {30.0 9.33}
set CDAC {8.17 8.17}

# The cell is a mirror image about x = 0, with the p side on the left and the n side on the right.
# Each net's partner is drawn at the mirrored place, so vgp and vgn (and sw, out) carry the same
# wiring.

# resistor array
# Segments come in quads of one side (rin rdac rdac rin), and the quads go p n n p n p p n. Every
# resistor then has its centroid at the middle, and segment k mirrors segment 33 - k of the other
# side. A dummy segment tied to vss closes each end.
set QUADS {p n n p n p p n}
# resistor: net at its leftmost and at its rightmost segment, M2 level of its links below and above
array set CHAIN {
  rinp  {vgp inp 1 2}
  rinn  {inn vgn 1 3}
  rdacp {vgp swp 2 4}
  rdacn {swn vgn 2 5}
}
# M2 level above the array of each net that leaves it
array set LEVEL {vgp 1 vgn 1 swp 7 swn 8 inp 10 inn 10}
# The sw tracks cross each other, so they take two levels. A vss track on each side gives both
# the same neighbours, where swp alone had the links below it and took 0.4 fF more.
set SHIELDS {6 9}

# feedback column, bottom to top: name, size, top plate, bottom plate
# The units go p n n p n p p n, which keeps a common centroid and gives each side the same edges:
# five facing the other side, one facing itself and one facing a dummy. With A B B A only the p
# units would face the dummies, which put 3 fF more on vgp. The dummy units at the ends give every
# unit a plate at the same spacing above and below it.
set COLUMN {
  {dummy_0 CF vss vss}
  {cfp_0   CF vgp outn}
  {cfn_0   CF vgn outp}
  {cfn_1   CF vgn outp}
  {cfp_1   CF vgp outn}
  {cfn_2   CF vgn outp}
  {cfp_2   CF vgp outn}
  {cfp_3   CF vgp outn}
  {cfn_3   CF vgn outp}
  {dummy_1 CF vss vss}
}
# charge path, one each side of the axis under the column
set CHARGE {
  {cdacp CDAC vgp swp}
  {cdacn CDAC vgn swn}
}
array set SIDE {vgp -1 outn -1 swp -1 vgn 1 outp 1 swn 1}

set PORTS {inp inn swp swn vgp vgn outp outn vss}

# pitches and places, as x on the n side (the p side is its mirror)
set P    1.18   ;# segment pitch of the generator
set TP   0.6    ;# M2 level pitch
set GAP  1.0    ;# between capacitor bottom plates
set XOUT 16.8   ;# Metal4 out line
set XVG  18.9   ;# Metal3 vg line
set XCD  12.0   ;# centre of a charge-path capacitor
set XSW  9.0    ;# Metal3 drop from its bottom plate to the sw track
set XRING 22.47 ;# vss ring
set DTAB 2.5    ;# top plate tabs this far above a unit's centre, bottom plate tabs as far below

# drawing helpers
proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
  box values [g5 [expr {min($x1,$x2)}]] [g5 [expr {min($y1,$y2)}]] [g5 [expr {max($x1,$x2)}]] [g5 [expr {max($y1,$y2)}]]
  paint $layer
}
# Centres go on the grid first, because a via box that rounds to 0.195 um gets no cut.
proc cbox {layer x y wx wy} {
  set x [g5 $x]; set y [g5 $y]
  rect $layer [expr {$x-$wx/2.}] [expr {$y-$wy/2.}] [expr {$x+$wx/2.}] [expr {$y+$wy/2.}]
}
proc v1 {x y} { cbox metal1 $x $y 0.3 0.5; cbox metal2 $x $y 0.5 0.3; cbox via1 $x $y 0.2 0.2 }
proc v2 {x y} { cbox metal2 $x $y 0.5 0.3; cbox metal3 $x $y 0.5 0.5; cbox via2 $x $y 0.2 0.2 }
proc v3 {x y} { cbox metal3 $x $y 0.5 0.5; cbox metal4 $x $y 0.5 0.5; cbox via3 $x $y 0.2 0.2 }
proc v4 {x y} { cbox metal4 $x $y 0.5 0.5; cbox metal5 $x $y 0.5 0.5; cbox via4 $x $y 0.2 0.2 }
proc place {name cx cy} {
  select cell $name
  lassign [box values] x1 y1 x2 y2
  move to [g5 [expr {$cx - ($x2 - $x1) / 2.}]] [g5 [expr {$cy - ($y2 - $y1) / 2.}]]
}

load integrator_rc
units microns

# resistor array, centred on the origin
lassign $SEG w l nseg
set NX [expr {4 * $nseg + 2}]
set X0 [expr {-($NX - 1) * $P / 2.}]
box values 0 0 0 0
magic::gencell sg13g2::rsil res w $w l $l nx $NX bar 0 guard 0 vias 0
place res 0 0
set YT [expr {$l / 2. + 0.2}]
proc xseg {k} { global X0 P; return [expr {$X0 + $k * $P}] }
proc ylevel {side n} { global YT TP; return [expr {$side * ($YT + 0.8 + ($n - 1) * $TP)}] }

# segments to resistors
set k 1
foreach side $QUADS {
  foreach r [list rin$side rdac$side rdac$side rin$side] { lappend SEGS($r) [xseg $k]; incr k }
}

# head of a segment down or up to an M2 level (side -1 bottom, 1 top)
proc stub {x side n} {
  global YT
  set yt [ylevel $side $n]
  rect metal1 [expr {$x - 0.15}] [expr {$side * $YT}] [expr {$x + 0.15}] [expr {$yt + $side * 0.25}]
  v1 $x $yt
}
proc m2h {x1 x2 y} { rect metal2 [expr {min($x1,$x2) - 0.25}] [expr {$y - 0.15}] [expr {max($x1,$x2) + 0.25}] [expr {$y + 0.15}] }

# series links, bottom and top in turn; both ends leave at the top
foreach r [array names CHAIN] {
  lassign $CHAIN($r) left right nb nt
  set xs $SEGS($r)
  for {set i 0} {$i < $nseg - 1} {incr i} {
    set x1 [lindex $xs $i]; set x2 [lindex $xs [expr {$i + 1}]]
    if {$i % 2} { set side 1; set n $nt } else { set side -1; set n $nb }
    stub $x1 $side $n; stub $x2 $side $n; m2h $x1 $x2 [ylevel $side $n]
  }
  lappend NETX($left) [lindex $xs 0]
  lappend NETX($right) [lindex $xs end]
}

# nets out of the array
# vg to its line beside the array's end, sw to the drop from its capacitor, which lies across
# the axis, and in to a short pad for its port.
foreach net {vgp vgn inp inn swp swn} {
  set y [ylevel 1 $LEVEL($net)]
  foreach x $NETX($net) { stub $x 1 $LEVEL($net) }
  switch -glob $net {
    vg* { set xe [expr {$SIDE($net) * $XVG}]; v2 $xe $y }
    sw* { set xe [expr {$SIDE($net) * $XSW}]; v2 $xe $y }
    in* { set x0 [lindex $NETX($net) 0]; set xe [expr {$x0 + ($x0 > 0 ? 1.0 : -1.0)}] }
  }
  m2h [tcl::mathfunc::min {*}$NETX($net) $xe] [tcl::mathfunc::max {*}$NETX($net) $xe] $y
  set PORTXY($net) [list $xe $y]
}
foreach n $SHIELDS {
  set y [ylevel 1 $n]
  rect metal2 [expr {0.35 - $XRING}] [expr {$y - 0.15}] [expr {$XRING - 0.35}] [expr {$y + 0.15}]
  foreach s {-1 1} {
    v1 [expr {$s * ($XRING - 0.6)}] $y
    rect metal1 [expr {$s * ($XRING - 0.6)}] [expr {$y - 0.15}] [expr {$s * $XRING}] [expr {$y + 0.15}]
  }
}
set LINEY(vgp) [list [ylevel 1 1]]
set LINEY(vgn) [list [ylevel 1 1]]

# capacitors: the charge path over the array's levels, then the column
proc cap {name key cx y} {
  global CX CY HW HH
  lassign [uplevel #0 set $key] cw cl
  set HW($name) [expr {$cw / 2. + 0.6}]; set HH($name) [expr {$cl / 2. + 0.6}]
  set CX($name) $cx; set CY($name) [expr {$y + $HH($name)}]
  box values 0 0 0 0
  magic::gencell sg13g2::cap_cmim $name w $cw l $cl
  place $name $CX($name) $CY($name)
  return [expr {$y + 2 * $HH($name)}]
}
set y [expr {[ylevel 1 10] + 1.5}]
foreach c $CHARGE {
  lassign $c name key top bot
  set ytop [cap $name $key [expr {$SIDE($top) * $XCD}] $y]
}
set y [expr {$ytop + $GAP}]
foreach c $COLUMN {
  lassign $c name key top bot
  set y [expr {[cap $name $key 0 $y] + $GAP}]
}
set YTOP [expr {$y - $GAP}]

# top plates: TopMetal1 out to its side, TopVia1 onto a Metal5 island, down to the Metal3 line
proc top_tab {name net y} {
  global CX SIDE XVG LINEY
  set x [expr {$SIDE($net) * $XVG}]
  rect metal6 [expr {$x + $SIDE($net) * 0.95}] [expr {$y - 1.0}] $CX($name) [expr {$y + 1.0}]
  rect metal5 [expr {$x - 0.31}] [expr {$y - 1.3}] [expr {$x + 0.31}] [expr {$y + 0.31}]
  cbox via5 $x $y 0.62 0.62
  v4 $x [expr {$y - 1.0}]; v3 $x [expr {$y - 1.0}]
  lappend LINEY($net) [expr {$y - 1.0}]
}
foreach c [concat $CHARGE $COLUMN] {
  lassign $c name key top bot
  if {$top eq "vss"} continue
  top_tab $name $top [expr {$key eq "CF" ? $CY($name) + $DTAB : $CY($name)}]
}

# feedback bottom plates: a Metal5 tab out to the Metal4 line on the same side
foreach c $COLUMN {
  lassign $c name key top bot
  if {$bot eq "vss"} continue
  set s $SIDE($bot); set x [expr {$s * $XOUT}]; set y [expr {$CY($name) - $DTAB}]
  rect metal5 [expr {$s * ($HW($name) - 0.5)}] [expr {$y - 0.5}] [expr {$x + $s * 0.5}] [expr {$y + 0.5}]
  v4 $x $y
  lappend LINEY($bot) $y
}

# charge-path bottom plates: a Metal5 tab below the plate, down to the sw track
foreach c $CHARGE {
  lassign $c name key top bot
  set x [expr {$SIDE($bot) * $XSW}]
  set yb [expr {$CY($name) - $HH($name)}]
  rect metal5 [expr {$x - 0.4}] [expr {$yb - 0.9}] [expr {$x + 0.4}] [expr {$yb + 0.5}]
  v4 $x [expr {$yb - 0.6}]; v3 $x [expr {$yb - 0.6}]
  rect metal3 [expr {$x - 0.25}] [expr {[ylevel 1 $LEVEL($bot)] - 0.25}] [expr {$x + 0.25}] [expr {$yb - 0.35}]
}

# the lines
# Both lines of a pair cover the union of their landings, so a line can run one unit past its own
# last tab.
foreach {pair layer} {{vgp vgn} metal3 {outn outp} metal4} {
  set ys [lsort -real [concat $LINEY([lindex $pair 0]) $LINEY([lindex $pair 1])]]
  foreach net $pair {
    set x [expr {$SIDE($net) * ($layer eq "metal3" ? $XVG : $XOUT)}]
    rect $layer [expr {$x - 0.25}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.25}] [expr {[lindex $ys end] + 0.25}]
    set PORTXY($net) [list $x [lindex $ys 0]]
  }
}

# substrate ring (vss): Metal1 over a row of contacts on p+ diffusion
set RB [expr {[ylevel -1 2] - 1.5}]
set RT [expr {$YTOP + 1.5}]
foreach {x1 y1 x2 y2} [list -$XRING $RB $XRING $RB  -$XRING $RT $XRING $RT  -$XRING $RB -$XRING $RT  $XRING $RB $XRING $RT] {
  rect metal1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
  rect psc [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
  rect psd [expr {$x1 - 0.22}] [expr {$y1 - 0.22}] [expr {$x2 + 0.22}] [expr {$y2 + 0.22}]
}

# dummy segments: Metal1 out to the ring at both heads
foreach k [list 0 [expr {$NX - 1}]] {
  set xd [xseg $k]; set xr [expr {$xd < 0 ? -$XRING : $XRING}]
  foreach side {-1 1} { rect metal1 $xr [expr {$side * $YT - 0.15}] $xd [expr {$side * $YT + 0.15}] }
}

# dummy capacitors: both plates to vss at each end
# TopMetal1 takes the top plate over a TopVia1 onto a tab of the bottom plate, crosses the vg
# line and comes down a via stack to the ring.
foreach c $COLUMN {
  lassign $c name key top bot
  if {$top ne "vss"} continue
  set y $CY($name)
  foreach s {-1 1} {
    set xb [expr {$s * ($HW($name) + 0.7)}]
    set xt [expr {$s * ($XRING - 2.0)}]
    set xs [expr {$s * ($XRING - 0.8)}]
    rect metal6 $CX($name) [expr {$y - 1.0}] [expr {$xt + $s * 0.95}] [expr {$y + 1.0}]
    rect metal5 [expr {$s * ($HW($name) - 0.5)}] [expr {$y - 0.65}] [expr {$xb + $s * 0.45}] [expr {$y + 0.65}]
    cbox via5 $xb $y 0.62 0.62
    rect metal5 [expr {$xt - $s * 0.45}] [expr {$y - 0.65}] [expr {$xs + $s * 0.3}] [expr {$y + 0.65}]
    cbox via5 $xt $y 0.62 0.62
    v4 $xs $y; v3 $xs $y; v2 $xs $y; v1 $xs $y
    rect metal1 $xs [expr {$y - 0.15}] [expr {$s * $XRING}] [expr {$y + 0.15}]
  }
}

# ports, in the schematic's order
set PORTXY(vss) [list -$XRING 0]
array set PORTLAYER {inp metal2 inn metal2 swp metal2 swn metal2 vgp metal3 vgn metal3 outp metal4 outn metal4 vss metal1}
set idx 0
foreach net $PORTS {
  lassign $PORTXY($net) x y
  box values [g5 $x] [g5 $y] [g5 $x] [g5 $y]
  label $net c $PORTLAYER($net)
  port make [incr idx]
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "integrator_rc: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
writeall force
gds write integrator_rc_magic.gds
quit -noprompt
