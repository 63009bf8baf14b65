# Shaping loop layout

units microns
drc off

# Shared helpers

# Paint a rectangle on the 5 nm grid
proc rect {layer x0 y0 x1 y1} {
    set snapped {}
    foreach v [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
                   [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] {
        lappend snapped [expr {round($v * 200) / 200.0}]
    }
    box values {*}$snapped
    paint $layer
}

# Paint a via cut. Via1 also gets a metal 1 pad; the metals above must run
# 0.15 um past its centre for the end enclosure.
proc via {cut x y} {
    if {$cut eq "via1"} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw a metal 4 riser over heights ys with via3 at each, reaching on to the
# heights in ends
proc riser {net x ys {ends {}}} {
    set all [concat $ys $ends]
    set y0 [expr {[tcl::mathfunc::min {*}$all] - 0.15}]
    set y1 [expr {[tcl::mathfunc::max {*}$all] + 0.15}]
    rect m4 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    foreach y $ys {via via3 $x $y}
}

# Label a port on a metal square
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values $x $y $x $y
    label $name c $layer
    port make
}

# Generate a kit device as a subcell and place its origin on x, y
proc kit_cell {type name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent $x $y
    identify $name
}

# Start a new cell
proc new_cell {name} {
    cellname create $name
    load $name
    catch {cellname delete (UNNAMED)}
}

# Comparator helpers

namespace eval comparator {
    variable dev
    array set dev {}
}

# Place a transistor with its channel centred on (x, y) and its gate contacts
# on one side. The generator centres the bounding box instead, 0.095 um off
# the channel when only one row of gate contacts is drawn.
proc comparator::device {name type x y w l nf side} {
    variable dev
    if {$side eq "up"} {
        set contacts {topc 1 botc 0}
        set offset 0.095
    } else {
        set contacts {topc 0 botc 1}
        set offset -0.095
    }
    kit_cell $type $name $x [expr {$y + $offset}] w $w l $l nf $nf guard 0 viagate 0 {*}$contacts
    set dev($name) [list $x $y $w $l $nf $side]
}

# Find source/drain contact k, from 0 to nf
proc comparator::contact_x {name k} {
    variable dev
    lassign $dev($name) x y w l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

# Strap the gate contacts and drop a via 0.35 um beyond them, over finger j
# or else over the centre
proc comparator::gate_via {name {j ""}} {
    variable dev
    lassign $dev($name) x y w l nf side
    set sign [expr {$side eq "up" ? 1 : -1}]
    set gy [expr {$y + $sign * ($w / 2.0 + 0.22)}]
    set left [expr {[contact_x $name 0] + ($l + 0.38) / 2.0}]
    set right [expr {[contact_x $name $nf] - ($l + 0.38) / 2.0}]
    set at [expr {$j eq "" ? $x : $left + $j * ($l + 0.38)}]
    rect m1 [expr {$left - 0.08}] [expr {$gy - 0.08}] [expr {$right + 0.08}] [expr {$gy + 0.08}]
    set vy [expr {$gy + $sign * 0.35}]
    rect m1 [expr {$at - 0.15}] $gy [expr {$at + 0.15}] $vy
    via via1 $at $vy
    return [list $at $vy]
}

# Find where a stub starts: DEVICE.K is source/drain contact k, DEVICE.g the
# gate and DEVICE.gJ the gate over finger j. Contacts of narrow devices get
# more metal 1, which is under its minimum area otherwise.
proc comparator::terminal {term} {
    variable dev
    lassign [split $term .] name k
    if {[string index $k 0] eq "g"} {
        return [gate_via $name [string range $k 1 end]]
    }
    lassign $dev($name) x y w l nf side
    set cx [contact_x $name $k]
    if {$w < 0.5} {
        set end [expr {$side eq "up" ? $y - 0.3 : $y + 0.3}]
        rect m1 [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] $end
    }
    return [list $cx $y]
}

# Draw a metal 3 track with metal 2 stubs, over any further x given
proc comparator::track {net y terms args} {
    set xs $args
    foreach term $terms {
        lassign [terminal $term] tx ty
        set sign [expr {$y > $ty ? 1 : -1}]
        rect m2 [expr {$tx - 0.1}] [expr {$ty - 0.15 * $sign}] [expr {$tx + 0.1}] [expr {$y + 0.15 * $sign}]
        via via2 $tx $y
        lappend xs $tx
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    rect m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# Draw a vss shield track across the row, tied at both ends to the
# substrate columns at x = +-edge
proc comparator::shield {y edge} {
    set end [expr {$edge + 0.15}]
    rect m3 -$end [expr {$y - 0.15}] $end [expr {$y + 0.15}]
    foreach x [list -$edge $edge] {
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        via via2 $x $y
        via via1 $x $y
    }
}

# Draw a tap strip
proc comparator::tap {kind x0 y0 x1 y1} {
    rect [dict get {p psd n nsd} $kind] $x0 $y0 $x1 $y1
    set inner [list [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]]
    rect [dict get {p psc n nsc} $kind] {*}$inner
    rect m1 $x0 $y0 $x1 $y1
}

# Tie contacts to a supply strip on metal 1. The generator's metal 2 on each
# contact is lengthened to its minimum area.
proc comparator::supply {y terms} {
    foreach term $terms {
        lassign [terminal $term] tx ty
        rect m1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] $y
        set reach [expr {$y > $ty ? 0.75 : -0.75}]
        rect m2 [expr {$tx - 0.1}] $ty [expr {$tx + 0.1}] [expr {$ty + $reach}]
    }
}

# Comparator

proc comparator::draw {} {
    puts "shaping_loop: drawing the comparator"
    new_cell comparator

    # Draw the input row, one device per finger, mirrored about x = 0. Letters: A
    # xinp, B xinn, C xauxp, D xauxn, X dummy. The main pair sits in the middle
    # to keep the top plate tracks short. Drains sit left of each gate, but the
    # first finger's faces right, into the second finger's drain, so that each
    # drain node has one finger without a tail neighbour.
    set pitch 1.1
    set half CDDCCDDCCDDCABBA
    set pattern X$half[string reverse $half]X
    set count [string length $pattern]
    array set finger {A {inp xn} B {inn xp} C {auxp xn} D {auxn xp}}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {($i - ($count - 1) / 2.0) * $pitch}]
        device in$i sg13_lv_nmos $x 0 1.3 0.2 1 down
        set kind [string index $pattern $i]
        if {$kind eq "X"} {
            rect m1 [expr {$x - 0.42}] -0.975 [expr {$x + 0.42}] 0.58
            continue
        }
        lassign $finger($kind) gate drain
        set inner [expr {$i == 1}]
        lappend gates($gate) in$i.g
        lappend drains($drain) in$i.$inner
        lappend sources in$i.[expr {1 - $inner}]
    }

    # Wire the input row. Each top plate track lies between its own aux track and
    # the other top plate, and the drain tracks between two tail tracks, all of a
    # pair over the same length, so that both sides see the same neighbours.
    # The input tracks lie between vss shields. Without the inner one, auxp as
    # the track next to the row took 0.66 fF more from the tail than auxn, and
    # the tail's fall at each decision gave 0.3 mV of offset.
    set span [expr {15.5 * $pitch}]
    set reach [expr {$span + 0.29}]
    set edge [expr {($count - 1) / 2.0 * $pitch + 1.02}]
    shield -1.7 $edge
    track auxp -2.5 $gates(auxp) -$span $span
    track inp -3.3 $gates(inp) -3.85 3.85
    track inn -4.1 $gates(inn) -3.85 3.85
    track auxn -4.9 $gates(auxn) -$span $span
    shield -5.7 $edge
    track tail 1.1 $sources -$reach $reach
    track xn 1.65 $drains(xn) -$reach $reach
    track xp 2.2 $drains(xp) -$reach $reach
    track tail 2.75 {} -$reach $reach

    # Run the xn stubs on to the xp track, so that both drain nodes have stubs of
    # equal length beside the tail stubs.
    foreach term $drains(xn) {
        lassign [terminal $term] x
        rect m2 [expr {$x - 0.1}] 1.65 [expr {$x + 0.1}] 2.35
    }

    # Place the tail, latch NMOS and capacitors
    puts "shaping_loop: drawing the latch"
    device xcxn sg13_lv_nmos -8.0 6.7 2.25 0.5 8 up
    device xlnn sg13_lv_nmos -2.6 6.7 1.0 0.4 2 up
    device xtail sg13_lv_nmos 0 6.7 1.15 0.5 2 up
    device xlpn sg13_lv_nmos 2.6 6.7 1.0 0.4 2 up
    device xcxp sg13_lv_nmos 8.0 6.7 2.25 0.5 8 up

    # Place the precharge and latch PMOS
    device xprxn sg13_lv_pmos -4.6 10.25 1.0 0.13 1 up
    device xprn sg13_lv_pmos -3.2 10.25 1.0 0.13 1 up
    device xlnp sg13_lv_pmos -0.8 10.25 0.3 0.13 2 up
    device xlpp sg13_lv_pmos 0.8 10.25 0.3 0.13 2 up
    device xprp sg13_lv_pmos 3.2 10.25 1.0 0.13 1 up
    device xprxp sg13_lv_pmos 4.6 10.25 1.0 0.13 1 up

    # Wire the latch. The latch nodes cross the axis once, on two tracks between
    # vss shields, and each pair of latch gates has a riser of its own. A clock or
    # tail edge that reaches one latch node more than the other as the precharge
    # releases is an offset of millivolts.
    track xn 3.3 {xlnn.1} -4.6
    track tail 3.3 {xtail.0 xtail.2} 0
    track xp 3.3 {xlpn.1} 4.6
    track latn 3.85 {xlnn.0 xlnn.2} -3.1
    track latp 3.85 {xlpn.0 xlpn.2} 3.1
    track latp 4.95 {} -1.8 3.1
    track latn 5.5 {} -3.1 1.8

    # Shield the crossing
    foreach y {4.4 6.05} {
        track vss $y {} -3.85 3.85
    }
    foreach x {-3.85 3.85} {
        rect m2 [expr {$x - 0.1}] 4.25 [expr {$x + 0.1}] 6.2
        via via2 $x 4.4
        via via2 $x 6.05
        via via1 $x 4.95
    }

    # Wire the latch gates and precharge drains
    track xn 8.9 {xcxn.g} -4.6
    track latp 8.9 {xlnn.g} -1.8
    track clki 8.9 {xtail.g0 xtail.g1} 0
    track latn 8.9 {xlpn.g} 1.8
    track xp 8.9 {xcxp.g} 4.6
    track xn 9.65 {xprxn.0} -4.6
    track latn 9.65 {xprn.0 xlnp.0 xlnp.2} -3.1
    track latp 9.65 {xlpp.0 xlpp.2 xprp.1} 3.1
    track xp 9.65 {xprxp.1} 4.6
    track latp 11.95 {xlnp.g} -1.8
    track latn 11.95 {xlpp.g} 1.8
    track clki 12.5 {xprxn.g xprn.g xprp.g xprxp.g} -1.3 1.3

    # Draw the logic in columns, PMOS below NMOS, gates facing. The second clock
    # inverter is split into halves either side of the first, so that the clock
    # nets are symmetric about the axis. The reset and set pull-downs of the
    # ratioed output latch stand alone in their columns.
    puts "shaping_loop: drawing the logic"
    foreach {x pmos pw pnf nmos nw} {
        -9.835 xopp 1.0 1 xopn 0.5
        -7.97 xqbp2 0.3 1 xqbn2 0.5
        -5.85 {} {} {} xqbn1 0.5
        -3.985 xsetp 1.0 1 xsetn 0.5
        -2.12 xck2p_left 1.0 2 xck2n_left 1.0
        0 xck1p 1.0 2 xck1n 1.0
        2.12 xck2p_right 1.0 2 xck2n_right 1.0
        3.985 xrstp 1.0 1 xrstn 0.5
        5.85 {} {} {} xqn1 0.5
        7.97 xqp2 0.3 1 xqn2 0.5
        9.835 xonp 1.0 1 xonn 0.5
    } {
        if {$pmos ne ""} {
            device $pmos sg13_lv_pmos $x 14.9 $pw 0.13 $pnf up
        }
        device $nmos sg13_lv_nmos $x 19.8 $nw 0.13 1 down
    }

    # Wire the logic drains
    track outp 13.05 {xopp.0} -10.5
    track set 13.05 {xsetp.0} -4.75
    track clki 13.05 {xck2p_left.1} -1.3
    track clkb 13.05 {xck1p.0 xck1p.2} 0
    track clki 13.05 {xck2p_right.1} 1.3
    track rst 13.05 {xrstp.1} 4.75
    track outn 13.05 {xonp.1} 10.5
    track qb 13.6 {xqbp2.1} -6.9
    track q 13.6 {xqp2.0} 6.9
    track outp 21.55 {xopn.0} -10.5
    track qb 21.55 {xqbn2.0 xqbn1.0} -6.9
    track set 21.55 {xsetn.0} -4.75
    track clki 21.55 {xck2n_left.1} -1.3
    track clkb 21.55 {xck1n.0} 0
    track clki 21.55 {xck2n_right.0} 1.3
    track rst 21.55 {xrstn.1} 4.75
    track q 21.55 {xqn1.1 xqn2.1} 6.9
    track outn 21.55 {xonn.1} 10.5

    # Wire the logic gates. The latch node tracks run between the q and qb
    # tracks, so that both latch outputs see the same neighbours.
    track q 16.7 {xqbp2.g xqbn2.g xonp.g xonn.g} 6.9
    track set 17.25 {xqbn1.g} -4.75
    track latn 17.25 {xsetp.g xsetn.g} -3.1
    track clkb 17.25 {xck2p_left.g xck2n_left.g xck2p_right.g xck2n_right.g} 0
    track latp 17.25 {xrstp.g xrstn.g} 3.1
    track rst 17.25 {xqn1.g} 4.75
    track qb 17.8 {xqp2.g xqn2.g xopp.g xopn.g} -6.9
    track clk 18.35 {xck1p.g xck1n.g} -0.3 0.3

    # Join the tracks
    riser tail 0 {1.1 2.75 3.3}
    riser xn -4.6 {1.65 3.3 8.9 9.65}
    riser xp 4.6 {2.2 3.3 8.9 9.65}
    riser latn -3.1 {3.85 5.5 9.65 17.25}
    riser latp 3.1 {3.85 4.95 9.65 17.25}
    riser latp -1.8 {4.95 8.9 11.95}
    riser latn 1.8 {5.5 8.9 11.95}
    riser clki 0 {8.9 12.5}
    riser clki -1.3 {12.5 13.05 21.55}
    riser clki 1.3 {12.5 13.05 21.55}
    riser clkb 0 {13.05 17.25 21.55}
    riser set -4.75 {13.05 17.25 21.55}
    riser rst 4.75 {13.05 17.25 21.55}
    riser qb -6.9 {13.6 17.8 21.55}
    riser q 6.9 {13.6 16.7 21.55}
    riser outp -10.5 {13.05 21.55}
    riser outn 10.5 {13.05 21.55}

    # Supplies
    puts "shaping_loop: drawing the comparator supplies"
    set inside [expr {$edge - 0.18}]

    # Draw substrate columns at the row ends, tied to the dummies, and well columns
    foreach side {-1 1} {
        set x [expr {$side * $edge}]
        tap p [expr {$x - 0.18}] -6.05 [expr {$x + 0.18}] 21.01
        rect m1 $x -0.975 [expr {$x - $side * 1.02}] 0.58
        tap n [expr {$side * 11.6 - 0.18}] 9.04 [expr {$side * 11.6 + 0.18}] 14.05
    }

    # Draw the tap strips and ties
    tap p -$inside 4.77 $inside 5.13
    tap n -11.42 9.04 11.42 9.4
    tap n -11.42 13.69 11.42 14.05
    tap p -$inside 20.65 $inside 21.01
    rect nwell -12.2 8.8 12.2 16.0
    for {set k 0} {$k <= 8} {incr k} {
        supply 4.95 [list xcxn.$k xcxp.$k]
    }
    supply 4.95 {xtail.1}
    supply 9.22 {xprxn.1 xprn.1 xlnp.1 xlpp.1 xprp.0 xprxp.0}
    supply 13.87 {xopp.1 xqbp2.0 xsetp.1 xck2p_left.0 xck2p_left.2 xck1p.1
        xck2p_right.0 xck2p_right.2 xrstp.0 xqp2.1 xonp.0}
    supply 20.83 {xopn.1 xqbn2.1 xqbn1.1 xsetn.1 xck2n_left.0 xck1n.1
        xck2n_right.1 xrstn.0 xqn1.0 xqn2.0 xonn.0}

    # Label the ports
    pin inp m3 0 -3.3
    pin inn m3 0 -4.1
    pin auxp m3 0 -2.5
    pin auxn m3 0 -4.9
    pin clk m3 0 18.35
    pin outp m3 -10.3 21.55
    pin outn m3 10.3 21.55
    pin vdd m1 0 9.22
    pin vss m1 -6 4.95
}

# Integrator helpers

namespace eval integrator {
    variable at [dict create]
    variable net [dict create]
    variable centre [dict create]

    # Device sizes: width, length. The delay tap's MIM is drawn 1.15 um long,
    # as a 1.14 um square falls just under the 1.3 um2 of MIM.f.
    variable size [dict create \
        msw {0.5 0.13} mban1 {0.15 0.13} mban2 {0.15 0.13} mbap {0.3 0.13} \
        mbbn1 {0.15 0.13} mbbn2 {0.15 0.13} mbbp {0.3 0.13} mbo {0.15 0.13} \
        mxa1 {0.15 0.13} mxa2 {0.3 0.13} mxb1 {0.15 0.13} mxb2 {0.3 0.13} \
        mtc {0.15 0.13} mtg {0.15 0.13} mzv {0.15 0.13} mzn {0.15 0.13} mzp {0.15 0.13} \
        mgc {0.15 0.13} mgn {0.3 0.13} mgp {0.3 0.13} \
        md1s {0.15 3} md1n {0.15 0.13} md1p {0.15 0.13} md1r {0.15 1} \
        md2n {0.15 0.13} md2p {0.3 0.13} md3s {0.15 1} md3n {0.15 0.13} \
        md3p {0.15 0.13} md3r {0.15 1} md4n {0.15 0.13} md4p {0.3 0.13} \
        min1 {0.3 0.13} min2 {0.3 0.13} mip1 {0.3 0.13} mip2 {0.3 0.13} \
        miin {0.15 0.13} miip {0.3 0.13} \
        mgr1 {0.15 0.13} mgr2 {0.15 0.13} mgrp1 {0.3 0.13} mgrp2 {0.3 0.13} \
        mof1 {0.15 0.13} mof2 {0.15 0.13} mofp1 {0.3 0.13} mofp2 {0.3 0.13} \
        moun {0.15 0.13} moup {0.3 0.13} \
        cboost {4.6 4.6} cd1 {1.14 1.15} \
        xmsi_n {0.3 0.13} xmsi_p {0.6 0.13} xmso_n {0.3 0.13} xmso_p {0.6 0.13} \
        xmci_n {0.3 0.13} xmci_p {0.6 0.13} xmco_n {0.3 0.13} xmco_p {0.6 0.13} \
        xmdum_n {0.25 0.13} xmdum_p {0.25 0.13} cint {23.4 23.4}]

    # Row heights and track grid
    variable yp 4.6
    variable pitch 0.42
    variable first [dict create A -0.55 B 1.05 C [expr {$yp + 0.55}]]
}

# Find a track's height
proc integrator::track_y {channel k} {
    variable first
    variable pitch
    return [expr {[dict get $first $channel] + ($channel eq "A" ? -1 : 1) * $k * $pitch}]
}

# Generate a transistor and return its half width over diffusion. NMOS take
# their gate contact above the channel and PMOS below it. The gate contact
# is moved 0.14 um further out, because the generator puts it too close to
# the source/drain vias of a narrow device (M1.b, M2.b, V1.b).
proc integrator::device {name type} {
    variable size
    lassign [dict get $size $name] w l
    set contacts [expr {$type eq "sg13_lv_nmos" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    kit_cell $type $name 0 0 w $w l $l nf 1 {*}$contacts gate_to_polycont 0.36
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set well [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0}]
    return [expr {($x1 - $x0) / 2.0 - $well}]
}

# Centre a device's source/drain contacts on x, y and store its terminals
# as NAME.l, NAME.r and NAME.g
proc integrator::place {name x y} {
    variable at
    findlabel $name/D
    set dy [lindex [box values] 1]
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent $x [expr {$y - $dy}]
    identify $name
    foreach {label side} {D l S r G g} {
        findlabel $name/$label
        dict set at $name.$side [lrange [box values] 0 1]
    }
}

# Place a MIM capacitor centred on x, y. Under 1.54 um the generator's
# 0.2 um inset leaves no room for a Vmim (MIM.h), so small units get none.
proc integrator::capacitor {name x y {kind ""}} {
    variable size
    lassign [dict get $size [expr {$kind eq "" ? $name : $kind}]] w l
    set extra [expr {min($w, $l) < 1.54 ? {wmin 1.14 lmin 1.14 cap_surround 0} : {}}]
    kit_cell cap_cmim $name $x $y w $w l $l {*}$extra
}

# Join top metal 1 to a metal 4 riser through a metal 5 pad
proc integrator::plate_drop {x y} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via via4 $x $y
}

# Place a row left to right. Each entry names the device, its left, gate
# and right nets, and either extra space before it or @DEVICE to share that
# device's centre line.
proc integrator::row {type y x0 entries} {
    variable net
    variable centre
    set edge ""
    foreach entry $entries {
        lassign $entry name left gate right place
        set half_width [device $name $type]
        if {[string index $place 0] eq "@"} {
            set x [dict get $centre [string range $place 1 end]]
        } elseif {$edge eq ""} {
            set x [expr {$x0 + $half_width}]
        } else {
            set x [expr {$edge + 0.25 + $place + $half_width}]
        }
        set edge [expr {$x + $half_width}]
        dict set centre $name $x
        place $name $x $y
        set channel [expr {$type eq "sg13_lv_nmos" ? "A" : "C"}]
        dict set net $name.l [list $left $channel]
        dict set net $name.r [list $right $channel]
        dict set net $name.g [list $gate B]
    }
}

# List the terminals of a net in one channel
proc integrator::terminals {name channel} {
    variable net
    set found {}
    dict for {term info} $net {
        if {$info eq [list $name $channel]} {
            lappend found $term
        }
    }
    return $found
}

# Find a terminal's position, with an optional x offset
proc integrator::where {ref {dx 0}} {
    variable at
    lassign [dict get $at $ref] x y
    return [list [expr {$x + $dx}] $y]
}

# Run a metal 2 stub from a terminal to height y. Source/drain contacts
# get more metal 1, as generated they are under the minimum area (M1.d).
proc integrator::stub {term y} {
    lassign [where $term] x ty
    set reach [expr {$y > $ty ? 0.15 : -0.15}]
    set end [expr {$y + $reach}]
    if {abs($end - $ty) < 0.6} {
        set end [expr {$ty + 4 * $reach}]
    }
    rect m2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $end
    if {[string index $term end] in {l r}} {
        rect m1 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] [expr {$ty + 2 * $reach}]
    }
    return $x
}

