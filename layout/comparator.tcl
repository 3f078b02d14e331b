# Comparator layout

# Devices stand in one column on the left, each net runs on its own metal3 track on the right, and
# every terminal reaches its track on a metal2 stub of its own row. The later stages' nets run on
# short tracks inside the column instead, because a few fF of wire there set the delay.

units internal
snap internal
load comparator
box values 0 0 0 0

proc um {value} {
    return [expr {round($value * 200.0)}]
}

proc paintbox {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pitch {length} {
    return [expr {max($length + 0.29, 0.48)}]
}

# Place a kit device with its origin at (x, y)
proc device {name type w l nf x y {topc 1} {botc 1}} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf $nf guard 0 topc $topc botc $botc
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    select clear
}

# Tracks and stubs
# The inputs lie between the supply tracks, away from the lines that switch at wake-up (pbias,
# CMP_EN, enb, s1), which would otherwise kick them by a few mV through the track sidewalls.
set tracks {VSS VSH VINT VDDA d1 IBIAS d2 nm s1 pbias enb CMP_EN}
set track_left 8.6
set track_pitch 0.7
array set span {}

# Local tracks of the later stages, COMP and y on the left, x and mir on the right. Keep COMP
# away from x and y away from mir: both pairs close a positive loop through the later stages,
# and 0.4 fF from COMP to x peaked the open-loop gain near 200 MHz.
array set local {COMP 1.2 y 2.8 x 5.0 mir 6.8}

proc track_x {net} {
    global tracks track_left track_pitch local
    if {[info exists local($net)]} {return $local($net)}
    return [expr {$track_left + $track_pitch * [lsearch $tracks $net]}]
}

proc via1 {x y} {
    paintbox metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paintbox metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paintbox via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    paintbox metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    paintbox metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    paintbox via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mcon {x y} {
    paintbox li [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
    paintbox mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paintbox metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Run a metal2 stub from a via at (x, y) to the net's track
proc stub {net x y} {
    global span
    set tx [track_x $net]
    via1 $x $y
    paintbox metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$tx + 0.19}] [expr {$y + 0.16}]
    via2 $tx $y
    if {[info exists span($net)]} {
        set span($net) [list [expr {min([lindex $span($net) 0], $y)}] [expr {max([lindex $span($net) 1], $y)}]]
    } else {
        set span($net) [list $y $y]
    }
}

# Strip and finger positions
proc strip {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * [pitch $l]}]
}
proc finger {x l nf j} {
    return [expr {$x + ($j - 0.5 - $nf / 2.0) * [pitch $l]}]
}
proc padgap {type} {
    if {[string match *pfet* $type]} {return 0.32}
    return 0.275
}

