# hod_trim layout

# Complementary binary trim arrays with their bit selectors. Each unit is a
# kit generator cell of one finger, placed in the same orientation as every
# other unit of its array; the schematic's multi-finger groups come back as
# parallel devices. Neighbouring units share their strips, so that two units
# have one drain strip on X1 or X2 between them, as the schematic's fingers
# do: a unit with a drain of its own leaks from that strip's far edge.
# Metal1 stays at the devices and tap strips, metal2 runs across and metal3
# runs up and down. Coordinates are in um, from the block's lower left corner.

# ---- sizes ------------------------------------------------------------------

# unit devices of the two arrays
set lvt_unit {w 1.2 l 4.8}
set svt_unit {w 10 l 0.5}
# trim bits: group k holds 2^k units
set bits 5
# rows of each array; 2^bits slots (the units and one dummy) share them
set lvt_rows 4
set svt_rows 1

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set prefix hod_trim

# ---- device cells -----------------------------------------------------------

# The devices carry no guard ring of their own: the block's tap strips tie
# the substrate and both n-wells. Gate contacts point away from the strips
# that run past them; the inverters' small contacts let their source strips
# pass their own gates.
proc make_devices {} {
    global dev lvt_unit svt_unit
    set top {topc 1 botc 0 guard 0}
    set bottom {topc 0 botc 1 guard 0}
    set small {polycov 30 viagate 30}
    set dev(lvt) [device hod_trim_lvt sky130_fd_pr__pfet_01v8_lvt [dict merge $lvt_unit $top]]
    set dev(svt) [device hod_trim_svt sky130_fd_pr__pfet_01v8 [dict merge $svt_unit $top]]
    set dev(n1) [device hod_trim_n1 sky130_fd_pr__nfet_01v8 [dict merge {w 0.42 l 1} $bottom $small]]
    set dev(n4) [device hod_trim_n4 sky130_fd_pr__nfet_01v8 [dict merge {w 0.42 l 4} $bottom]]
    set dev(p1) [device hod_trim_p1 sky130_fd_pr__pfet_01v8 [dict merge {w 0.42 l 1} $top $small]]
    set dev(p4) [device hod_trim_p4 sky130_fd_pr__pfet_01v8 [dict merge {w 0.42 l 4} $top]]
    set dev(h1) [device hod_trim_h1 sky130_fd_pr__pfet_01v8_hvt [dict merge {w 0.42 l 1} $bottom]]
}

# ---- unit placement ---------------------------------------------------------

# Assign the 2^bits slots of an array of rows x cols to the groups. Slots
# that mirror each other through the array's centre hold the same group, so
# that every group but the single unit of group 0 (and the dummy beside it)
# has its centroid at the centre. The pair nearest the centre takes group 0
# and the dummy; the others go round the groups as a ruler does (every second
# pair to the top group, every fourth to the next, ...). Returns a list of
# rows, bottom first, each a list of group numbers and d for the dummy.
proc slot_groups {rows cols bits} {
    set n [expr {$rows * $cols}]
    if {$n != (1 << $bits)} {
        error "$rows rows of $cols slots are not 2^$bits slots"
    }
    set cr [expr {($rows - 1) / 2.0}]
    set cc [expr {($cols - 1) / 2.0}]
    set best -1
    for {set i 0} {$i < $n / 2} {incr i} {
        set d [expr {($i / $cols - $cr) ** 2 + ($i % $cols - $cc) ** 2}]
        if {$best < 0 || $d < $bestd} {
            set best $i
            set bestd $d
        }
    }
    set g($best) 0
    set g([expr {$n - 1 - $best}]) d
    set q 0
    for {set i 0} {$i < $n / 2} {incr i} {
        if {$i == $best} continue
        incr q
        set tz 0
        while {($q >> $tz) % 2 == 0} {incr tz}
        set g($i) [expr {$bits - 1 - $tz}]
        set g([expr {$n - 1 - $i}]) [expr {$bits - 1 - $tz}]
    }
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $cols} {incr c} {
            lappend row $g([expr {$r * $cols + $c}])
        }
        lappend result $row
    }
    return $result
}