# Draw a metal 3 track over x positions
proc integrator::track_line {y xs} {
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$x1 - $x0 < 0.72} {
        set mid [expr {($x0 + $x1) / 2.0}]
        set x0 [expr {$mid - 0.36}]
        set x1 [expr {$mid + 0.36}]
    }
    rect m3 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
}

# Wire a net: a track in each channel it uses, given as channel and index
# pairs, joined by a riser at x that reaches on to the heights in ends
proc integrator::wire {name x tracks {ends {}}} {
    set ys {}
    foreach {channel k} $tracks {
        set y [track_y $channel $k]
        set xs {}
        foreach term [terminals $name $channel] {
            set stub_x [stub $term $y]
            via via2 $stub_x $y
            lappend xs $stub_x
        }
        if {$x ne ""} {lappend xs $x}
        track_line $y $xs
        lappend ys $y
    }
    if {$x ne ""} {riser $name $x $ys $ends}
}

# Tie terminals straight to a supply rail on metal 2
proc integrator::supply {name channel y} {
    foreach term [terminals $name $channel] {
        stub $term $y
    }
}

# Draw a tap strip with its metal 1 and metal 2 rail
proc integrator::rail {kind x0 x1 y {tap 1}} {
    if {$tap} {
        rect [dict get {p psd n nsd} $kind] $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
        rect [dict get {p psc n nsc} $kind] [expr {$x0 + 0.1}] [expr {$y - 0.08}] [expr {$x1 - 0.1}] [expr {$y + 0.08}]
        rect m1 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
        rect via1 [expr {$x0 + 0.1}] [expr {$y - 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.1}]
    }
    rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}