# Grow an unused gate contact outwards to the metal1 minimum area
proc padfill {x y direction} {
    if {$direction eq "up"} {
        paintbox metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.205}]
    } else {
        paintbox metal1 [expr {$x - 0.145}] [expr {$y - 0.205}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

# Single device on a wide diffusion: drain above, source below the centre
proc single {name type w l x y drain source gate} {
    device $name $type $w $l 1 $x $y
    set pad [expr {$y + $w / 2.0 + [padgap $type]}]
    stub $gate [finger $x $l 1 1] [expr {$pad + 0.1}]
    stub $drain [strip $x $l 1 0] [expr {$y + $w / 4.0}]
    stub $source [strip $x $l 1 1] [expr {$y - $w / 4.0}]
    padfill [finger $x $l 1 1] [expr {$y - $w / 2.0 - [padgap $type]}] down
}

# Single device on a narrow diffusion: gate contact on top only, source strip led down
proc narrow {name type w l x y drain source gate} {
    device $name $type $w $l 1 $x $y 1 0
    if {[string match *pfet* $type]} {set shift -0.18} else {set shift -0.155}
    set centre [expr {$y + $shift}]
    set bottom [expr {$centre - $w / 2.0}]
    set pad [expr {$centre + $w / 2.0 + [padgap $type]}]
    stub $gate [finger $x $l 1 1] [expr {$pad + 0.1}]
    stub $drain [strip $x $l 1 0] $centre
    set sx [strip $x $l 1 1]
    paintbox metal1 [expr {$sx - 0.115}] [expr {$bottom - 0.6}] [expr {$sx + 0.115}] $bottom
    stub $source $sx [expr {$bottom - 0.6}]
    return [expr {$w / 2.0 + 0.9}]
}

# Two devices sharing the middle strip at minimum length: the left gate is contacted below, the right above
proc dual {name type w l x y left middle right leftgate rightgate} {
    device $name $type $w $l 2 $x $y
    set half [expr {$w / 2.0}]
    set gap [padgap $type]
    set x0 [strip $x $l 2 0]
    set x2 [strip $x $l 2 2]
    set top [expr {$y + $half + 0.95}]
    set low [expr {$y - $half - 0.95}]
    paintbox metal1 [expr {$x0 - 0.115}] [expr {$y + $half - 0.05}] [expr {$x0 + 0.115}] $top
    paintbox metal1 [expr {$x2 - 0.115}] $low [expr {$x2 + 0.115}] [expr {$y - $half + 0.05}]
    stub $left $x0 $top
    stub $rightgate [finger $x $l 2 2] [expr {$y + $half + $gap + 0.1}]
    if {$middle ne ""} {stub $middle [strip $x $l 2 1] $y}
    stub $leftgate [finger $x $l 2 1] [expr {$y - $half - $gap - 0.1}]
    stub $right $x2 $low
}

# Two devices sharing the middle strip, long gates: both gates contacted on top, drains led down
proc dual_long {name type w l x y left middle right leftgate rightgate} {
    device $name $type $w $l 2 $x $y 1 0
    set centre [expr {$y - 0.155}]
    set half [expr {$w / 2.0}]
    set bottom [expr {$centre - $half}]
    set pad [expr {$centre + $half + [padgap $type]}]
    set x0 [strip $x $l 2 0]
    set x2 [strip $x $l 2 2]
    set g2 [finger $x $l 2 2]
    paintbox metal1 [expr {$g2 - 0.145}] $pad [expr {$g2 + 0.145}] [expr {$pad + 0.65}]
    stub $rightgate $g2 [expr {$pad + 0.65}]
    stub $leftgate [finger $x $l 2 1] [expr {$pad + 0.1}]
    stub $middle [strip $x $l 2 1] $centre
    paintbox metal1 [expr {$x0 - 0.115}] [expr {$bottom - 0.55}] [expr {$x0 + 0.115}] [expr {$bottom + 0.05}]
    stub $left $x0 [expr {$bottom - 0.55}]
    paintbox metal1 [expr {$x2 - 0.115}] [expr {$bottom - 1.05}] [expr {$x2 + 0.115}] [expr {$bottom + 0.05}]
    stub $right $x2 [expr {$bottom - 1.05}]
}

# Two devices sharing the middle strip on a wide diffusion
proc dual_wide {name type w l x y left middle right leftgate rightgate} {
    device $name $type $w $l 2 $x $y
    set half [expr {$w / 2.0}]
    set gap [padgap $type]
    set step [expr {max($w / 3.0, 0.5)}]
    stub $rightgate [finger $x $l 2 2] [expr {$y + $half + $gap + 0.1}]
    stub $left [strip $x $l 2 0] [expr {$y + $step}]
    stub $middle [strip $x $l 2 1] $y
    stub $right [strip $x $l 2 2] [expr {$y - $step}]
    stub $leftgate [finger $x $l 2 1] [expr {$y - $half - $gap - 0.1}]
    padfill [finger $x $l 2 1] [expr {$y + $half + $gap}] up
    padfill [finger $x $l 2 2] [expr {$y - $half - $gap}] down
}

# Two lvt fingers with every strip on enb and both gates on the input; the generator
# contacts the first gate below and the second above
proc canceller {name w x y input} {
    device $name sky130_fd_pr__nfet_01v8_lvt $w 0.15 2 $x $y
    foreach k {0 1 2} {via1 [strip $x 0.15 2 $k] $y}
    paintbox metal2 [strip $x 0.15 2 0] [expr {$y - 0.16}] [strip $x 0.15 2 2] [expr {$y + 0.16}]
    stub enb [strip $x 0.15 2 2] $y
    set top [expr {$y + $w / 2.0 + 0.275}]
    set low [expr {$y - $w / 2.0 - 0.275}]
    padfill [finger $x 0.15 2 2] $top up
    stub $input [finger $x 0.15 2 2] [expr {$top + 0.1}]
    padfill [finger $x 0.15 2 1] $low down
    stub $input [finger $x 0.15 2 1] [expr {$low - 0.1}]
}

# Group guard ring centred on a box
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set params [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
    } else {
        set params [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type pwell}]
    }
    set cx [um [expr {($x1 + $x2) / 2.0}]]
    set cy [um [expr {($y1 + $y2) / 2.0}]]
    box values $cx $cy $cx $cy
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
}

