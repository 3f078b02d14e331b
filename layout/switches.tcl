# Steering and reset switches layout

# Work in internal units of 5 nm; every coordinate below is in um
snap internal
foreach stale [glob -nocomplain *.mag] { file delete $stale }
load switches -silent
box 0 0 0 0

proc u {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Make one device cell and return its name
proc device {kind w l nf} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind tmp_device w $w l $l nf $nf guard 0
    set made [instance list celldef tmp_device]
    select cell tmp_device
    delete
    select clear
    return $made
}

# Place a device cell with its centre at x y, mirrored left to right or top to bottom when asked
proc place {cell name x y {flip ""}} {
    box 0 0 0 0
    if {$flip ne ""} {
        getcell $cell $flip child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell child 0 0 parent [u $x] [u $y]
    }
    identify $name
    select clear
}

# Vias with their metal landings
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc stack12 {x y} { via1 $x $y; via2 $x $y }

# Vertical and horizontal wires of a given width
proc vwire {layer x y1 y2 {w 0.32}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc hwire {layer y x1 x2 {w 0.32}} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }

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
set steer [device nfet_01v8_lvt 0.44 0.2 3]
set dump [device nfet_01v8_lvt 0.43 0.2 3]
set idle [device nfet_01v8 0.42 0.15 2]
set reset [device nfet_01v8 0.42 0.15 3]

# Floorplan: the up half left of the centre line, the down half mirrored on the right, reset and idle on the
# line. From the top: reset, INT row, DUMP row, idle, so that VINT stays above the INT row and COL below the
# DUMP row, with the sources between them.
set cx 5.6
set offset 2.4
set yr 11.4
set ya 8.4
set yb 5.4
set yc 2.2
set ytop 13.4

# Offsets from the centre line: the source tracks inside the devices, the gate pins outside
set offiup 1.0
set offgate 4.6

# Position in a half: side -1 is up on the left, +1 is down on the right; lx is the device's own coordinate,
# positive towards the centre line
proc hx {side lx} {
    global cx offset
    return [expr {$cx + $side * ($offset - $lx)}]
}
proc ox {side off} {
    global cx
    return [expr {$cx + $side * $off}]
}

# VSS line across the block, tied to the ring at both ends
proc vssline {y} {
    global cx
    hwire m2 $y 0.37 [expr {2 * $cx - 0.37}]
    via1 0.37 $y
    via1 [expr {2 * $cx - 0.37}] $y
}

# Ring tied to VSS
ring psd psc 0.2 0.2 [expr {2 * $cx - 0.2}] $ytop

# Draw one steering switch: source, gate, middle, middle gate, middle, gate, source. The source strips go to
# a metal3 bar into the source track, the middle strips to metal2 lines towards the centre line (below or
# above, as asked), and the gates, joined below, to a metal2 line away from it.
proc steering {name cell side y middle} {
    global cx offiup offgate
    place $cell $name [hx $side 0] $y [expr {$side > 0 ? "h" : ""}]

    # Sources
    foreach lx {-0.735 0.735} {
        stack12 [hx $side $lx] $y
    }
    hwire m3 $y [hx $side -0.735] [ox $side $offiup] 0.34

    # Middle strips
    rect m1 [hx $side -0.36] [expr {$y - 0.16}] [hx $side 0.36] [expr {$y + 0.16}]
    via1 [hx $side 0] $y
    foreach direction $middle {
        vwire m2 [hx $side 0] $y [expr {$y + $direction * 1.2}]
        hwire m2 [expr {$y + $direction * 1.2}] [hx $side 0] $cx
    }

    # A metal2 plate covers the gate joiner, so that the source bar sees only the gate ends. DUMP's plate is
    # its middle net (COL), INT's is tied to VSS below, because VINT must not face the source node.
    rect m2 [hx $side -1.0] [expr {$y - 0.35}] [hx $side 1.0] [expr {$y - 0.9}]

    # Gates
    rect m1 [hx $side -0.635] [expr {$y - 0.61}] [hx $side 0.635] [expr {$y - 0.38}]
    vwire m1 [hx $side -0.49] [expr {$y - 1.36}] [expr {$y - 0.38}] 0.23
    via1 [hx $side -0.49] [expr {$y - 1.2}]
    hwire m2 [expr {$y - 1.2}] [ox $side $offgate] [hx $side -0.49]
}

# The source node carries every gate edge that reaches it while it is cut off from COL onto Cint. INT and
# DUMP are therefore drawn alike, each gate line faces only its own source, and the dummy gate runs under VINT
# and above VSS, out of sight of the source.
foreach side {-1 1} half {up dn} {
    steering ${half}_int $steer $side $ya 1
    steering ${half}_dump $dump $side $yb -1

    # Tie INT's gate plate down to the VSS line
    vwire m2 [hx $side 0] [expr {$yb + 1.2}] [expr {$ya - 0.9}]

    # Dummy gate up on metal1 under the VINT line, then out above it
    rect m1 [hx $side -0.145] [expr {$ya + 0.375}] [hx $side 0.145] [expr {$ya + 1.96}]
    via1 [hx $side 0] [expr {$ya + 1.8}]
    hwire m2 [expr {$ya + 1.8}] [ox $side $offgate] [hx $side 0]

    # VSS beside the VINT line, out to the ring
    hwire m2 [expr {$ya + 1.2}] [ox $side [expr {$cx - 0.37}]] [hx $side -0.35]
    via1 [ox $side [expr {$cx - 0.37}]] [expr {$ya + 1.2}]

    # Tied-off middle finger of DUMP up to the VSS line
    rect m1 [hx $side -0.145] [expr {$yb + 0.375}] [hx $side 0.145] [expr {$yb + 1.36}]
    via1 [hx $side 0] [expr {$yb + 1.2}]
}