# Drop from a metal 2 rail to a metal 4 riser
proc integrator::rail_via {x y} {
    rect m3 [expr {$x - 0.36}] [expr {$y - 0.1}] [expr {$x + 0.36}] [expr {$y + 0.1}]
    via via2 $x $y
}
# Boosted switch

proc integrator::boosted_switch {} {
    variable at
    variable size
    variable net
    variable centre
    set at [dict create]
    set net [dict create]
    set centre [dict create]

    puts "shaping_loop: drawing boosted_switch"
    new_cell boosted_switch

    # Place the NMOS row on y = 0
    row sg13_lv_nmos 0 0 {
        {mgn   vss       off     gate_hold 0}
        {mgc   gate_hold vdd     gate      0}
        {mzn   pass      outer   bottom    0}
        {mxa1  bottom    inner   xa        0}
        {mxa2  xa        b       a         0}
        {mbbn1 bottom    inner   stack_b   0}
        {mbbn2 stack_b   inner   b         0}
        {msw   b         gate    a         0}
        {mban2 a         inner   stack_a   0}
        {mban1 stack_a   inner   bottom    0}
        {mxb1  bottom    inner   xb        0}
        {mxb2  xb        a       b         0}
        {mbo   bottom    ground  vss       0}
        {mgr2  vss       inner   ground    0.4}
        {mgr1  ground    on/low  vss       0}
        {miin  vss       inner_b inner     0}
        {min1  inner_b   on_d1   inner_m   0}
        {min2  inner_m   on      vss       0}
        {md1s  vss       vdd     d1_n      0}
        {md1n  d1_n      on      on_d1n    0}
        {md2n  vss       on_d1n  on_d1     0}
        {md3n  on_d2n    on_d1   d2_n      0}
        {md3s  d2_n      vdd     vss       0}
        {md4n  vss       on_d2n  on_d2     0}
        {mof2  vss       on_d2   off       0}
        {mof1  off       on      vss       0}
        {moun  vss       off     outer     0}
    }

    # Place the boost-well PMOS, then the PMOS row on vdd. The gap between
    # them holds the 1.8 um of p-well that two n-well nets need (NW.b1), and
    # the row starts so that mbbp and mbap sit just right of msw, whose
    # terminals they share.
    variable yp
    row sg13_lv_pmos $yp 0.55 {
        {mzp   bottom    off     pass      0}
        {mtg   gate      pass    top       0}
        {mtc   top       gate    vdd       0}
    }
    set start [expr {max([lindex [where mtc.r] 0] + 0.15 + 2.42, [lindex [where msw.l] 0] + 0.39)}]
    row sg13_lv_pmos $yp $start {
        {mzv   pass      outer   vdd       0}
        {mgp   vdd       off     gate_hold 0}
        {mbbp  b         inner_b bottom    0}
        {mbap  bottom    inner_b a         0}
        {mgrp2 ground    inner   ground_m  @mgr2}
        {mgrp1 ground_m  on/low  vdd       @mgr1}
        {miip  vdd       inner_b inner     @miin}
        {mip2  inner_b   on_d1   vdd       @min1}
        {mip1  vdd       on      inner_b   @min2}
        {md1r  vdd       vss     d1_p      0}
        {md1p  d1_p      on      on_d1n    @md1n}
        {md2p  vdd       on_d1n  on_d1     @md2n}
        {md3p  on_d2n    on_d1   d2_p      @md3n}
        {md3r  d2_p      vss     vdd       0}
        {md4p  vdd       on_d2n  on_d2     @md4n}
        {mofp2 off_m     on_d2   off       @mof2}
        {mofp1 vdd       on      off_m     @mof1}
        {moup  vdd       off     outer     @moun}
    }
    variable rail_ends
    set x0 -0.7
    set x1 [expr {[lindex [where moup.r] 0] + 0.45}]
    set rail_ends [list $x0 $x1]
    set well [expr {[lindex [where mzv.l] 0] - 0.15 - 0.31}]

    # Tap the boost well
    set tap -0.2
    rect nwell [expr {$tap - 0.42}] [expr {$yp - 0.46}] [expr {[lindex [where mtc.r] 0] + 0.46}] [expr {$yp + 0.46}]
    rect nsd [expr {$tap - 0.18}] [expr {$yp - 0.18}] [expr {$tap + 0.18}] [expr {$yp + 0.18}]
    rect nsc [expr {$tap - 0.08}] [expr {$yp - 0.08}] [expr {$tap + 0.08}] [expr {$yp + 0.08}]
    rect m1 [expr {$tap - 0.18}] [expr {$yp - 0.18}] [expr {$tap + 0.18}] [expr {$yp + 0.18}]
    rect m2 [expr {$tap - 0.1}] [expr {$yp - 0.2}] [expr {$tap + 0.1}] [expr {$yp + 0.2}]
    via via1 $tap $yp
    dict set at well.t [list $tap $yp]
    dict set net well.t {top C}

    # Draw the supply rails and the vdd well
    set vss_y -2.4
    set vdd_y [expr {[track_y C 3] + 0.6}]
    rail p $x0 $x1 $vss_y
    rail n [expr {$well + 0.3}] $x1 $vdd_y
    rail n $x0 [expr {$well + 0.3}] $vdd_y 0
    rect nwell $well [expr {$yp - 0.46}] [expr {$x1 + 0.3}] [expr {$vdd_y + 0.4}]
    supply vss A [expr {$vss_y - 0.2}]
    supply vdd C [expr {$vdd_y + 0.2}]

    # Wire the nets. The boosted gate gets tracks with free neighbours, as
    # its load eats into the boost.
    foreach {name x tracks} [list \
        gate_hold [where mgp.r]     {A 0 C 2} \
        gate      [where mgc.r]     {A 3 B 6 C 3} \
        pass      [where mzn.l 0.57] {A 2 B 3 C 2} \
        bottom    [where mbbp.r]    {A 1 C 1} \
        stack_b   ""                {A 2} \
        stack_a   ""                {A 3} \
        xa        ""                {A 3} \
        xb        ""                {A 3} \
        ground    [where mgrp2.l]   {A 0 B 5 C 0} \
        inner     [where miip.r]    {A 0 B 3 C 0} \
        inner_b   [where mip2.l]    {A 1 B 2 C 1} \
        inner_m   ""                {A 0} \
        ground_m  ""                {C 1} \
        d1_n      ""                {A 0} \
        d1_p      ""                {C 0} \
        on_d1n    [where md1n.r]    {A 1 B 6 C 1} \
        on_d1     [where md2p.r]    {A 0 B 5 C 0} \
        on_d2n    [where md3n.l]    {A 1 B 6 C 1} \
        d2_n      ""                {A 0} \
        d2_p      ""                {C 0} \
        on_d2     [where md4n.r]    {A 0 B 1 C 0} \
        off_m     ""                {C 1} \
        outer     [where moun.r]    {A 0 B 4 C 0} \
    ] {
        wire $name [lindex $x 0] $tracks
    }

    # Stack the boost capacitor over the devices
    set cx 4.9
    set cy 2.3
    capacitor cboost $cx $cy
    set riser_x [lindex [where mbbp.r] 0]
    set plate_edge [expr {$cx + [lindex [dict get $size cboost] 0] / 2.0 + 0.5}]
    rect m5 $plate_edge [expr {$cy - 0.31}] [expr {$riser_x + 0.31}] [expr {$cy + 0.31}]
    via via4 $riser_x $cy
    wire top $tap {C 0} [list $cy]
    rect m6 [expr {$tap - 0.82}] [expr {$cy - 0.82}] $cx [expr {$cy + 0.82}]
    plate_drop $tap $cy

    # Load the first delay tap
    set vss_x [lindex [where md1r.g] 0]
    set tap_x [lindex [where md1n.r] 0]
    set cx [expr {($vss_x + $tap_x) / 2.0}]
    capacitor cd1 $cx $cy
    rect m5 [expr {$vss_x - 0.31}] [expr {$cy - 0.31}] $cx [expr {$cy + 0.31}]
    via via4 $vss_x $cy
    rect m6 $cx [expr {$cy - 0.82}] [expr {$tap_x + 0.82}] [expr {$cy + 0.82}]
    plate_drop $tap_x $cy

    # Bring the ports up to the top edge
    set top_edge [expr {$vdd_y + 0.45}]
    foreach {name x tracks} [list \
        b   [where msw.l]       {A 2 B 2 C 0} \
        a   [where msw.r]       {A 3 B 5 C 3} \
        off [where mof1.l]      {A 0 B 0 C 0} \
        on  [where min2.r 0.75] {B 2} \
    ] {
        wire $name [lindex $x 0] $tracks [list $top_edge]
        pin $name m4 [lindex $x 0] $top_edge
    }

    # Join the gates of mgr1 and mgrp1, listed as on/low, to the on riser on a
    # track of their own, because inner_b holds B2 over them
    wire on/low [lindex [where min2.r 0.75] 0] {B 6}
    pin vdd m2 $x0 $vdd_y
    pin vss m2 $x0 $vss_y

    # Tie the gates on a supply to their rails
    foreach {name k y} [list vdd 1 $vdd_y vss 3 $vss_y] {
        set x [lindex [where [dict get {vdd md1s.g vss md1r.g} $name]] 0]
        wire $name $x [list B $k] [list $y $cy]
        via via3 $x $y
        rail_via $x $y
    }
}