set column 4.0
set halfwidth 3.4
set gap 0.45
set cursor 0.0

proc next {above below} {
    global cursor gap
    set cursor [expr {$cursor - $above}]
    set centre $cursor
    set cursor [expr {$cursor - $below - $gap}]
    return $centre
}

# Groups of one device type each, top down; each group gets its own guard ring
set groups {}

proc group_begin {kind} {
    global cursor group_kind group_top
    set group_kind $kind
    set group_top $cursor
    set cursor [expr {$cursor - 0.6}]
}

proc group_end {} {
    global cursor gap groups group_kind group_top
    set bottom [expr {$cursor + $gap - 0.6}]
    lappend groups [list $group_kind $group_top $bottom]
    set cursor [expr {$bottom - 2.2}]
}

# bias, tail and input pair
group_begin n

# bias diode
set y [next 2.2 2.2]
single pb sky130_fd_pr__pfet_01v8 3.2 0.35 $column $y pbias VDDA pbias

# tail, four fingers
set y [next 3.6 3.6]
device t1 sky130_fd_pr__pfet_01v8 6 0.35 4 $column $y
set pad [expr {$y + 3.32}]
paintbox metal1 [expr {[finger $column 0.35 4 1] - 0.165}] [expr {$pad - 0.115}] \
    [expr {[finger $column 0.35 4 4] + 0.165}] [expr {$pad + 0.115}]
stub pbias [finger $column 0.35 4 4] [expr {$pad + 0.1}]
foreach k {0 2 4} {via1 [strip $column 0.35 4 $k] [expr {$y + 1.5}]}
foreach k {1 3} {via1 [strip $column 0.35 4 $k] [expr {$y - 1.5}]}
paintbox metal2 [strip $column 0.35 4 0] [expr {$y + 1.34}] [strip $column 0.35 4 4] [expr {$y + 1.66}]
paintbox metal2 [strip $column 0.35 4 1] [expr {$y - 1.66}] [strip $column 0.35 4 3] [expr {$y - 1.34}]
stub VDDA [strip $column 0.35 4 4] [expr {$y + 1.5}]
stub s1 [strip $column 0.35 4 3] [expr {$y - 1.5}]
foreach j {1 2 3 4} {padfill [finger $column 0.35 4 $j] [expr {$y - 3.32}] down}

# input pair: A B B A in units of two fingers around a shared drain, a dummy finger at each end
set y [next 4.9 4.9]
device pair sky130_fd_pr__pfet_01v8 6 0.15 10 $column $y
proc px {k} {global column; return [strip $column 0.15 10 $k]}
proc fx {j} {global column; return [finger $column 0.15 10 $j]}
set top [expr {$y + 3.32}]
set low [expr {$y - 3.32}]

# source and drains
foreach k {0 1 3 5 7 9 10} {via1 [px $k] [expr {$y + 1.5}]}
paintbox metal2 [px 0] [expr {$y + 1.34}] [px 10] [expr {$y + 1.66}]
stub s1 [px 10] [expr {$y + 1.5}]
foreach k {2 8} {via1 [px $k] $y}
paintbox metal2 [px 2] [expr {$y - 0.16}] [px 8] [expr {$y + 0.16}]
stub d1 [px 8] $y
foreach k {4 6} {via1 [px $k] [expr {$y - 1.5}]}
paintbox metal2 [px 4] [expr {$y - 1.66}] [px 6] [expr {$y - 1.34}]
stub d2 [px 6] [expr {$y - 1.5}]