# VSS line between the INT gate lines and the DUMP sources
vssline [expr {$yb + 1.2}]

# Idle switches share the VRST strip: IUP, IDLE, VRST, IDLE, IDN
place $idle idle $cx $yc
stack12 $cx $yc
vwire m1 [expr {$cx - 0.48}] [expr {$yc + 0.2}] [expr {$yc + 1.36}] 0.23
via1 [expr {$cx - 0.48}] [expr {$yc + 1.2}]
hwire m2 [expr {$yc + 1.2}] [ox -1 $offiup] [expr {$cx - 0.48}]
via2 [ox -1 $offiup] [expr {$yc + 1.2}]
vwire m1 [expr {$cx + 0.48}] [expr {$yc - 1.36}] [expr {$yc - 0.2}] 0.23
via1 [expr {$cx + 0.48}] [expr {$yc - 1.2}]
hwire m2 [expr {$yc - 1.2}] [expr {$cx + 0.48}] [ox 1 $offiup]
via2 [ox 1 $offiup] [expr {$yc - 1.2}]

# Loop the two IDLE gates round the right of the device
via1 [expr {$cx + 0.24}] [expr {$yc + 0.6}]
via1 [expr {$cx - 0.24}] [expr {$yc - 0.6}]
hwire m2 [expr {$yc + 0.6}] [expr {$cx + 0.24}] [expr {$cx + 1.46}]
hwire m2 [expr {$yc - 0.6}] [expr {$cx - 0.24}] [expr {$cx + 1.46}]
vwire m2 [expr {$cx + 1.3}] [expr {$yc - 0.6}] [expr {$yc + 0.6}]

# Reset T-switch, upside down: VINT, RST, rmid, RST_B, VRST, RST, rmid
set xr [expr {$cx - 0.24}]
place $reset reset $xr $yr v
rect m1 [expr {$xr - 0.625}] [expr {$yr + 0.37}] [expr {$xr + 0.625}] [expr {$yr + 0.6}]
via1 $xr [expr {$yr - 0.6}]
hwire m2 [expr {$yr - 0.6}] $xr [expr {$cx + 1.46}]

# Middle node: inner strip out to the left and under the bottom to the outer strip
via1 [expr {$cx - 0.48}] $yr
hwire m2 $yr [expr {$cx - 1.76}] [expr {$cx - 0.48}]
vwire m2 [expr {$cx - 1.6}] [expr {$yr - 1.2}] $yr
hwire m2 [expr {$yr - 1.2}] [expr {$cx - 1.76}] [expr {$cx + 0.48}]
vwire m1 [expr {$cx + 0.48}] [expr {$yr - 1.36}] [expr {$yr - 0.2}] 0.23
via1 [expr {$cx + 0.48}] [expr {$yr - 1.2}]

# VINT strip down onto the VINT line
vwire m1 [expr {$cx - 0.96}] [expr {$ya + 1.04}] [expr {$yr - 0.2}] 0.23
via1 [expr {$cx - 0.96}] [expr {$ya + 1.2}]

# VRST strip up and over to the idle switches on the centre track
via1 $cx $yr
vwire m2 $cx $yr [expr {$yr + 0.8}]
via2 $cx [expr {$yr + 0.8}]
vwire m3 $cx $yc [expr {$yr + 0.8}] 0.34

# Source tracks
foreach side {-1 1} low [list [expr {$yc + 1.2}] [expr {$yc - 1.2}]] {
    vwire m3 [ox $side $offiup] $low [expr {$ya + 0.17}] 0.34
}

# Ports in the subcircuit's order
proc pin {name layer x y n} {
    box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make $n
}
pin IUP m3 [ox -1 $offiup] [expr {($ya + $yb) / 2}] 1
pin IDN m3 [ox 1 $offiup] [expr {($ya + $yb) / 2}] 2
pin VINT m2 [expr {$cx - 0.5}] [expr {$ya + 1.2}] 3
pin COL m2 [expr {$cx - 0.5}] [expr {$yb - 1.2}] 4
pin VRST m3 $cx [expr {($ya + $yb) / 2}] 5
set index 6
foreach side {-1 1} half {UP DN} {
    pin ${half}_INT m2 [ox $side [expr {$offgate - 0.1}]] [expr {$ya - 1.2}] $index
    pin ${half}_INT_B m2 [ox $side [expr {$offgate - 0.1}]] [expr {$ya + 1.8}] [expr {$index + 1}]
    pin ${half}_DUMP m2 [ox $side [expr {$offgate - 0.1}]] [expr {$yb - 1.2}] [expr {$index + 2}]
    incr index 3
}
pin IDLE m2 [expr {$cx + 1.3}] $yc 12
pin RST m1 $xr [expr {$yr + 0.485}] 13
pin RST_B m2 [expr {$cx + 1.3}] [expr {$yr - 0.6}] 14
pin VSS m1 0.37 [expr {$ytop / 2}] 15

# Check and write
select top cell
puts "switches size: [expr {[lindex [box values] 2] / 200.0 - [lindex [box values] 0] / 200.0}] x [expr {[lindex [box values] 3] / 200.0 - [lindex [box values] 1] / 200.0}] um"
drc check
drc catchup
puts "switches DRC errors: [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "switches DRC: $why at [lmap v [lindex $boxes 0] {expr {$v / 200.0}}] and [expr {[llength $boxes] - 1}] more"
}
writeall force
gds write switches.gds
quit -noprompt