# Integrator

proc integrator::integrator {} {
    variable at
    variable net
    variable centre
    variable yp
    set at [dict create]
    set net [dict create]
    set centre [dict create]

    puts "shaping_loop: drawing the integrator"
    new_cell integrator

    # Place the switches, xshare_p mirrored
    variable rail_ends
    set gap 6.0
    box values 0 0 0 0
    getcell boosted_switch child 0 0 parent 0 0
    identify outline
    select cell outline
    lassign [box values] left bottom right
    delete
    set width [expr {$right - $left}]
    set rails {}
    foreach {name x} [list xshare_n 0 xclear [expr {$width + $gap}] xshare_p [expr {2 * ($width + $gap)}]] {
        box values 0 0 0 0
        getcell boosted_switch child 0 0 parent $x 0
        identify $name
        lassign $rail_ends e0 e1
        if {$name eq "xshare_p"} {
            select cell $name
            sideways
            set axis [expr {$x + $left + $right}]
            lappend rails [expr {$axis - $e1}] [expr {$axis - $e0}]
        } else {
            lappend rails [expr {$x + $e0}] [expr {$x + $e1}]
        }
        foreach port {a b on off} {
            findlabel $name/$port
            dict set at $name.$port [lrange [box values] 0 1]
        }
    }
    set x0 [expr {$left - 0.2}]
    set x1 [expr {$left + 3 * $width + 2 * $gap + 0.2}]
    set mid [expr {($x0 + $x1) / 2.0}]

    # Size the capacitor array
    set lane 2.0
    set space 1.7
    set pitch_x 25.0
    set reach [expr {1.5 * $pitch_x + 11.5 + $space + $lane}]
    set x0 [expr {min($x0, $mid - $reach)}]
    set x1 [expr {max($x1, $mid + $reach)}]

    # Place the share buffer and the n-side dummy beside xshare_n
    row sg13_lv_nmos 0 [expr {$left + $width + 0.4}] {
        {xmdum_n int_n     share_off_n int_n    0}
        {xmsi_n  share_b   share       vss      0}
        {xmso_n  vss       share_b     share_on 0}
    }
    row sg13_lv_pmos $yp 0 {
        {xmsi_p  share_b   share       vdd      @xmsi_n}
        {xmso_p  vdd       share_b     share_on @xmso_n}
    }

    # Place the clear buffer and the p-side dummy beside xshare_p
    row sg13_lv_nmos 0 [expr {$left + 2 * $width + $gap + 0.4}] {
        {xmco_n  clear_on  clear_b     vss      0}
        {xmci_n  vss       clear       clear_b  0}
        {xmdum_p int_p     share_off_p int_p    0}
    }
    row sg13_lv_pmos $yp 0 {
        {xmco_p  clear_on  clear_b     vdd      @xmco_n}
        {xmci_p  vdd       clear       clear_b  @xmci_n}
    }

    # Continue the rails across the gaps and out to the vss ties. Taps and
    # contacts stop 0.3 um short of the switches' own, whose cuts they would
    # not line up with.
    set vss_y -2.4
    set vdd_y [expr {[track_y C 3] + 0.6}]
    set tie [expr {$x0 - 0.4}]
    set tie_r [expr {$x1 + 0.4}]
    set spans [concat [expr {$tie - 0.36}] $rails [expr {$tie_r + 0.36}]]
    foreach {a b} $spans {
        rect psd [expr {$a - 0.2}] [expr {$vss_y - 0.16}] [expr {$b + 0.2}] [expr {$vss_y + 0.16}]
        rect m1 [expr {$a - 0.2}] [expr {$vss_y - 0.16}] [expr {$b + 0.2}] [expr {$vss_y + 0.16}]
        rect m2 [expr {$a - 0.2}] [expr {$vss_y - 0.2}] [expr {$b + 0.2}] [expr {$vss_y + 0.2}]
        rect m2 [expr {$a - 0.2}] [expr {$vdd_y - 0.2}] [expr {$b + 0.2}] [expr {$vdd_y + 0.2}]
        if {$b - $a > 1.0} {
            rail p [expr {$a + 0.3}] [expr {$b - 0.3}] $vss_y
        }
    }

    # Give the buffers n-well, the left one clear of xclear's boost well
    set well_end [expr {[lindex [where xmso_p.r] 0] + 0.8}]
    rect nwell [lindex $rails 1] [expr {$yp - 0.46}] $well_end [expr {$vdd_y + 0.4}]
    rect nwell [expr {[lindex $rails 3] + 0.3}] [expr {$yp - 0.46}] \
        [expr {[lindex $rails 4] - 0.3}] [expr {$vdd_y + 0.4}]
    rect nsd [lindex $rails 1] [expr {$vdd_y - 0.16}] [expr {$well_end - 0.3}] [expr {$vdd_y + 0.16}]
    rect m1 [lindex $rails 1] [expr {$vdd_y - 0.16}] [expr {$well_end - 0.3}] [expr {$vdd_y + 0.16}]
    rail n [expr {[lindex $rails 1] + 0.3}] [expr {$well_end - 0.3}] $vdd_y
    rect nsd [lindex $rails 3] [expr {$vdd_y - 0.16}] [lindex $rails 4] [expr {$vdd_y + 0.16}]
    rect m1 [lindex $rails 3] [expr {$vdd_y - 0.16}] [lindex $rails 4] [expr {$vdd_y + 0.16}]
    rail n [expr {[lindex $rails 3] + 0.3}] [expr {[lindex $rails 4] - 0.3}] $vdd_y
    supply vss A [expr {$vss_y - 0.2}]
    supply vdd C [expr {$vdd_y + 0.2}]

    # Wire the buffers, bringing their inputs down to the bottom edge
    set bottom_edge [expr {$vss_y - 0.6}]
    wire share_b [lindex [where xmsi_n.l] 0] {A 1 B 2 C 0}
    wire clear_b [lindex [where xmci_n.r] 0] {A 1 B 2 C 0}
    foreach {name x} [list share [where xmsi_n.r 0.32] clear [where xmci_n.l -0.3]] {
        wire $name [lindex $x 0] {B 1} [list $bottom_edge]
        pin $name m4 [lindex $x 0] $bottom_edge
    }

    # Route the control and signal nets above the row. The two int tracks
    # run the full width, each one free track away from vss shields, so that
    # they carry equal loads and neither lies near a control line.
    set track0 8.0
    set slot [dict create share_off_n 0 clear_on 0 share_off_p 0 share_on 1 int_n 4 int_p 8 top_n 11 top_p 11]
    set shields {}
    foreach k {2 6 10} {lappend shields [expr {$track0 + $k * 0.42}]}
    foreach {name x inner outer} [list \
        share_on    [where xmso_n.r]    {A 0 C 0} {xshare_n.on xshare_p.on} \
        int_n       [where xmdum_n.l]   {A 0}     {xshare_n.a xclear.a} \
        int_p       [where xmdum_p.r]   {A 0}     {xshare_p.a xclear.b} \
        share_off_n [where xmdum_n.r]   {B 0}     {xshare_n.off} \
        clear_on    [where xmco_n.l]    {A 0 C 0} {xclear.on} \
        share_off_p [where xmdum_p.l]   {B 0}     {xshare_p.off} \
    ] {
        set y [expr {$track0 + [dict get $slot $name] * 0.42}]
        wire $name [lindex $x 0] $inner [list $y]
        via via3 [lindex $x 0] $y
        set xs [list [lindex $x 0]]
        foreach port $outer {
            lassign [dict get $at $port] px py
            riser $name $px [list $y] [list [expr {$py - 0.15}]]
            lappend xs $px
        }
        set track($name) [list $y $xs]
    }

    # Place the array, p n n p over n p p n
    set pitch_y [expr {23.0 + 2 * $space + $lane}]
    set y0 [expr {$track0 + 4.6 + $lane + $space + 11.5}]
    set y1 [expr {$y0 + $pitch_y}]
    set cols [list [expr {$mid - 1.5 * $pitch_x}] [expr {$mid - 0.5 * $pitch_x}] \
                  [expr {$mid + 0.5 * $pitch_x}] [expr {$mid + 1.5 * $pitch_x}]]
    foreach {name c y} [list xcint_p1 0 $y0 xcint_n2 1 $y0 xcint_n3 2 $y0 xcint_p4 3 $y0 \
                            xcint_n1 0 $y1 xcint_p2 1 $y1 xcint_p3 2 $y1 xcint_n4 3 $y1] {
        capacitor $name [lindex $cols $c] $y cint
    }
    rect m5 [expr {[lindex $cols 0] - 12.3}] [expr {$y0 - 12.3}] [expr {[lindex $cols 3] + 12.3}] [expr {$y1 + 12.3}]

    # Join the matched neighbours of each row on top metal 1
    rect m6 [expr {[lindex $cols 1] + 11}] [expr {$y0 - 11.5}] [expr {[lindex $cols 2] - 11}] [expr {$y0 + 11.5}]
    rect m6 [expr {[lindex $cols 1] + 11}] [expr {$y1 - 11.5}] [expr {[lindex $cols 2] - 11}] [expr {$y1 + 11.5}]

    # Draw the top metal 1 lanes: int_p below the array, down its right side
    # and across the right half of the middle; int_n the same turned half a
    # turn. Each plate reaches its lane with a 2 um stub. The right side
    # runs on to the top as a stub, matching the left side's length.
    set low [expr {$y0 - 11.5 - $space}]
    set high [expr {$y1 + 11.5 + $space}]
    set middle [expr {$y0 + 11.5 + $space}]
    set lane_l [expr {[lindex $cols 0] - 11.5 - $space}]
    set lane_r [expr {[lindex $cols 3] + 11.5 + $space}]
    set drop [expr {$track0 + 5.4}]
    set half_lane [expr {$lane / 2.0}]
    rect m6 [expr {[lindex $cols 0] - $half_lane}] [expr {$low - $lane}] $lane_r $low
    rect m6 $lane_r [expr {$drop - 0.82}] [expr {$lane_r + $lane}] [expr {$high + $lane}]
    rect m6 [expr {[lindex $cols 2] - $half_lane}] $middle $lane_r [expr {$middle + $lane}]
    rect m6 [expr {$lane_l - $lane}] $high [expr {[lindex $cols 3] + $half_lane}] [expr {$high + $lane}]
    rect m6 [expr {$lane_l - $lane}] [expr {$drop - 0.82}] $lane_l [expr {$high + $lane}]
    rect m6 $lane_l $middle [expr {[lindex $cols 1] + $half_lane}] [expr {$middle + $lane}]
    foreach {c ya yb} [list 0 [expr {$low - $lane}] [expr {$y0 - 11}] \
                           3 [expr {$low - $lane}] [expr {$y0 - 11}] \
                           1 [expr {$y0 + 11}] [expr {$middle + $lane}] \
                           2 $middle [expr {$y1 - 11}] \
                           0 [expr {$y1 + 11}] [expr {$high + $lane}] \
                           3 [expr {$y1 + 11}] [expr {$high + $lane}]] {
        set cx [lindex $cols $c]
        rect m6 [expr {$cx - $half_lane}] $ya [expr {$cx + $half_lane}] $yb
    }

    # Drop both lanes to their tracks
    foreach {name x} [list int_n [expr {$lane_l - $half_lane}] int_p [expr {$lane_r + $half_lane}]] {
        plate_drop $x $drop
        lassign $track($name) y xs
        riser $name $x [list $y] [list $drop]
        lappend xs $x
        set track($name) [list $y $xs]
    }

    # Tie the bottom plates and the shields to the vss rail at both ends
    rect m5 [expr {$tie - 0.31}] [expr {$y0 - 0.31}] [expr {$tie_r + 0.31}] [expr {$y0 + 0.31}]
    foreach x [list $tie $tie_r] {
        via via4 $x $y0
        riser vss $x [concat $vss_y $shields] [list $y0]
        rail_via $x $vss_y
    }
    foreach y $shields {
        track_line $y [list $tie $tie_r]
    }

    # Run the port tracks out to the edges
    set edge_l [expr {$tie - 0.5}]
    set edge_r [expr {$tie_r + 0.5}]
    set y [expr {$track0 + [dict get $slot top_n] * 0.42}]
    foreach {name port end} [list top_n xshare_n.b $edge_l top_p xshare_p.b $edge_r] {
        lassign [dict get $at $port] px py
        riser $name $px [list $y] [list [expr {$py - 0.15}]]
        track_line $y [list $px $end]
        pin $name m3 $end $y
    }
    foreach name {share_on int_n int_p share_off_n clear_on share_off_p} {
        lassign $track($name) y xs
        if {$name in {int_n int_p}} {lappend xs $edge_l $edge_r}
        track_line $y $xs
    }
    pin int_n m3 $edge_l [lindex $track(int_n) 0]
    pin int_p m3 $edge_r [lindex $track(int_p) 0]
    pin vdd m2 [expr {$tie - 0.2}] $vdd_y
    pin vss m2 [expr {$tie - 0.2}] $vss_y
}