# dummy gates tied to their own source strips
paintbox metal1 [expr {[px 9] - 0.115}] [expr {$y + 2.8}] [expr {[px 10] + 0.115}] [expr {$top + 0.115}]
paintbox metal1 [expr {[px 0] - 0.115}] [expr {$low - 0.115}] [expr {[px 1] + 0.115}] [expr {$y - 2.8}]

# VINT gates, fingers 4 to 7
paintbox metal1 [expr {[fx 4] - 0.145}] [expr {$top - 0.115}] [expr {[fx 6] + 0.145}] [expr {$top + 0.115}]
via1 [fx 5] [expr {$top + 0.02}]
paintbox metal2 [expr {[fx 5] - 0.16}] $top [expr {[fx 5] + 0.16}] [expr {$top + 1.2}]
stub VINT [fx 5] [expr {$top + 1.2}]
paintbox metal1 [expr {[fx 5] - 0.145}] [expr {$low - 0.115}] [expr {[fx 7] + 0.145}] [expr {$low + 0.115}]
via1 [fx 6] [expr {$low - 0.02}]
paintbox metal2 [expr {[fx 6] - 0.16}] [expr {$low - 1.2}] [expr {[fx 6] + 0.16}] $low
stub VINT [fx 6] [expr {$low - 1.2}]

# VSH gates, fingers 2, 3, 8 and 9
foreach j {2 8} {
    paintbox metal1 [expr {[fx $j] - 0.145}] [expr {$top - 0.115}] [expr {[fx $j] + 0.145}] [expr {$top + 0.76}]
}
paintbox metal1 [expr {[fx 2] - 0.145}] [expr {$top + 0.44}] [expr {[fx 8] + 0.145}] [expr {$top + 0.76}]
stub VSH [fx 8] [expr {$top + 0.6}]
foreach j {3 9} {
    paintbox metal1 [expr {[fx $j] - 0.145}] [expr {$low - 0.76}] [expr {[fx $j] + 0.145}] [expr {$low + 0.115}]
}
paintbox metal1 [expr {[fx 3] - 0.145}] [expr {$low - 0.76}] [expr {[fx 9] + 0.145}] [expr {$low - 0.44}]
stub VSH [fx 9] [expr {$low - 0.6}]

group_end

# preamplifier loads and the NMOS half of the later stages
group_begin p

# preamplifier loads: dummy, d1 d1, d2 d2, dummy
set y [next 1.5 1.5]
device loads sky130_fd_pr__nfet_01v8_lvt 0.7 0.3 6 $column $y
proc lx {k} {global column; return [strip $column 0.3 6 $k]}
proc gx {j} {global column; return [finger $column 0.3 6 $j]}
set top [expr {$y + 0.625}]
set low [expr {$y - 0.625}]
foreach k {0 1 3 5 6} {via1 [lx $k] $y}
paintbox metal2 [lx 0] [expr {$y - 0.16}] [lx 6] [expr {$y + 0.16}]
stub VSS [lx 6] $y

# diode connections
paintbox metal1 [expr {[gx 2] - 0.165}] [expr {$top - 0.115}] [expr {[gx 3] + 0.165}] [expr {$top + 0.115}]
paintbox metal1 [expr {[lx 2] - 0.115}] [expr {$y + 0.3}] [expr {[lx 2] + 0.115}] $top
paintbox metal1 [expr {[gx 2] - 0.145}] $top [expr {[gx 2] + 0.145}] [expr {$y + 1.3}]
stub d1 [gx 2] [expr {$y + 1.3}]
paintbox metal1 [expr {[gx 4] - 0.165}] [expr {$top - 0.115}] [expr {[gx 5] + 0.165}] [expr {$top + 0.115}]
paintbox metal1 [expr {[lx 4] - 0.115}] [expr {$y + 0.3}] [expr {[lx 4] + 0.115}] $top
paintbox metal1 [expr {[gx 4] - 0.165}] [expr {$low - 0.115}] [expr {[gx 5] + 0.165}] [expr {$low + 0.115}]
paintbox metal1 [expr {[gx 5] - 0.145}] [expr {$y - 1.3}] [expr {[gx 5] + 0.145}] $low
stub d2 [gx 5] [expr {$y - 1.3}]

foreach j {1 2 3 6} {padfill [gx $j] $low down}

