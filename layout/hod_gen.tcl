# hod_gen layout

# Rows, from the bottom: the branch stacks, the small NMOS, the PMOS at VDD
# and the branch PMOS in their own well at VR. The loop resistor stands right
# of the stacks. Device terminals run on metal1 to metal2 tracks in the
# channels between rows, and metal3 columns left of the rows join a net's
# tracks. Coordinates are in um.

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set prefix hod_gen

# ---- device cells -----------------------------------------------------------

proc make_devices {} {
    global dev
    set up {topc 1 botc 0 guard 0}
    set down {topc 0 botc 1 guard 0}
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    set ph sky130_fd_pr__pfet_01v8_hvt
    set pl sky130_fd_pr__pfet_01v8_lvt

    # generator widths are per finger

    # matched units: one finger each
    set dev(stack) [device hod_gen_stack $n [dict merge {w 40 l 0.5} $up]]
    set dev(m1) [device hod_gen_m1 $p [dict merge {w 10 l 0.5} $up]]
    set dev(m2) [device hod_gen_m2 $pl [dict merge {w 1.2 l 4.8} $up]]

    # small NMOS, gates facing down
    set dev(n2l4) [device hod_gen_n2l4 $n [dict merge {w 2 l 4} $down]]
    set dev(n16l4) [device hod_gen_n16l4 $n [dict merge {w 2 l 4 nf 8} $down]]
    set dev(n042l2) [device hod_gen_n042l2 $n [dict merge {w 0.42 l 2} $down]]
    set dev(n042l1) [device hod_gen_n042l1 $n [dict merge {w 0.42 l 1} $down]]

    # PMOS at VDD, gates facing up
    set dev(p4l8) [device hod_gen_p4l8 $p [dict merge {w 4 l 8} $up]]
    set dev(p2l8) [device hod_gen_p2l8 $p [dict merge {w 2 l 8} $up]]
    set dev(p2l16) [device hod_gen_p2l16 $p [dict merge {w 2 l 16} $up]]
    set dev(p4l4) [device hod_gen_p4l4 $p [dict merge {w 4 l 4} $up]]
    set dev(p8l8) [device hod_gen_p8l8 $p [dict merge {w 4 l 8 nf 2} $up]]
    set dev(p042l1) [device hod_gen_p042l1 $p [dict merge {w 0.42 l 1} $up]]
    set dev(h042l16) [device hod_gen_h042l16 $ph [dict merge {w 0.42 l 16} $up]]
    set dev(h042l1) [device hod_gen_h042l1 $ph [dict merge {w 0.42 l 1} $up]]
    set dev(h042l4) [device hod_gen_h042l4 $ph [dict merge {w 0.42 l 4} $up]]
}

# ---- tracks and columns -----------------------------------------------------

# A channel is a list of nets, one metal2 track each, 0.5 um apart from y0.
# tie runs a terminal on metal1 to its net's track; draw_tracks then draws
# each track over the terminals tied to it and on to the net's column.
proc channel {name y0 nets} {
    global chan
    set i 0
    foreach net $nets {
        dict set chan($name) $net [expr {$y0 + 0.5 * $i}]
        incr i
    }
}

proc track_y {name net} {
    global chan
    return [dict get $chan($name) $net]
}

proc touch {name net x} {
    global reach
    lappend reach([list $name $net]) $x
}

proc tie {x y name net} {
    set yt [track_y $name $net]
    vwire m1 $x $y $yt 0.23
    via1 $x $yt v h
    touch $name $net $x
}

# via from a metal1 strip straight to a track across it
proc tap_track {x name net} {
    via1 $x [track_y $name $net] v h
    touch $name $net $x
}

# a point on a net's column that no track reaches
proc column_point {net y} {
    global column_ys
    lappend column_ys($net) $y
}