# ---- floor plan -------------------------------------------------------------

# From the bottom: the substrate tap, the selectors' n gate channel, the
# selector nfets, the channel of X2 and X1, the selector pfets, their p gate
# channel, the off pull-ups, the VDD n-well tap, a substrate guard strip, and
# the VR n-well with the svt row and the lvt rows between its taps.
set sel_rows {
    yvss 0.4 tn_bot 1.3 t_bot 1.9 yn 2.93 yst 3.95 x2 4.55 x1 5.15
    nw_bot 5.35 yp1 6.1 t_top 7.1 tn_top 7.7 yp2 8.65 yvdd 9.75 nw_top 10.35
    yguard 11.3 vr_bot 12.3
}
# a bit slice: the inverter, the lvt and the svt gate selector side by side
set slice_w 12.56
set slice_x {inv 1.2 lsel 4.78 ssel 9.86 offl 3.28 offs 8.36}
# an array row: VR and drain tracks below the units, the gate tracks above
set track_pitch 0.6

# Gap between two diffusion islands of a row: the distance of their nearest
# strips' centres, diffusion spacing 0.3 um
proc island_gap {kind} {
    global dev
    return [expr {2 * 0.145 + 0.3}]
}

# Lay out one array row. Units stand side by side in one orientation at the
# pitch of their strips, so that neighbours share a strip: two units share
# their drain strip, then the next shares the source strip, and so on (S D S
# D S). A dummy has VR on both strips, so it joins a neighbour only at a
# source strip; where it meets a drain the diffusion breaks. Returns the
# row's width and a list of slots, each a dict: cx (from the row's left
# strip centre), g (group or d), l and r (the nets of its strips, vr or x).
proc row_plan {kind groups} {
    global dev
    set xo [dict get $dev($kind) xo]
    set slots {}
    set x 0.0
    set prev ""
    foreach g [concat d $groups d] {
        if {$g eq "d"} {
            if {$prev eq "x"} {
                set x [expr {$x + [island_gap $kind]}]
            }
            lassign {vr vr} l r
        } elseif {$prev eq "x"} {
            lassign {x vr} l r
        } else {
            lassign {vr x} l r
        }
        lappend slots [dict create cx [expr {$x + $xo}] g $g l $l r $r]
        set x [expr {$x + 2 * $xo}]
        set prev $r
    }
    return [list $x $slots]
}

# Width of a row's diffusion, from its first strip's left edge to its last
# strip's right edge
proc row_width {kind groups} {
    return [expr {[lindex [row_plan $kind $groups] 0] + 2 * 0.145}]
}

# Draw an array's rows from y upwards, each centred in width w, with their
# tracks from -0.4 to xb; return the rows' tracks, bottom first, and the y
# above the last row
proc draw_rows {kind rows_groups w y xb} {
    set tracks {}
    set r 0
    foreach groups $rows_groups {
        puts "hod_trim: drawing $kind row $r"
        set x0 [expr {($w - [row_width $kind $groups]) / 2.0}]
        set t [draw_row $kind $x0 $y $groups -0.4 $xb]
        lappend tracks $t
        set y [expr {[dict get $t vrg] + 0.5}]
        incr r
    }
    return [list $tracks $y]
}