# Shaping loop

namespace eval shaping_loop {}

# Route one side's inputs from the integrator's edge to the comparator's
# tracks. The top plate runs 2 um outside the integrator output on the way
# down and 2 um above it across, which halved their coupling to 6 fF. Each
# drop runs on over all four input tracks to the innermost, so that both
# sides cross the same neighbours, and the int_n riser is carried up to the
# int_p pin's height for the same reason.
proc shaping_loop::inputs {side sign axis top_y int_y} {
    variable at
    lassign $at(top_$side) edge pin_y
    set int_pin [lindex $at(int_$side) 1]
    set int_high [expr {max([lindex $at(int_n) 1], [lindex $at(int_p) 1])}]
    set last [lindex $at(auxp) 1]
    set outer [expr {$edge + $sign * 2.9}]
    set inner [expr {$edge + $sign * 0.9}]

    # Run the top plate down and across
    set drop [expr {$axis + $sign * 3.4}]
    set track [lindex $at([dict get {n inn p inp} $side]) 1]
    rect m3 $edge [expr {$pin_y - 0.1}] [expr {$outer + $sign * 0.15}] [expr {$pin_y + 0.1}]
    riser top_$side $outer [list $pin_y $top_y]
    rect m3 [expr {$outer + $sign * 0.15}] [expr {$top_y - 0.1}] [expr {$drop - $sign * 0.15}] [expr {$top_y + 0.1}]
    riser top_$side $drop [list $top_y $track] [list $last]

    # Run the integrator output down and across
    set drop [expr {$axis + $sign * 5.4}]
    set track [lindex $at(aux$side) 1]
    rect m3 $edge [expr {$int_pin - 0.1}] [expr {$inner + $sign * 0.15}] [expr {$int_pin + 0.1}]
    riser int_$side $inner [list $int_pin $int_y] [list $int_high]
    rect m3 [expr {$inner + $sign * 0.15}] [expr {$int_y - 0.1}] [expr {$drop - $sign * 0.15}] [expr {$int_y + 0.1}]
    riser int_$side $drop [list $int_y $track] [list $last]
}