# dummy gates down to the VSS strap
foreach j {1 6} {
    via1 [gx $j] [expr {$top + 0.1}]
    paintbox metal2 [expr {[gx $j] - 0.16}] $y [expr {[gx $j] + 0.16}] [expr {$top + 0.1}]
}

# tail hold and enable inverter pull-down
set y [next 1.32 1.32]
dual nsne sky130_fd_pr__nfet_01v8 0.42 0.15 $column $y s1 VSS enb enb CMP_EN

# cross pair
set y [next 1.3 1.7]
dual_long cross sky130_fd_pr__nfet_01v8_lvt 0.5 0.3 $column $y d1 VSS d2 d2 d1

# output holds
set y [next 1.32 1.32]
dual hold sky130_fd_pr__nfet_01v8 0.42 0.15 $column $y d1 VSS d2 enb enb

# output hold on x
set y [next 0.9 1.3]
set nx_y $y
narrow nx sky130_fd_pr__nfet_01v8 0.42 0.15 $column $y x VSS enb

# second stage
set y [next 1.7 1.7]
set n78_y $y
dual_wide n78 sky130_fd_pr__nfet_01v8_lvt 1.8 0.3 $column $y mir VSS x d2 d1

# third stage
set y [next 1.55 1.55]
set ny_y $y
single ny sky130_fd_pr__nfet_01v8_lvt 1.9 0.3 $column $y y VSS d2

# output gate pull-downs on y and enb, sharing COMP
set y [next 1.32 1.32]
dual no sky130_fd_pr__nfet_01v8 0.42 0.15 $column $y VSS COMP VSS y enb
set shield_tap [expr {$y + 0.21 + 0.95}]
set no_y $y

# Overload recovery, drawn beside the later stages rather than in rows of their own: a row here would
# lengthen the x and y tracks, whose wire sets the delay and the ramp lag (four rows cost 2.3 fF on x,
# 2.9 fF on y and 0.5 ns of lag). Each terminal is led on metal1 to a level that no stub of the
# column uses, and joins its track or an existing stub of its net there.
proc lead {x y1 y2 {half 0.1}} {
    paintbox metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}
proc bar {x1 x2 y} {
    paintbox metal2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}
# free levels between the column's stubs
set lv_cen [expr {$nx_y + 0.97}]
set lv_ven [expr {(($nx_y - 0.965) + ($n78_y + 1.275)) / 2.0}]
set lv_xa [expr {$n78_y - 0.6}]
set lv_ya [expr {$ny_y + 0.475}]
set lv_x [expr {(($ny_y - 0.475) + ($no_y + 1.16)) / 2.0}]
set lv_d2 [expr {$no_y + 0.08}]
set lv_y [expr {$no_y - 0.585}]
set side_r 6.15
set side_l 1.95

# On the left, above the y track's top end: XR1B from VDDA, its gate (CMP_EN) contacted above, and
# below it XR1A onto the second stage's x stub, its gate (y) contacted below and led down to the top of
# the y track. Neither lead crosses the other stage's track.
set c $lv_ven
device r1b sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 1 $side_l [expr {$c + 0.155}] 1 0
set s0 [strip $side_l 0.5 1 0]
set s1 [strip $side_l 0.5 1 1]
stub VDDA $s0 $lv_ven
lead $side_l [expr {$c + 0.485}] $lv_cen 0.145
stub CMP_EN $side_l $lv_cen
set rn_top [expr {$c - 0.16}]
set c $lv_xa
device r1a sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 1 $side_l [expr {$c - 0.155}] 0 1
lead $s1 $rn_top [expr {$c + 0.16}]
via1 $s0 $lv_xa
bar $s0 [expr {$column + 0.59}] $lv_xa
lead $side_l [expr {$c - 0.485}] $lv_ya 0.145
via1 $side_l $lv_ya
bar $side_l [track_x y] $lv_ya