# Draw one array row of units from x0 (its diffusion's left edge), its
# tracks based at y and running from xa to xb. groups lists the row's slots;
# a dummy stands at each end. Returns the tracks' heights: vr, drain, g0 up
# and vrg, the dummies' gate track.
proc draw_row {kind x0 y groups xa xb} {
    global dev track_pitch bits
    set d $dev($kind)
    set xo [dict get $d xo]
    set yvr [expr {$y + 0.3}]
    set ydr [expr {$y + 0.3 + $track_pitch}]
    set yd [expr {$ydr + 0.5 - [dict get $d dy0]}]
    set ygate [expr {$yd + [dict get $d gy]}]
    set yg0 [expr {$ygate + 0.7}]
    set yvrg [expr {$yg0 + $bits * $track_pitch}]
    set ybot [expr {$yd + [dict get $d dy0] + 0.1}]
    set x0 [expr {$x0 + 0.145}]
    set done {}
    foreach slot [lindex [row_plan $kind $groups] 1] {
        dict with slot {}
        set cx [expr {$x0 + $cx}]
        put $kind $cx $yd
        # each strip down to its track, once where two units share it
        foreach side {l r} net [list $l $r] {
            set xs [format %.3f [expr {$side eq "l" ? $cx - $xo : $cx + $xo}]]
            if {$xs in $done} continue
            lappend done $xs
            set yt [expr {$net eq "vr" ? $yvr : $ydr}]
            vwire m1 $xs $yt $ybot 0.23
            via1 $xs $yt v h
        }
        # gate up to its group's track; a dummy's to VR, so it stays off
        set yg [expr {$g eq "d" ? $yvrg : $yg0 + $g * $track_pitch}]
        vwire m1 $cx $ygate $yg 0.23
        via1 $cx $yg v h
    }
    set tracks [list vr $yvr drain $ydr]
    for {set k 0} {$k < $bits} {incr k} {
        lappend tracks g$k [expr {$yg0 + $k * $track_pitch}]
    }
    lappend tracks vrg $yvrg
    foreach {- yt} $tracks {
        hwire m2 $yt $xa $xb 0.3
    }
    return $tracks
}

# ---- a bit slice ------------------------------------------------------------

# Draw bit k's selectors from x = ox, and return its metal3 columns: T (the
# port, from the bottom edge), tn, gl (up to the lvt rows) and gs (up to the
# svt row).
proc draw_slice {ox} {
    global sel_rows slice_x dev
    dict with sel_rows {}
    dict with slice_x {}
    foreach name {inv lsel ssel offl offs} {
        set $name [expr {$ox + [set $name]}]
    }
    # inverter, lvt selector, svt selector; nfets then pfets
    put n1 $inv $yn  ;# xin
    put n4 $lsel $yn ;# xlon
    put n4 $ssel $yn ;# xson
    put p1 $inv $yp1  ;# xip
    put p4 $lsel $yp1 ;# xlop
    put p4 $ssel $yp1 ;# xsop
    put h1 $offl $yp2 ;# xloff
    put h1 $offs $yp2 ;# xsoff

    # nfet and pfet strips joined across the channel
    set ntop [expr {$yn + [dict get $dev(n4) dy1] - 0.1}]
    set pbot [expr {$yp1 + [dict get $dev(p4) dy0] + 0.1}]
    lassign [at n1 $inv $yn l] xtn
    lassign [at n4 $lsel $yn l] xgl
    lassign [at n4 $lsel $yn r] xx2
    lassign [at n4 $ssel $yn l] xgs
    lassign [at n4 $ssel $yn r] xx1
    foreach x [list $xtn $xgl $xx2 $xgs $xx1] {
        vwire m1 $x $ntop $pbot 0.23
    }
    stack $xtn $yst v
    stack $xgl $yst v
    stack $xgs $yst v
    via1 $xx2 $x2 v h
    via1 $xx1 $x1 v h

    # inverter sources out to the rails, past their own gates
    lassign [at n1 $inv $yn r] xs
    vwire m1 $xs $yvss [expr {$yn + [dict get $dev(n1) dy0] + 0.1}] 0.23
    vwire m1 $xs [expr {$yp1 + [dict get $dev(p1) dy1] - 0.1}] $yvdd 0.23
    set xt $xs

    # off pull-ups: drains on gl and gs, sources up to VDD
    foreach x [list $offl $offs] {
        lassign [at h1 $x $yp2 l] xd
        lassign [at h1 $x $yp2 r] xsrc
        stack $xd [expr {$yp2 + [dict get $dev(h1) dym]}] v
        vwire m1 $xsrc [expr {$yp2 + [dict get $dev(h1) dy1] - 0.1}] $yvdd 0.23
    }

    # n gates down to their channel, p gates up to theirs
    foreach {k x trk} [list n1 $inv $t_bot n4 $lsel $t_bot n4 $ssel $tn_bot] {
        lassign [at $k $x $yn g] - yg
        vwire m1 $x $trk [expr {$yg + 0.115}] 0.23
        via1 $x $trk v h
    }
    foreach {k x y trk} [list p1 $inv $yp1 $t_top p4 $lsel $yp1 $tn_top p4 $ssel $yp1 $t_top \
                             h1 $offl $yp2 $t_top h1 $offs $yp2 $tn_top] {
        lassign [at $k $x $y g] - yg
        if {$trk > $yg} {
            vwire m1 $x [expr {$yg - 0.115}] $trk 0.23
        } else {
            vwire m1 $x $trk [expr {$yg + 0.115}] 0.23
        }
        via1 $x $trk v h
    }
    hwire m2 $t_bot $inv $lsel 0.3
    hwire m2 $tn_bot $xtn $ssel 0.3
    hwire m2 $t_top $inv $ssel 0.3
    hwire m2 $tn_top $xtn $offs 0.3

    # T and tn columns
    via2 $xt $t_bot h
    via2 $xt $t_top h
    vwire m3 $xt 0 $t_top 0.42
    via2 $xtn $tn_bot h
    via2 $xtn $tn_top h
    vwire m3 $xtn $tn_bot $tn_top 0.42
    return [dict create t $xt gl $xgl gs $xgs]
}