# Join the comparator's supplies to the integrator's rails on one side. The
# comparator's well and substrate columns lie 11.6 and 19.17 um off its axis.
proc shaping_loop::supplies {side sign axis base} {
    variable at
    lassign $at(top_$side) edge
    set vdd_y [lindex $at(vdd) 1]
    set vss_y [lindex $at(vss) 1]

    # Bring vdd round the outside to the comparator's well tie
    set x [expr {$edge + $sign * 3.9}]
    set y [lindex $at(comparator_vdd) 1]
    set well [expr {$axis + $sign * 11.6}]
    rect m2 [expr {$edge - $sign * 0.2}] [expr {$vdd_y - 0.2}] [expr {$x + $sign * 0.2}] [expr {$vdd_y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$vdd_y + 0.2}] [expr {$x + 0.2}] [expr {$y - 0.2}]
    rect m2 $x [expr {$y - 0.2}] [expr {$well - $sign * 0.2}] [expr {$y + 0.2}]
    via via1 $well $y

    # Run the comparator's substrate column on up to the vss tap rail
    set x [expr {$axis + $sign * 19.17}]
    rect m1 [expr {$x - 0.18}] [expr {$base + 5.5}] [expr {$x + 0.18}] $vss_y
}

proc shaping_loop::draw {} {
    variable at
    puts "shaping_loop: drawing the top cell"
    new_cell shaping_loop

    # Place the integrator and find its ports
    box values 0 0 0 0
    getcell integrator child 0 0 parent 0 0
    identify xintegrator
    foreach port {top_n top_p int_n int_p share clear vdd vss} {
        findlabel xintegrator/$port
        set at($port) [lrange [box values] 0 1]
    }

    # Place the comparator upside down on the integrator's axis, its inputs
    # facing the integrator across two routing tracks
    set axis [expr {([lindex $at(top_n) 0] + [lindex $at(top_p) 0]) / 2.0}]
    set top_y -3.6
    set int_y -5.6
    set base [expr {$int_y - 6.8}]
    box values 0 0 0 0
    getcell comparator child 0 0 parent $axis $base v
    identify xcomparator
    foreach port {inp inn auxp auxn clk outp outn vdd} {
        findlabel xcomparator/$port
        set at([expr {$port eq "vdd" ? "comparator_vdd" : $port}]) [lrange [box values] 0 1]
    }

    # Wire the two sides
    puts "shaping_loop: routing the inputs and supplies"
    foreach {side sign} {n -1 p 1} {
        inputs $side $sign $axis $top_y $int_y
        supplies $side $sign $axis $base
    }

    # Label the ports
    foreach port {top_n top_p int_n int_p} {
        pin $port m3 {*}$at($port)
    }
    foreach port {share clear} {
        pin $port m4 {*}$at($port)
    }
    pin vdd m2 {*}$at(vdd)
    pin vss m2 {*}$at(vss)
    pin comp_clk m3 {*}$at(clk)
    pin outp m3 {*}$at(outp)
    pin outn m3 {*}$at(outn)
}

# Draw and write the cells

comparator::draw
integrator::boosted_switch
integrator::integrator
shaping_loop::draw
puts "shaping_loop: writing build/layout"
file mkdir build/layout
cd build/layout
writeall force
foreach cell {shaping_loop comparator boosted_switch integrator} {
    load $cell
    gds write $cell.gds
}
cd ../..
quit -noprompt
