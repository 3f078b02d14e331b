# Current sources layout

# Work in internal units of 5 nm; every coordinate below is in um
snap internal
foreach stale [glob -nocomplain *.mag] { file delete $stale }
load isrc -silent
box 0 0 0 0

proc u {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Make one device cell and return its name
proc device {kind args} {
    box 0 0 0 0
    set before [cellname list children isrc]
    eval magic::gencell sky130::sky130_fd_pr__$kind tmp_device $args
    foreach child [cellname list children isrc] {
        if {[lsearch $before $child] < 0} { set made $child }
    }
    select cell tmp_device
    delete
    return $made
}

# Place a device cell with its centre at x y, turned by angle degrees
proc place {cell name x y {angle 0}} {
    box 0 0 0 0
    if {$angle == 0} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $angle child 0 0 parent [u $x] [u $y]
    }
    identify $name
}

# Vias with their metal landings
proc via1 {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc stack12 {x y} { via1 $x $y; via2 $x $y }
proc stack13 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }
proc stack23 {x y} { via2 $x $y; via3 $x $y }

# Vertical and horizontal wires of a given width
proc vwire {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc hwire {layer y x1 x2 {w 0.4}} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }

# Tap ring: diffusion, contacts, local interconnect and metal 1
proc ring {diff cont x1 y1 x2 y2} {
    foreach side [list [list $x1 $y1 [expr {$x1 + 0.34}] $y2] [list [expr {$x2 - 0.34}] $y1 $x2 $y2] \
                      [list $x1 $y1 $x2 [expr {$y1 + 0.34}]] [list $x1 [expr {$y2 - 0.34}] $x2 $y2]] {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect li $a $b $c $d
        rect m1 [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
        if {$c - $a < $d - $b} {
            set m [expr {($a + $c) / 2}]
            rect $cont [expr {$m - 0.085}] [expr {$b + 0.6}] [expr {$m + 0.085}] [expr {$d - 0.6}]
            rect mcon [expr {$m - 0.085}] [expr {$b + 0.6}] [expr {$m + 0.085}] [expr {$d - 0.6}]
        } else {
            set m [expr {($b + $d) / 2}]
            rect $cont [expr {$a + 0.6}] [expr {$m - 0.085}] [expr {$c - 0.6}] [expr {$m + 0.085}]
            rect mcon [expr {$a + 0.6}] [expr {$m - 0.085}] [expr {$c - 0.6}] [expr {$m + 0.085}]
        }
    }
}

# Device cells
set pu [device pfet_01v8 w 4.5 l 16 nf 1 guard 0]
set pd [device pfet_01v8 w 4.5 l 2 nf 1 guard 0]
set nu [device nfet_01v8 w 4.5 l 16 nf 1 guard 0]
set nd [device nfet_01v8 w 4.5 l 2 nf 1 guard 0]
set pk [device pfet_01v8 w 9 l 1 nf 2 guard 0]
set nk [device nfet_01v8 w 5 l 1 nf 2 guard 0]
set cascode [device nfet_01v8_lvt w 4 l 0.5 nf 1 guard 0 botc 0]
set wp 12
set input [device pfet_01v8 w $wp l 2 nf 1 guard 0 topc 0]
set load [device nfet_01v8 w 1 l 12 nf 1 guard 0]
set hold [device cap_mim_m3_1 w 14 l 26]
set p4 [device pfet_01v8 w 1.2 l 10 nf 1 guard 0]
set n0 [device nfet_01v8 w 1.2 l 18 nf 1 guard 0]
set w5 2.5
set n5 [device nfet_01v8 w $w5 l 16 nf 1 guard 0]
set kp [device nfet_01v8 w 0.42 l 2 nf 1 guard 0]
set kn [device nfet_01v8 w 0.42 l 1 nf 1 guard 0]
set kd [device nfet_01v8 w 2 l 1 nf 1 guard 0]
set cm [device cap_mim_m3_1 w 10 l 10]

# Floorplan: three columns of 4.5/16 units turned upright, rows 17.3 um apart
set col {4.1 9.8 15.5}
set pitch 17.3
set end 10.31
set left 0.70
set right 18.90

# Rows of the NMOS array, bottom up: dummy, nine units, dummy
set yn(0) 2.88
for {set i 1} {$i <= 9} {incr i} { set yn($i) [expr {$yn(0) + $end + ($i - 1) * $pitch}] }
set yn(10) [expr {$yn(9) + $end}]
set ynstrap(ng) 163.9
set ynstrap(n4k) 164.8
set ynstrap(n2k) 165.7
set yk 170.3

# Rows from the loop up, with the pair's rows set by its width
set yl [expr {$yk + 11.0}]
set ylow [expr {$yl + 8.2}]
set ywell(bottom) [expr {$ylow + 1.06}]
set ygate [expr {$ywell(bottom) + 1.8}]
set ypair [expr {$ygate + $wp / 2.0 + 0.14}]
set ysd [expr {$ypair + $wp / 2.0 + 0.18}]
set ytail(0) [expr {$ysd + 4.12}]
set ytail(1) [expr {$ytail(0) + 5.8}]
set ywell(top) [expr {$ytail(1) + 3.38}]
set yhigh [expr {$ywell(top) + 1.06}]
set ycap [expr {$yhigh + 7.96}]
set y5 [expr {$yhigh + 2.86}]
set yr [expr {$yhigh + 28.56}]
set ynring [expr {$yr + 11.22}]

# Rows of the PMOS region, bottom up
set ypring [expr {$ynring + 1.06}]
set yx [expr {$ypring + 2.02}]
set yc [expr {$ypring + 8.72}]
set ypstrap(pg) [expr {$ypring + 14.42}]
set ypstrap(p3k) [expr {$ypring + 15.22}]
set ypstrap(p2k) [expr {$ypring + 16.02}]
set ypstrap(p1k) [expr {$ypring + 16.82}]
set yp(13) [expr {$ypring + 18.78}]
for {set j 12} {$j >= 1} {incr j -1} { set yp($j) [expr {$yp(13) + $end + (12 - $j) * $pitch}] }
set yp(0) [expr {$yp(1) + $end}]
set ytop [expr {$yp(0) + 2.0}]

# Chains in a 3 x 3 grid of each array: common centroid at the grid centre, dummies in the centre.
# PMOS chain rows count from the top, NMOS chain rows from the bottom.
array set pchain {0,0 1 1,0 3 2,0 2 0,1 2 1,1 d 2,1 3 0,2 3 1,2 2 2,2 1}
array set nchain {0,0 2 1,0 4 2,0 2 0,1 4 1,1 d 2,1 4 0,2 2 1,2 4 2,2 2}
set ptrack(1) -1.2
set ptrack(2) 0
set ptrack(3) 1.2
set ntrack(2) -1.2
set ntrack(4) 1.2

# Wells and tap rings
rect nwell 0.52 [expr {$ypring - 0.18}] 19.08 [expr {$ytop + 0.18}]
rect nwell 0.52 [expr {$ywell(bottom) - 0.18}] 19.08 [expr {$ywell(top) + 0.18}]
ring psd psc $left 0.70 $right $ylow
ring psd psc $left $yhigh $right $ynring
ring nsd nsc $left $ywell(bottom) $right $ywell(top)
ring nsd nsc $left $ypring $right $ytop

# Join the p-tap rings
via1 0.87 [expr {$ylow - 0.17}]
via1 0.87 [expr {$yhigh + 0.17}]
vwire m2 0.87 [expr {$ylow - 0.17}] [expr {$yhigh + 0.17}]

# ---- PMOS array ----

# Place the units and the end dummies
for {set c 0} {$c < 3} {incr c} {
    set x [lindex $col $c]
    place $pd pd_t$c $x $yp(0) 90
    place $pd pd_b$c $x $yp(13) 90
    for {set j 1} {$j <= 12} {incr j} { place $pu pu_${c}_$j $x $yp($j) 90 }
}

# Tie the end dummies to VDDA across the whole row
foreach j {0 13} {
    rect m1 1.0 [expr {$yp($j) - 1.26}] 18.6 [expr {$yp($j) + 1.26}]
}

# Join each chain of four in series and bring out its ends
for {set c 0} {$c < 3} {incr c} {
    set x [lindex $col $c]
    set x1 [expr {$x - 2.25}]
    set x2 [expr {$x + 2.25}]
    for {set k 0} {$k < 3} {incr k} {
        set top [expr {4 * $k + 1}]
        set bottom [expr {4 * $k + 4}]
        set net $pchain($c,$k)
        if {$net eq "d"} {
            # Centre dummies: the whole chain on VDDA
            rect m1 [expr {$x - 2.685}] [expr {$yp($bottom) - 8.4}] [expr {$x + 2.685}] [expr {$yp($top) + 8.2}]
            via1 [expr {$x - 1.5}] [expr {$yp($bottom) - 8.2}]
            vwire m2 [expr {$x - 1.5}] [expr {$yp([expr {$bottom + 1}]) + 8.29}] [expr {$yp($bottom) - 8.2}]
            continue
        }
        for {set j $top} {$j < $bottom} {incr j} {
            rect m1 $x1 [expr {$yp([expr {$j + 1}]) + 8.03}] $x2 [expr {$yp($j) - 8.03}]
        }
        if {$k == 0} {
            rect m1 [expr {$x - 1.2}] [expr {$yp(1) + 8.03}] [expr {$x + 1.2}] [expr {$yp(0) - 1.0}]
        } else {
            rect m1 $x1 [expr {$yp($top) + 8.03}] $x2 [expr {$yp($top) + 8.55}]
        }
        rect m1 $x1 [expr {$yp($bottom) - 8.55}] $x2 [expr {$yp($bottom) - 8.03}]
        set xt [expr {$x + $ptrack($net)}]
        stack12 $xt [expr {$yp($bottom) - 8.29}]
        if {![info exists ptop($c,$net)]} { set ptop($c,$net) [expr {$yp($bottom) - 8.29}] }
    }
}

# VDDA bars under the chain tops of the lower two chain rows
foreach j {5 9} {
    set y [expr {$yp($j) + 8.29}]
    hwire m2 $y 0.87 18.73 0.46
    via1 0.87 $y
    via1 18.73 $y
    for {set c 0} {$c < 3} {incr c} {
        if {$pchain($c,[expr {$j / 4}]) ne "d"} { via1 [lindex $col $c] $y }
    }
}

# Gate lines: both array edges run through, the inner lines only through the outer chain rows
rect m1 1.415 [expr {$yp(12) - 7.98}] 1.645 [expr {$yp(1) + 7.98}]
rect m1 17.955 [expr {$yp(12) - 7.98}] 18.185 [expr {$yp(1) + 7.98}]
foreach xb {6.555 12.255} {
    foreach {a b} {1 4 9 12} {
        rect m1 $xb [expr {$yp($b) - 7.98}] [expr {$xb + 0.79}] [expr {$yp($a) + 7.98}]
    }
}

# Gate line down to the pg strap, over the bottom dummies
foreach xh {6.95 12.65} {
    stack12 $xh [expr {$yp(12) - 7.7}]
    vwire m3 $xh $ypstrap(pg) [expr {$yp(12) - 7.7}]
    via2 $xh $ypstrap(pg)
}

# Straps that join the columns of each net
foreach net {pg p1k p2k p3k} {
    hwire m2 $ypstrap($net) 1.3 18.3
}

# Tracks from the chain ends to the straps, and on to the cascode of their own column
set pcascode {1 2 3}
for {set c 0} {$c < 3} {incr c} {
    set x [lindex $col $c]
    foreach net {1 2 3} {
        if {![info exists ptop($c,$net)]} continue
        set xt [expr {$x + $ptrack($net)}]
        set ys $ypstrap(p${net}k)
        if {[lindex $pcascode $c] == $net} {
            vwire m3 $xt [expr {$yc + 2.5}] $ptop($c,$net)
            via2 $xt [expr {$yc + 2.5}]
        } else {
            vwire m3 $xt $ys $ptop($c,$net)
        }
        via2 $xt $ys
    }
}

# ---- PMOS cascodes ----

for {set c 0} {$c < 3} {incr c} {
    set x [lindex $col $c]
    place $pk pk$c $x $yc
    foreach s {-1.29 1.29} {
        rect m1 [expr {$x + $s - 0.2}] [expr {$yc + 2.25}] [expr {$x + $s + 0.2}] [expr {$yc + 2.75}]
        via1 [expr {$x + $s}] [expr {$yc + 2.5}]
    }
    hwire m2 [expr {$yc + 2.5}] [expr {$x - 1.475}] [expr {$x + 1.475}] 0.5
    rect m1 [expr {$x - 0.2}] [expr {$yc - 2.75}] [expr {$x + 0.2}] [expr {$yc - 2.25}]
    via1 $x [expr {$yc - 2.5}]
    hwire m2 [expr {$yc - 2.5}] [expr {$x - 0.6}] [expr {$x + 0.95}] 0.5
    rect m1 [expr {$x - 1.105}] [expr {$yc + 4.705}] [expr {$x + 1.105}] [expr {$yc + 5.2}]
    via1 [expr {$x - 0.6}] [expr {$yc + 4.95}]
    vwire m2 [expr {$x - 0.6}] [expr {$yc + 4.95}] $ypstrap(pg)
}

# Diode cascode drain to pg
set x [lindex $col 0]
via2 [expr {$x + 0.6}] [expr {$yc - 2.5}]
vwire m3 [expr {$x + 0.6}] [expr {$yc - 2.5}] $ypstrap(pg)
via2 [expr {$x + 0.6}] $ypstrap(pg)

# Copy cascode drain to the ng spine
set x [lindex $col 1]
stack23 [expr {$x + 0.7}] [expr {$yc - 2.5}]
hwire m4 [expr {$yc - 2.5}] [expr {$x + 0.7}] 14.3
set xng 14.1

# ---- NMOS cascode bias source ----

place $p4 p4 9.8 $yx
rect m1 1.0 [expr {$yx - 0.5}] 4.77 [expr {$yx + 0.5}]
rect m1 8.6 [expr {$yx + 0.705}] 9.4 [expr {$yx + 1.2}]
stack13 9.0 [expr {$yx + 0.95}]
rect m1 14.75 [expr {$yx - 0.4}] 15.25 [expr {$yx + 0.4}]
stack13 15.0 $yx

# pg spine from the strap down to the reference row
stack23 9.0 $ypstrap(pg)
vwire m4 9.0 [expr {$yr + 9.37}] $ypstrap(pg)

# ncas spine down to the reference row
vwire m4 15.0 [expr {$yr - 4.7}] $yx

# ng spine down beside the capacitor
set xbypass 17.0
vwire m4 $xng [expr {$yr - 5.6}] [expr {$yc - 2.5}]
hwire m4 [expr {$yr - 5.6}] [expr {$xng - 0.2}] [expr {$xbypass + 0.2}]
vwire m4 $xbypass 167.0 [expr {$yr - 5.6}]
hwire m4 [expr {$yk - 2.0}] $xbypass 15.7
hwire m4 167.0 12.45 [expr {$xbypass + 0.2}]
vwire m4 12.65 $ynstrap(ng) 167.0

# ---- Reference row ----

set xref {2.3 4.6 6.9 9.2 11.5}
foreach x $xref name {n0a n0b n0c n1a n1b} { place $n0 $name $x $yr 90 }
place $kp kp 17.4 [expr {$yr - 6}] 90
place $kd kd 17.4 [expr {$yr - 1}]
place $kn kn 17.4 [expr {$yr + 5}] 90
place $cm cs 7.5 $yr

# IREF: diode drains and every reference gate
rect m1 1.7 [expr {$yr + 9.13}] 7.5 [expr {$yr + 9.6}]
foreach x {2.3 4.6 6.9} { rect m1 [expr {$x + 0.5}] [expr {$yr + 8.8}] [expr {$x + 0.99}] [expr {$yr + 9.26}] }
foreach a {2.3 4.6 6.9 9.2} b {4.6 6.9 9.2 11.5} {
    rect m1 [expr {$a + 0.76}] [expr {$yr - 0.2}] [expr {$b - 0.76}] [expr {$yr + 0.2}]
}

# pg: copies' drains and the kick pull-down
rect m1 8.6 [expr {$yr + 9.13}] 12.3 [expr {$yr + 10.15}]
stack13 9.0 [expr {$yr + 9.37}]
stack12 12.0 [expr {$yr + 9.9}]
rect m1 17.2 [expr {$yr - 4.97}] 17.6 [expr {$yr - 4.45}]
stack12 17.4 [expr {$yr - 4.7}]
vwire m3 17.4 [expr {$yr - 4.7}] [expr {$yr + 9.9}]
hwire m3 [expr {$yr + 9.9}] 11.8 17.6

# VSS: reference sources and kick sources
rect m1 1.0 [expr {$yr - 9.6}] 12.3 [expr {$yr - 9.13}]
rect m1 17.19 [expr {$yr - 7.5}] 18.6 [expr {$yr - 7.13}]
rect m1 17.93 [expr {$yr - 1.8}] 18.6 [expr {$yr - 0.2}]

# start: capacitor bottom plate to the kick gates and the discharge drain
hwire m3 [expr {$yr + 2.5}] 13.3 16.4
vwire m3 16.2 [expr {$yr - 6}] [expr {$yr + 5}]
foreach y [list [expr {$yr - 6}] [expr {$yr + 5}]] {
    rect m1 16.7 [expr {$y - 0.25}] 17.03 [expr {$y + 0.25}]
    via1 16.87 $y
    via2 16.2 $y
    hwire m2 $y 16.2 16.87
}
rect m1 16.55 [expr {$yr - 1.3}] 16.87 [expr {$yr - 0.7}]
via1 16.71 [expr {$yr - 1}]
via2 16.2 [expr {$yr - 1}]
hwire m2 [expr {$yr - 1}] 16.2 16.71

# ng: kick follower source and discharge gate
stack23 $xng [expr {$yr - 2.35}]
hwire m2 [expr {$yr - 2.35}] $xng 17.6 0.5
rect m1 17.0 [expr {$yr - 2.6}] 17.8 [expr {$yr - 2.16}]
via1 17.4 [expr {$yr - 2.35}]
rect m1 17.2 [expr {$yr + 3.95}] 17.6 [expr {$yr + 4.47}]
via1 17.4 [expr {$yr + 4.2}]
vwire m2 17.4 [expr {$yr - 2.35}] [expr {$yr + 4.2}]

# VDDA: follower drain and capacitor top plate up to the PMOS ring
rect m1 17.2 [expr {$yr + 5.53}] 17.6 [expr {$yr + 6.05}]
via1 17.4 [expr {$yr + 5.8}]
vwire m2 17.4 [expr {$yr + 5.8}] [expr {$ypring + 0.17}]
via1 17.4 [expr {$ypring + 0.17}]
vwire m4 3.0 [expr {$yr + 4.5}] [expr {$ypring + 0.17}]
stack13 3.0 [expr {$ypring + 0.17}]

# ---- NMOS cascodes ----

# Place the diode cascode
set x [lindex $col 2]
place $nk nk2 $x $yk
foreach s {-1.29 1.29} {
    rect m1 [expr {$x + $s - 0.2}] [expr {$yk + 1.75}] [expr {$x + $s + 0.2}] [expr {$yk + 2.25}]
    via1 [expr {$x + $s}] [expr {$yk + 2.0}]
}
hwire m2 [expr {$yk + 2.0}] [expr {$x - 1.565}] [expr {$x + 1.565}] 0.5
rect m1 [expr {$x - 0.23}] [expr {$yk - 2.25}] [expr {$x + 0.23}] [expr {$yk - 1.75}]
via1 $x [expr {$yk - 2.0}]
stack23 $x [expr {$yk - 2.0}]
rect m1 [expr {$x - 1.125}] [expr {$yk + 2.66}] [expr {$x + 1.125}] [expr {$yk + 4.8}]
via1 $x [expr {$yk + 4.55}]

# Place the down cascode
set x [lindex $col 0]
set ycascode [expr {$yk + 0.2}]
place $cascode cascode $x $ycascode

# Take IDN out leftwards
rect m1 2.5 [expr {$ycascode - 0.2}] [expr {$x - 0.28}] [expr {$ycascode + 0.2}]
via1 2.7 $ycascode

# Drop n4k to its track
via1 [expr {$x + 0.395}] [expr {$yk - 1.5}]
hwire m2 [expr {$yk - 1.5}] [expr {$x + 0.395}] 5.3
via2 5.3 [expr {$yk - 1.5}]

# Lift nreg off the gate
rect m1 [expr {$x - 0.23}] [expr {$ycascode + 2.0}] [expr {$x + 0.23}] [expr {$yk + 3.4}]
rect m1 [expr {$x - 0.23}] [expr {$yk + 3.0}] 5.5 [expr {$yk + 3.4}]
via1 5.3 [expr {$yk + 3.2}]

# Carry nreg from the cascode gate to its riser
hwire m2 [expr {$yk + 3.2}] 5.1 10.0
via2 9.8 [expr {$yk + 3.2}]

# ---- Loop loads ----

# Place the loads ABBA in a row of their own above the cascodes
foreach name {load_a0 load_b0 load_b1 load_a1} x {6.5 8.6 10.7 12.8} { place $load $name $x $yl 90 }

# Tie the sources to VSS
rect m1 1.0 [expr {$yl - 6.8}] 13.3 [expr {$yl - 6.18}]

# Join every gate and tie them to the first diode's drain
foreach a {7.16 9.26 11.36} { rect m1 $a [expr {$yl - 5.9}] [expr {$a + 0.78}] [expr {$yl + 5.9}] }
rect m1 6.85 [expr {$yl + 5.7}] 7.39 [expr {$yl + 6.26}]

# Join the na drains
foreach x {6.5 12.8} {
    rect m1 [expr {$x - 0.2}] [expr {$yl + 6.03}] [expr {$x + 0.2}] [expr {$yl + 7.4}]
    via1 $x [expr {$yl + 7.2}]
}
hwire m2 [expr {$yl + 7.2}] 6.3 13.0
via2 7.85 [expr {$yl + 7.2}]

# Join the nreg drains onto the riser
foreach x {8.6 10.7} {
    rect m1 [expr {$x - 0.2}] [expr {$yl + 6.03}] [expr {$x + 0.2}] [expr {$yl + 6.7}]
    via1 $x [expr {$yl + 6.5}]
}
hwire m2 [expr {$yl + 6.5}] 8.4 10.9
via2 9.8 [expr {$yl + 6.5}]

# ---- Loop input pair and tail ----

# Place the pair ABBA, dummies outside
set xpair {2.675 5.525 8.375 11.225 14.075 16.925}
foreach name {pair_d0 pair_a0 pair_b0 pair_b1 pair_a1 pair_d1} x $xpair { place $input $name $x $ypair }

# Tie the dummies to VDDA
foreach x {2.675 16.925} {
    rect m1 [expr {$x - 1.26}] [expr {$ygate - 0.115}] [expr {$x + 1.26}] $ysd
}
rect m1 1.0 [expr {$ypair - 0.5}] 1.415 [expr {$ypair + 0.5}]
rect m1 18.185 [expr {$ypair - 0.5}] 18.6 [expr {$ypair + 0.5}]

# Drop n4k to its strap
rect m1 7.395 [expr {$ygate - 0.115}] 12.205 [expr {$ygate + 0.115}]
rect m1 10.8 [expr {$ygate - 1.06}] 11.2 [expr {$ygate + 0.115}]
stack12 11.0 [expr {$ygate - 0.86}]
vwire m3 11.0 $ynstrap(n4k) [expr {$ygate - 0.86}]

# Drop n2k to its track
via1 5.525 $ygate
via1 14.3 $ygate
hwire m2 $ygate 5.325 14.5
via2 14.3 $ygate
vwire m3 14.3 [expr {$yk + 2.0}] $ygate

# Run nreg down and up
rect m1 9.405 [expr {$ysd - $wp}] 10.195 $ysd
stack12 9.8 [expr {$ysd - 0.38}]
vwire m3 9.8 [expr {$yk + 3.2}] [expr {$ysd + 1.92}]
via3 9.8 [expr {$ysd + 1.92}]
vwire m4 9.8 [expr {$ysd + 1.92}] [expr {$ycap - 12.6}]

# Drop na to its load
rect m1 4.265 [expr {$ysd - 0.18}] 4.495 [expr {$ysd + 0.32}]
via1 4.38 [expr {$ysd + 0.32}]
rect m1 15.105 [expr {$ysd - 0.18}] 15.335 [expr {$ysd + 0.52}]
rect m1 14.6 [expr {$ysd + 0.12}] 15.335 [expr {$ysd + 0.52}]
via1 14.8 [expr {$ysd + 0.32}]
hwire m2 [expr {$ysd + 0.32}] 4.18 15.0
via2 7.85 [expr {$ysd + 0.32}]
vwire m3 7.85 [expr {$yl + 7.2}] [expr {$ysd + 0.32}]

# Join ntail to the tail
foreach x {6.95 12.65} {
    rect m1 [expr {$x - 0.395}] [expr {$ysd - $wp}] [expr {$x + 0.395}] [expr {$ysd + 1.12}]
    via1 $x [expr {$ysd + 0.92}]
}
hwire m2 [expr {$ysd + 0.92}] 1.455 12.85
foreach i {0 1} {
    place $pu tail$i 9.8 $ytail($i)
    via1 1.655 $ytail($i)
}
vwire m2 1.655 [expr {$ysd + 0.92}] $ytail(1)

# Tie the tail sources to VDDA
foreach i {0 1} { rect m1 17.83 [expr {$ytail($i) - 0.5}] 18.6 [expr {$ytail($i) + 0.5}] }

# Feed the well's ring from the PMOS ring down the right edge, because both capacitors keep
# unrelated metal 3 at 1.34 um and leave no room for a via between them.
stack13 18.73 [expr {$ywell(top) - 0.17}]
vwire m3 18.73 [expr {$ywell(top) - 0.17}] [expr {$ypring + 0.17}]
stack13 18.73 [expr {$ypring + 0.17}]

# Lift pg to the kick
foreach i {0 1} { via1 17.4 [expr {$ytail($i) - 2.57}] }
vwire m2 17.5 [expr {$ytail(0) - 2.57}] [expr {$yr - 4.7}]

# ---- Hold capacitor and ncas diode ----

# Lay the capacitor over the tail
place $hold hold 8.8 $ycap 180

# Tie its bottom plate to VSS
foreach y [list $ycap [expr {$ycap + 5.5}]] {
    via2 1.7 $y
    hwire m2 $y 0.87 1.7
    via1 0.87 $y
}

# Lay the diode flat under the capacitor, because at 2.5/16 it does not fit the reference row
place $n5 n5 9.8 $y5
rect m1 1.0 [expr {$y5 - 0.4}] 1.77 [expr {$y5 + 0.4}]
rect m1 17.4 [expr {$y5 + $w5 / 2.0 - 0.1}] 18.06 [expr {$y5 + $w5 / 2.0 + 0.39}]

# Drop ncas to the cascode
stack23 15.0 [expr {$yr - 4.7}]
hwire m2 [expr {$yr - 4.7}] 14.78 15.7 0.5
vwire m2 15.5 [expr {$yk + 4.55}] [expr {$yr - 4.7}]
via1 15.5 [expr {$y5 + $w5 / 2.0 + 0.275}]

# ---- NMOS array ----

for {set c 0} {$c < 3} {incr c} {
    set x [lindex $col $c]
    place $nd nd_b$c $x $yn(0) 90
    place $nd nd_t$c $x $yn(10) 90
    for {set i 1} {$i <= 9} {incr i} { place $nu nu_${c}_$i $x $yn($i) 90 }
}
foreach i {0 10} {
    rect m1 1.0 [expr {$yn($i) - 1.26}] 18.6 [expr {$yn($i) + 1.26}]
}

# Chains of three in series: drain end up, VSS end down
for {set c 0} {$c < 3} {incr c} {
    set x [lindex $col $c]
    set x1 [expr {$x - 2.25}]
    set x2 [expr {$x + 2.25}]
    for {set k 0} {$k < 3} {incr k} {
        set bottom [expr {3 * $k + 1}]
        set top [expr {3 * $k + 3}]
        set net $nchain($c,$k)
        if {$net eq "d"} {
            rect m1 [expr {$x - 2.64}] [expr {$yn($bottom) - 8.2}] [expr {$x + 2.64}] [expr {$yn($top) + 8.4}]
            via1 [expr {$x - 1.5}] [expr {$yn($top) + 8.2}]
            vwire m2 [expr {$x - 1.5}] [expr {$yn($top) + 8.2}] [expr {$yn([expr {$top + 1}]) - 8.29}]
            continue
        }
        for {set i $bottom} {$i < $top} {incr i} {
            rect m1 $x1 [expr {$yn($i) + 8.03}] $x2 [expr {$yn([expr {$i + 1}]) - 8.03}]
        }
        if {$k == 0} {
            rect m1 [expr {$x - 1.2}] [expr {$yn(0) + 1.0}] [expr {$x + 1.2}] [expr {$yn(1) - 8.03}]
        } else {
            rect m1 $x1 [expr {$yn($bottom) - 8.55}] $x2 [expr {$yn($bottom) - 8.03}]
        }
        rect m1 $x1 [expr {$yn($top) + 8.03}] $x2 [expr {$yn($top) + 8.55}]
        set xt [expr {$x + $ntrack($net)}]
        stack12 $xt [expr {$yn($top) + 8.29}]
        if {![info exists nlow($c,$net)]} { set nlow($c,$net) [expr {$yn($top) + 8.29}] }
    }
}

# VSS bars under the chain bottoms of the upper two chain rows
foreach i {4 7} {
    set y [expr {$yn($i) - 8.29}]
    hwire m2 $y 0.87 18.73 0.46
    via1 0.87 $y
    via1 18.73 $y
    for {set c 0} {$c < 3} {incr c} {
        if {$nchain($c,[expr {$i / 3}]) ne "d"} { via1 [lindex $col $c] $y }
    }
}

# Gate lines
rect m1 1.46 [expr {$yn(1) - 7.98}] 1.69 [expr {$yn(9) + 7.98}]
rect m1 17.91 [expr {$yn(1) - 7.98}] 18.14 [expr {$yn(9) + 7.98}]
foreach xb {6.51 12.21} {
    foreach {a b} {1 3 7 9} {
        rect m1 $xb [expr {$yn($a) - 7.98}] [expr {$xb + 0.88}] [expr {$yn($b) + 7.98}]
    }
}
foreach xh {6.95 12.65} {
    stack12 $xh [expr {$yn(9) + 7.7}]
    vwire m3 $xh [expr {$yn(9) + 7.7}] $ynstrap(ng)
    via2 $xh $ynstrap(ng)
}
via3 12.65 $ynstrap(ng)

# Straps and tracks
foreach net {ng n2k n4k} { hwire m2 $ynstrap($net) 1.3 18.3 }
for {set c 0} {$c < 3} {incr c} {
    set x [lindex $col $c]
    foreach net {2 4} {
        if {![info exists nlow($c,$net)]} continue
        set xt [expr {$x + $ntrack($net)}]
        set ys $ynstrap(n${net}k)
        if {$c == 0 && $net == 4} {
            vwire m3 $xt $nlow($c,$net) [expr {$yk - 1.5}]
        } elseif {$c == 2 && $net == 2} {
            vwire m3 $xt $nlow($c,$net) [expr {$yk + 2.0}]
            via2 $xt [expr {$yk + 2.0}]
        } else {
            vwire m3 $xt $nlow($c,$net) $ys
        }
        via2 $xt $ys
    }
}

# ---- Ports ----

proc pin {name layer x y n} {
    box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make $n
}
pin IREF m1 4.0 [expr {$yr + 9.37}] 1
pin IUP m2 [expr {[lindex $col 2] + 0.6}] [expr {$yc - 2.5}] 2
pin IDN m2 2.7 [expr {$yk + 0.2}] 3
pin VDDA m1 0.87 [expr {$ytop - 0.17}] 4
pin VSS m1 0.87 0.87 5

# Check and write
select top cell
puts "isrc size: [expr {[lindex [box values] 2] / 200.0 - [lindex [box values] 0] / 200.0}] x [expr {[lindex [box values] 3] / 200.0 - [lindex [box values] 1] / 200.0}] um"
drc check
drc catchup
puts "isrc DRC errors: [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "isrc DRC: $why at [lmap v [lindex $boxes 0] {expr {$v / 200.0}}] and [expr {[llength $boxes] - 1}] more"
}
writeall force
gds write isrc.gds
quit -noprompt