# ---- the block --------------------------------------------------------------

proc draw_trim {name} {
    global sel_rows slice_w bits lvt_rows svt_rows track_pitch
    dict with sel_rows {}
    load $name -silent

    # array shapes
    set slots [expr {1 << $bits}]
    set lvt_cols [expr {$slots / $lvt_rows}]
    set svt_cols [expr {$slots / $svt_rows}]
    set svt_groups [slot_groups $svt_rows $svt_cols $bits]
    set lvt_groups [slot_groups $lvt_rows $lvt_cols $bits]
    set svt_w [tcl::mathfunc::max {*}[lmap r $svt_groups {row_width svt $r}]]
    set lvt_w [tcl::mathfunc::max {*}[lmap r $lvt_groups {row_width lvt $r}]]
    set w [tcl::mathfunc::max [expr {$bits * $slice_w}] $lvt_w $svt_w]
    set xcx1 [expr {$w + 0.6}]
    set xcx2 [expr {$w + 1.4}]
    set xcvr [expr {$w + 2.2}]
    set xcvss -0.8
    set xl -1.2
    set xr [expr {$w + 2.6}]

    # selectors
    tap_strip psd psc $xl $xr $yvss
    rect nwell -0.4 $nw_bot [expr {$bits * $slice_w + 0.4}] $nw_top
    tap_strip nsd nsc -0.2 [expr {$bits * $slice_w + 0.2}] $yvdd
    set cols {}
    for {set k 0} {$k < $bits} {incr k} {
        puts "hod_trim: drawing bit $k"
        lappend cols [draw_slice [expr {$k * $slice_w}]]
    }
    hwire m2 $x2 0 $xcx2 0.3
    hwire m2 $x1 0 $xcx1 0.3
    via2 $xcx2 $x2 h
    via2 $xcx1 $x1 h

    # substrate guard and VSS column
    tap_strip psd psc $xl $xr $yguard
    stack $xcvss $yvss h
    stack $xcvss $yguard h
    vwire m3 $xcvss $yvss $yguard 0.42

    # VR n-well: svt rows, then lvt rows, with VR taps between
    set taps {}
    set y [expr {$vr_bot + 0.6}]
    lappend taps $y
    set y [expr {$y + 0.4}]
    lassign [draw_rows svt $svt_groups $w $y $xcvr] svt_tracks y
    set y [expr {$y + 0.2}]
    lappend taps $y
    set y [expr {$y + 0.4}]
    lassign [draw_rows lvt $lvt_groups $w $y $xcvr] lvt_tracks y
    set y [expr {$y + 0.2}]
    lappend taps $y
    set top [expr {$y + 0.6}]
    rect nwell $xl $vr_bot $xr $top
    foreach yt $taps {
        tap_strip nsd nsc [expr {$xl + 0.2}] [expr {$xr - 0.2}] $yt
        stack $xcvr $yt h
    }
    vwire m3 $xcvr [lindex $taps 0] [lindex $taps end] 0.42

    # drains and VR tracks to their columns
    foreach t $svt_tracks {
        via2 $xcx1 [dict get $t drain] h
        via2 $xcvr [dict get $t vr] h
        via2 $xcvr [dict get $t vrg] h
    }
    foreach t $lvt_tracks {
        via2 $xcx2 [dict get $t drain] h
        via2 $xcvr [dict get $t vr] h
        via2 $xcvr [dict get $t vrg] h
    }
    vwire m3 $xcx1 $x1 [dict get [lindex $svt_tracks end] drain] 0.42
    vwire m3 $xcx2 $x2 [dict get [lindex $lvt_tracks end] drain] 0.42

    # gate columns from the selectors up to their tracks
    for {set k 0} {$k < $bits} {incr k} {
        set c [lindex $cols $k]
        set xgl [dict get $c gl]
        set xgs [dict get $c gs]
        foreach t $svt_tracks {
            via2 $xgs [dict get $t g$k] h
        }
        vwire m3 $xgs $yst [dict get [lindex $svt_tracks end] g$k] 0.42
        foreach t $lvt_tracks {
            via2 $xgl [dict get $t g$k] h
        }
        vwire m3 $xgl $yst [dict get [lindex $lvt_tracks end] g$k] 0.42
    }

    # ports, in the schematic's order
    port_label VDD 0 [expr {$yvdd - 0.15}] 1 [expr {$yvdd + 0.15}] metal1 1
    port_label VSS 0 [expr {$yvss - 0.15}] 1 [expr {$yvss + 0.15}] metal1 2
    set yvr [lindex $taps 0]
    port_label VR [expr {$xcvr - 0.15}] [expr {$yvr + 0.3}] [expr {$xcvr + 0.15}] [expr {$yvr + 0.8}] metal3 3
    port_label X1 [expr {$xcx1 - 0.15}] [expr {$x1 + 0.3}] [expr {$xcx1 + 0.15}] [expr {$x1 + 0.8}] metal3 4
    port_label X2 [expr {$xcx2 - 0.15}] [expr {$x2 + 0.3}] [expr {$xcx2 + 0.15}] [expr {$x2 + 0.8}] metal3 5
    for {set k 0} {$k < $bits} {incr k} {
        set xt [dict get [lindex $cols $k] t]
        port_label T$k [expr {$xt - 0.15}] 0 [expr {$xt + 0.15}] 0.5 metal3 [expr {6 + $k}]
    }
    save $name
    return [list $w $top]
}

# ---- build ------------------------------------------------------------------

# Build the cells in a fresh work folder and write hod_trim.gds beside it.
# Errors are printed, and the GDS is written only when Magic's DRC finds
# nothing.
proc build_trim {} {
    if {[catch {draw_all hod_trim} message]} {
        puts "hod_trim: error: $message"
    }
}

proc draw_all {name} {
    global lvt_unit svt_unit lvt_rows svt_rows
    set out [start_block $name]
    puts "hod_trim: drawing the devices: lvt unit $lvt_unit in $lvt_rows rows, svt unit $svt_unit in $svt_rows rows"
    make_devices
    lassign [draw_trim $name] w h
    puts "hod_trim: $name is [format %.2f $w] um wide inside its columns and [format %.2f $h] um high"
    finish_block hod_trim $name $out
}

build_trim
quit -noprompt