# On the right, XR2 beside the output gate's pull-downs: gate (x) contacted above and led up to its
# own x stub, d2 out at the centre, y led down onto the pull-downs' y stub, away from d2's stubs
set c $lv_d2
device r2 sky130_fd_pr__nfet_01v8 0.42 0.15 1 $side_r [expr {$c + 0.155}] 1 0
set s0 [strip $side_r 0.15 1 0]
set s1 [strip $side_r 0.15 1 1]
stub d2 $s1 $lv_d2
lead $side_r [expr {$c + 0.485}] $lv_x 0.145
stub x $side_r $lv_x
lead $s0 [expr {$c - 0.16}] $lv_y 0.115
via1 $s0 $lv_y
bar $s0 [expr {$column - 0.24}] $lv_y

group_end

# PMOS half of the later stages
group_begin n

# third stage and the second-stage output, sharing VDDA so that x stays within one row
set y [next 1.62 1.62]
dual p8py sky130_fd_pr__pfet_01v8 1.0 0.15 $column $y y VDDA x x mir

# output gate pull-up, a series pair around the nor node
set y [next 1.87 1.87]
dual po sky130_fd_pr__pfet_01v8 1.5 0.15 $column $y VDDA "" COMP enb y

# second-stage mirror diode
set y [next 1.1 1.5]
narrow p7 sky130_fd_pr__pfet_01v8 1.0 0.15 $column $y mir VDDA mir

# bias pull-up and enable inverter pull-up
set y [next 1.54 1.54]
dual pupe sky130_fd_pr__pfet_01v8 0.84 0.15 $column $y pbias VDDA enb CMP_EN CMP_EN

group_end

# complementary charge and bias branch
group_begin p

# complementary charge, one input each
set y [next 1.8 1.8]
canceller kickint 2.4 $column $y VINT
set y [next 2.0 2.0]
canceller kicksh 2.8 $column $y VSH

# bias switch, mirror and reference diode
set y [next 1.1 1.0]
single ns sky130_fd_pr__nfet_01v8 1 0.15 $column $y pbias nm CMP_EN
set y [next 7.0 6.9]
single nm sky130_fd_pr__nfet_01v8 12.6 2 $column $y nm VSS IBIAS
set y [next 1.6 1.45]
single nr sky130_fd_pr__nfet_01v8 2 2 $column $y IBIAS VSS IBIAS

group_end

# guard rings, the n-wells and their supply taps
set left [expr {$column - $halfwidth}]
set right [expr {$column + $halfwidth}]
foreach group $groups {
    lassign $group kind top bottom
    if {$kind eq "n"} {
        paintbox nwell [expr {$left - 0.6}] [expr {$bottom - 0.6}] [expr {$right + 0.6}] [expr {$top + 0.6}]
        set supply VDDA
    } else {
        set supply VSS
    }
    ring $kind $left $bottom $right $top
    mcon $right $top
    stub $supply $right $top
}

# tracks over each net's stubs
foreach net [concat $tracks [array names local]] {
    set tx [track_x $net]
    set low [expr {[lindex $span($net) 0] - 0.19}]
    set high [expr {[lindex $span($net) 1] + 0.19}]
    paintbox metal3 [expr {$tx - 0.17}] $low [expr {$tx + 0.17}] $high
}

# Shield x from y with a VSS line between their tracks, tapped on the left VSS stub of the output
# gate's pull-downs. Unshielded, the 0.45 fF between the tracks is multiplied by the third stage's
# gain and adds 0.7 ns.
set shield_x [expr {([track_x x] + [track_x y]) / 2.0}]
set low [expr {max([lindex $span(x) 0], [lindex $span(y) 0]) - 0.19}]
set high [expr {min([lindex $span(x) 1], [lindex $span(y) 1]) + 0.19}]
paintbox metal3 [expr {$shield_x - 0.17}] $low [expr {$shield_x + 0.17}] $high
via2 $shield_x $shield_tap

# ports on their tracks, in the subcircuit's order
set index 1
foreach port {VSH VINT CMP_EN COMP IBIAS VDDA VSS} {
    set tx [track_x $port]
    set ty [lindex $span($port) 0]
    box values [um [expr {$tx - 0.17}]] [um [expr {$ty - 0.17}]] [um [expr {$tx + 0.17}]] [um [expr {$ty + 0.17}]]
    label $port c metal3
    port make $index
    incr index
}

select top cell
puts "comparator size: [box width] x [box height] (internal units of 5 nm)"
gds write comparator
quit -noprompt