proc draw_tracks {} {
    global chan reach column column_ys
    foreach key [array names reach] {
        lassign $key name net
        set y [track_y $name $net]
        set xs [lsort -real $reach($key)]
        set x0 [expr {[lindex $xs 0] - 0.2}]
        set x1 [expr {[lindex $xs end] + 0.2}]
        if {[dict exists $column $net]} {
            set xc [dict get $column $net]
            via2 $xc $y h
            set x0 [expr {min($x0, $xc - 0.2)}]
            lappend column_ys($net) $y
        }
        hwire m2 $y $x0 $x1 0.26
    }
    foreach net [array names column_ys] {
        set ys [lsort -real $column_ys($net)]
        vwire m3 [dict get $column $net] [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.3
    }
}

# tap strip's metal1 or local interconnect up to a net's column
proc strap {y net metal} {
    global column
    set x [dict get $column $net]
    if {!$metal} {
        pad li $x $y 0.2 0.17 h
        pad mcon $x $y 0.085 0.085 h
    }
    stack $x $y h
    column_point $net $y
}

# ---- the block --------------------------------------------------------------

# Stack fingers, left to right: branch (1 or 2) and level (a at the top of
# the stack, c at the bottom, s the charger's sense device). The pairs at
# mirrored places hold the two branches, so that each level's centroids lie
# within 0.2 of a finger pitch of each other (five fingers each can't meet
# exactly in one row).
set stack_order {
    1b 1a 1c 2a 2c 2b 1c 1a 2c 2b 2a 1b 2a 2c 2b 1s 2s
    1s 2s 1b 1c 1a 2b 1a 1b 1c 2a 2c 1b 1c 1a 2c 2a 2b
}

# drain (and gate), source and gate of each stack finger
set stack_nets {
    1a {X1 n1b X1} 1b {n1b n1c n1b} 1c {n1c VSS n1c} 1s {cmp VSS n1c}
    2a {X2 n2b X2} 2b {n2b n2c n2b} 2c {n2c VSS n2c} 2s {cmp VSS n2c}
    d {VSS VSS VSS}
}

# metal3 columns, right to left
set column_nets {VSS VDD VR X1 X2 n1c n2c cmp cmpb ng pg su nr}

proc draw_gen {name} {
    global dev stack_order stack_nets column_nets column column_ys reach chan
    array unset column_ys
    array unset reach
    load $name -silent

    set column [dict create]
    set i 0
    foreach net $column_nets {
        dict set column $net [expr {-1.5 - 0.8 * $i}]
        incr i
    }
    set xl [expr {[dict get $column nr] - 0.5}]

    # ---- stack row: 34 fingers and a dummy at each end
    set ys 22.0
    set pitch 1.5
    set d $dev(stack)
    channel stack 8.0 {X1 n1b n1c X2 n2b n2c VSS cmp}
    channel sense [expr {$ys + [dict get $d gy] + 1.6}] {n1c n2c}
    # substrate taps at both ends and in the middle keep every finger within
    # 15 um of one (LU.2)
    set units [concat d $stack_order d]
    set ytop [expr {$ys + [dict get $d gy] + 0.8}]
    set x 0.6
    set column_x [list -0.6]
    set k 0
    foreach unit $units {
        if {$k == [llength $units] / 2} {
            set x [expr {$x + 0.75}]
            lappend column_x [expr {$x - $pitch / 2.0}]
            set x [expr {$x + 0.75}]
        }
        incr k
        put stack $x $ys
        lassign [dict get $stack_nets $unit] drain source gate
        lassign [at stack $x $ys l] xdl
        lassign [at stack $x $ys r] xsr
        lassign [at stack $x $ys g] - yg
        tap_track $xdl stack $drain
        tap_track $xsr stack $source
        if {$gate eq $drain} {
            vwire m1 $xdl [expr {$ys + [dict get $d dy1] - 0.5}] [expr {$yg + 0.115}] 0.23
            rect m1 $xdl [expr {$yg - 0.115}] $x [expr {$yg + 0.115}]
        } else {
            tie $x $yg sense $gate
        }
        set x [expr {$x + $pitch}]
    }
    set stack_x1 [expr {$x - $pitch + 1.6}]
    lappend column_x [expr {$stack_x1 - 0.4}]
    foreach xt $column_x {
        tap_column psd psc $xt 0.5 $ytop
    }
    tap_strip psd psc $xl $stack_x1 0.5
    strap 0.5 VSS 1
    tap_strip psd psc $xl $stack_x1 $ytop 0
    strap $ytop VSS 0

    # ---- loop resistor: 80 segments of 37.5 um in series
    set xr0 [expr {$stack_x1 + 3.0}]
    set rpitch 1.2
    for {set k 0} {$k < 80} {incr k} {
        set xk [expr {$xr0 + $k * $rpitch}]
        place hod_gen_res $xk $ys
        if {$k % 2 == 0} {
            set yj [expr {$ys + 19.75}]
        } else {
            set yj [expr {$ys - 19.75}]
        }
        if {$k < 79} {
            rect m1 [expr {$xk - 0.125}] [expr {$yj - 0.25}] [expr {$xk + $rpitch + 0.125}] [expr {$yj + 0.25}]
        }
    }
    set yb [expr {$ys - 19.75}]
    via1 $xr0 [expr {$yb + 0.5}] v h
    hwire m2 [expr {$yb + 0.5}] [dict get $column nr] $xr0 0.26
    via2 [dict get $column nr] [expr {$yb + 0.5}] h
    column_point nr [expr {$yb + 0.5}]
    set xr79 [expr {$xr0 + 79 * $rpitch}]
    via1 $xr79 [expr {$yb - 0.5}] v h
    hwire m2 [expr {$yb - 0.5}] [dict get $column VSS] $xr79 0.26
    via2 [dict get $column VSS] [expr {$yb - 0.5}] h
    column_point VSS [expr {$yb - 0.5}]

    # ---- small NMOS row, gates down
    set ygate [expr {$ytop + 2.6}]
    channel gate_n $ygate {ng su cmp}
    set yn [expr {$ygate + 3.7}]
    set ytap_n [expr {$ygate + 1.6}]
    channel strip_n [expr {$yn + 2.0}] {ng VSS nr pg su cmpb}
    # kind, strip nets from the left, gate net
    set nrow {
        n2l4 {ng VSS} ng
        n16l4 {nr pg nr pg nr pg nr pg nr} ng
        n16l4 {VSS su VSS su VSS su VSS su VSS} ng
        n042l2 {pg VSS} su
        n042l1 {cmpb VSS} cmp
    }
    set x 0.5
    foreach {kind nets gate} $nrow {
        set cx [expr {$x - [dict get $dev($kind) bx0]}]
        put $kind $cx $yn
        set i 0
        foreach net $nets {
            tie [strip_x $kind $cx $i] [expr {$yn + [dict get $dev($kind) dy1] - 0.3}] strip_n $net
            incr i
        }
        lassign [at $kind $cx $yn g] - yg
        gate_bar $kind $cx $yn
        tie [gate_x $kind $cx] $yg gate_n $gate
        set x [expr {$cx + [dict get $dev($kind) bx1] + 1.0}]
    }
    tap_strip psd psc $xl $x $ytap_n 0
    strap $ytap_n VSS 0

    # ---- PMOS row at VDD, gates up
    set yps [expr {[track_y strip_n cmpb] + 0.7}]
    set pnets {ng VDD pg VR su cmp cr1 cr2 cr3 cr4 cmpb chg chs chx chy X1 tsw}
    channel strip_p $yps $pnets
    set yp [expr {$yps + 0.5 * [llength $pnets] + 3.0}]
    set prow {
        p4l8 {ng VDD} pg
        p4l8 {pg VDD} pg
        p2l8 {tsw VDD} pg
        p042l1 {VR tsw} su
        p2l8 {cmp cr1} pg
        p2l8 {cr1 cr2} pg
        p2l8 {cr2 cr3} pg
        p2l8 {cr3 cr4} pg
        p2l8 {cr4 VDD} pg
        p8l8 {VDD chg VDD} pg
        p2l16 {chx VDD} pg
        p4l4 {VDD VDD} su
        h042l16 {su VDD} VR
        p042l1 {cmpb VDD} cmp
        h042l1 {VR chs} cmpb
        p042l1 {chs chg} su
        p042l1 {chy chx} su
        h042l4 {X1 chy} cmpb
    }
    set x 0.5
    set ygp 0
    foreach {kind nets gate} $prow {
        set cx [expr {$x - [dict get $dev($kind) bx0]}]
        lappend pplace $kind $cx $gate
        set ygp [expr {max($ygp, $yp + [dict get $dev($kind) gy])}]
        set i 0
        put $kind $cx $yp
        foreach net $nets {
            tie [strip_x $kind $cx $i] [expr {$yp + [dict get $dev($kind) dy0] + 0.3}] strip_p $net
            incr i
        }
        set x [expr {$cx + [dict get $dev($kind) bx1] + 1.0}]
    }
    set prow_x1 $x
    channel gate_p [expr {$ygp + 1.0}] {pg su VR cmp cmpb}
    foreach {kind cx gate} $pplace {
        lassign [at $kind $cx $yp g] - yg
        gate_bar $kind $cx $yp
        tie [gate_x $kind $cx] $yg gate_p $gate
    }
    set yvdd [expr {[track_y gate_p cmpb] + 0.9}]
    tap_strip nsd nsc $xl $prow_x1 $yvdd
    strap $yvdd VDD 1
    rect nwell [expr {$xl - 0.5}] [expr {$yps + 0.5 * [llength $pnets] + 0.3}] [expr {$prow_x1 + 0.5}] [expr {$yvdd + 0.6}]

    # ---- branch PMOS at VR: M1 and M2 units alternate, a dummy at each end
    set ywell [expr {$yvdd + 2.0}]
    set ytap0 [expr {$ywell + 0.7}]
    set yv [expr {$ytap0 + 6.6}]
    channel branch [expr {$yv - 3.5}] {VR}
    channel branch_top [expr {$yv + 2.5}] {X2 X1}
    set vunits [list m1d]
    for {set i 0} {$i < 10} {incr i} {
        lappend vunits m1 m2
    }
    lappend vunits m1 m1d
    set x 0.5
    foreach unit $vunits {
        set kind [expr {$unit eq "m2" ? "m2" : "m1"}]
        set d $dev($kind)
        set cx [expr {$x - [dict get $d bx0]}]
        put $kind $cx $yv
        lassign [at $kind $cx $yv l] xdl
        lassign [at $kind $cx $yv r] xsr
        lassign [at $kind $cx $yv g] - yg
        # gate to drain
        vwire m1 $xdl [expr {$yv + [dict get $d dy1] - 0.3}] [expr {$yg + 0.115}] 0.23
        rect m1 $xdl [expr {$yg - 0.115}] $cx [expr {$yg + 0.115}]
        switch $unit {
            m1 {
                tap_track $xdl branch_top X1
                tap_track $xsr branch VR
            }
            m1d {
                tap_track $xdl branch VR
                tap_track $xsr branch VR
            }
            m2 {
                tie $cx $yg branch_top X2
                tie $xsr [expr {$yv + [dict get $d dy0] + 0.3}] branch VR
            }
        }
        set x [expr {$cx + [dict get $d bx1] + 0.8}]
    }
    set ytap1 [expr {$yv + 6.6}]
    tap_strip nsd nsc $xl $x $ytap0
    tap_strip nsd nsc $xl $x $ytap1
    strap $ytap0 VR 1
    strap $ytap1 VR 1
    rect nwell [expr {$xl - 0.5}] $ywell [expr {$x + 0.5}] [expr {$ytap1 + 0.6}]

    draw_tracks

    # ports, in the schematic's order
    set k 1
    foreach port {VDD VSS VR X1 X2} {
        set xc [dict get $column $port]
        set yc [expr {$port in {X1 X2} ? [track_y stack $port] : ($port eq "VDD" ? $yvdd : ($port eq "VR" ? $ytap0 : 0.5))}]
        port_label $port [expr {$xc - 0.15}] [expr {$yc - 0.15}] [expr {$xc + 0.15}] [expr {$yc + 0.15}] metal3 $k
        incr k
    }
    save $name
}

proc make_resistor {} {
    load hod_gen_res -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {l 37.5 nx 1 guard 0}]
    save hod_gen_res
}

# Build the cells in a fresh work folder and write hod_gen.gds beside it.
# Errors are printed, and the GDS is written only when Magic's DRC finds
# nothing.
proc draw_all {} {
    set out [start_block hod_gen]
    puts "hod_gen: drawing the devices"
    make_devices
    make_resistor
    puts "hod_gen: drawing hod_gen"
    draw_gen hod_gen
    finish_block hod_gen hod_gen $out
}

if {[catch {draw_all} message]} {
    puts "hod_gen: error: $message"
}
quit -noprompt
