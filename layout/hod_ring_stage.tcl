# Ring stage cell and ring assembly

# The stage is one cell, placed 2 or 8 times side by side. Each transistor is
# a kit generator cell with its own guard ring. Metal1 stays at the devices,
# metal2 runs across and metal3 runs up and down. Coordinates are in um, from
# the stage's lower left corner; the stage is 13.0 um wide.

set ring_sw 13.0

# ---- drawing helpers --------------------------------------------------------

proc um {v} {
    return [format "%.3fum" $v]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc hwire {layer y x0 x1 w} {
    rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y0 y1 w} {
    rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

# pad of half sizes a, b, long side along dir (h or v)
proc pad {layer x y a b dir} {
    if {$dir eq "v"} {lassign [list $b $a] a b}
    rect $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

# via1 with metal1 and metal2 pads, each stretched along dir1 / dir2
proc via1 {x y {dir1 v} {dir2 h}} {
    pad via1 $x $y 0.13 0.13 h
    pad m1 $x $y 0.16 0.13 $dir1
    pad m2 $x $y 0.16 0.13 $dir2
}

proc via2 {x y {dir2 h}} {
    pad via2 $x $y 0.14 0.14 h
    pad m2 $x $y 0.185 0.14 $dir2
    pad m3 $x $y 0.205 0.205 h
}

# metal1 up to metal3 on a device strip
proc stack {x y {dir2 v}} {
    via1 $x $y v $dir2
    via2 $x $y $dir2
}

# ---- device cells -----------------------------------------------------------

# bounding box of some layers in the loaded cell, in um
proc layer_bbox {types} {
    select top cell
    set all [box values]
    select clear
    select area $types
    set b [select bbox]
    select clear
    box values {*}$all
    return [lmap v $b {expr {$v * 0.005}}]
}

# Draw one kit transistor in a cell of its own, centred on its guard ring,
# and return where its strips, gate contact and guard ring lie.
proc ring_device {name gen params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    if {[string match *nfet* $gen]} {
        lassign {ndc ndiff psc} dc df tc
    } else {
        lassign {pdc pdiff nsc} dc df tc
    }
    lassign [layer_bbox $dc] cx0 - cx1 -
    lassign [layer_bbox $df] - dy0 - dy1
    lassign [layer_bbox pc] gx0 gy0 gx1 gy1
    lassign [layer_bbox $tc] tx0 ty0 tx1 ty1
    save $name
    return [dict create \
        xo [expr {$cx1 - 0.085}] dy0 $dy0 dy1 $dy1 dym [expr {($dy0 + $dy1) / 2.0}] \
        gy [expr {($gy0 + $gy1) / 2.0}] \
        tx $tx1 ty0 $ty0 ty1 $ty1 \
        rb [expr {$ty0 + 0.085}] rt [expr {$ty1 - 0.085}]]
}

# place a device cell with its centre at x, y
proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}

proc make_devices {} {
    global dev
    # NMOS: gate contact on top, guard ring tied on metal1 along its bottom
    set n {topc 1 botc 0 viagb 100}
    # PMOS: gate contact below, guard ring tied along its top (row 3) or
    # through the shared n-well alone (row 2)
    set p {topc 0 botc 1 viagt 100}
    set p2 {topc 0 botc 1}
    set dev(ntail) [ring_device hod_ring_ntail sky130_fd_pr__nfet_01v8 [dict merge {w 2 l 4} $n]]
    set dev(nsw) [ring_device hod_ring_nsw sky130_fd_pr__nfet_01v8 [dict merge {w 0.42 l 0.15} $n]]
    set dev(nin) [ring_device hod_ring_nin sky130_fd_pr__nfet_01v8 [dict merge {w 0.42 l 0.5} $n]]
    set dev(pcut) [ring_device hod_ring_pcut sky130_fd_pr__pfet_01v8 [dict merge {w 0.42 l 0.15} $p]]
    set dev(pdio) [ring_device hod_ring_pdio sky130_fd_pr__pfet_01v8 [dict merge {w 0.42 l 2} $p2]]
    set dev(pcross) [ring_device hod_ring_pcross sky130_fd_pr__pfet_01v8 [dict merge {w 0.84 l 0.5} $p]]
}

# terminal of a placed device: l or r strip, g gate, b or t guard ring strip
proc at {kind cx cy term} {
    global dev
    set d $dev($kind)
    switch $term {
        l {return [list [expr {$cx - [dict get $d xo]}] [expr {$cy + [dict get $d dym]}]]}
        r {return [list [expr {$cx + [dict get $d xo]}] [expr {$cy + [dict get $d dym]}]]}
        g {return [list $cx [expr {$cy + [dict get $d gy]}]]}
        b {return [list $cx [expr {$cy + [dict get $d rb]}]]}
        t {return [list $cx [expr {$cy + [dict get $d rt]}]]}
    }
}

# strip of a device stretched on metal1 to its guard ring (source at a rail)
proc strip_to_ring {kind cx cy side ring} {
    global dev
    set d $dev($kind)
    lassign [at $kind $cx $cy $side] x
    if {$ring eq "b"} {
        vwire m1 $x [expr {$cy + [dict get $d rb]}] [expr {$cy + [dict get $d dy0]}] 0.23
    } else {
        vwire m1 $x [expr {$cy + [dict get $d dy1]}] [expr {$cy + [dict get $d rt]}] 0.23
    }
}

# ---- the stage --------------------------------------------------------------

# Rows, from the bottom: 0 the two tail units, 1 the holds, input pair and
# enable switch, 2 the diode loads, 3 the cross pair and supply cuts. The OUTN
# half is on the left, the OUTP half on the right.
set ring_rows {y0 2.065 y1 5.405 y2 9.28 y3 12.09}

# horizontal metal2 tracks: full-width rails, and the channel between rows 1
# and 2 (A: INP in, OUTP out; B: INN in, OUTN out; C: OUTN across; D/E: the
# cut and hold gates of each half, joined to ENB or VSS at the ring level)
set ring_tracks {
    vss0 0.435 vb 3.185 tail 1.91 vss1 4.565 sd1 5.25 com 5.95
    a 6.5 b 6.95 en 7.4 de 7.85 enb 8.3 c 9.0
    cross_g 10.6 cross_d 11.53 sd3 12.27 vdd 13.075
}

proc draw_stage {name} {
    global ring_sw ring_rows ring_tracks dev
    dict with ring_rows {}
    dict with ring_tracks {}
    set sw $ring_sw
    load $name -silent

    # place the devices
    set xa 3.35; set xb 9.65
    place hod_ring_ntail $xa $y0 ;# xtaila
    place hod_ring_ntail $xb $y0 ;# xtailb
    set xhn 1.25; set xip 3.875; set xen 6.5; set xin 9.125; set xhp 11.75
    place hod_ring_nsw $xhn $y1 ;# xholdn
    place hod_ring_nin $xip $y1 ;# xinp
    place hod_ring_nsw $xen $y1 ;# xenable
    place hod_ring_nin $xin $y1 ;# xinn
    place hod_ring_nsw $xhp $y1 ;# xholdp
    set xdn 3.35; set xdp 9.65
    place hod_ring_pdio $xdn $y2 ;# xdioden
    place hod_ring_pdio $xdp $y2 ;# xdiodep
    set xcn 2.65; set xun 5.275; set xup 7.725; set xcp 10.35
    place hod_ring_pcross $xcn $y3 ;# xcrossn
    place hod_ring_pcut $xun $y3 ;# xcutn
    place hod_ring_pcut $xup $y3 ;# xcutp
    place hod_ring_pcross $xcp $y3 ;# xcrossp

    # one n-well over both PMOS rows, to the stage edges
    rect nwell 0 8.1 $sw 13.5

    # VSS: rails on the NMOS guard rings, sources down to their rings
    hwire m2 $vss0 0 $sw 0.4
    hwire m2 $vss1 0 $sw 0.4
    foreach x [list [expr {$xa - 1.2}] $xa [expr {$xa + 1.2}] \
                    [expr {$xb - 1.2}] $xb [expr {$xb + 1.2}]] {
        via1 $x $vss0 h h
    }
    foreach x [list $xhn $xip $xen $xin $xhp] {
        via1 $x $vss1 h h
    }
    strip_to_ring ntail $xa $y0 l b
    strip_to_ring ntail $xb $y0 r b
    strip_to_ring nsw $xhn $y1 l b
    strip_to_ring nsw $xhp $y1 r b
    # join the two VSS rows on metal1, clear of the tail gates
    lassign [at ntail $xa $y0 l] x
    rect m1 0.6 2.5 [expr {$x + 0.115}] 2.73
    vwire m1 0.715 2.5 4.68 0.23
    lassign [at ntail $xb $y0 r] x
    rect m1 [expr {$x - 0.115}] 2.5 12.4 2.73
    vwire m1 12.285 2.5 4.68 0.23

    # VB: rail over the tail gates
    hwire m2 $vb 0 $sw 0.3
    foreach x [list [expr {$xa - 1}] $xa [expr {$xa + 1}] \
                    [expr {$xb - 1}] $xb [expr {$xb + 1}]] {
        via1 $x $vb h h
    }

    # tail: both tail drains up to the enable switch
    lassign [at ntail $xa $y0 r] x1 ys
    lassign [at ntail $xb $y0 l] x2
    via1 $x1 $tail v h
    via1 $x2 $tail v h
    hwire m2 $tail $x1 $x2 0.2
    lassign [at nsw $xen $y1 r] xt
    via2 $xt $tail h
    stack $xt $sd1 v
    vwire m3 $xt $tail $sd1 0.42

    # row 1 strips: OUTN, com, OUTP
    lassign [at nsw $xhn $y1 r] xhn_r
    lassign [at nin $xip $y1 l] xip_l
    lassign [at nin $xip $y1 r] xip_r
    lassign [at nsw $xen $y1 l] xen_l
    lassign [at nin $xin $y1 l] xin_l
    lassign [at nin $xin $y1 r] xin_r
    lassign [at nsw $xhp $y1 l] xhp_l
    foreach x [list $xhn_r $xip_l $xip_r $xen_l $xin_l $xin_r $xhp_l] {
        via1 $x $sd1 v v
    }
    hwire m2 $sd1 $xhn_r $xip_l 0.2
    hwire m2 $sd1 $xip_r $xen_l 0.2
    hwire m2 $sd1 $xin_r $xhp_l 0.2
    # com over the tail stack
    vwire m2 $xip_r $sd1 $com 0.26
    vwire m2 $xin_l $sd1 $com 0.26
    hwire m2 $com $xip_r $xin_l 0.2

    # OUTN and OUTP trunks on metal3, row 1 to row 3
    set xon 2.23; set xop 10.77
    via2 $xon $sd1 v
    via2 $xop $sd1 v
    lassign [at pdio $xdn $y2 l] xdn_l ys2
    lassign [at pdio $xdp $y2 r] xdp_r
    lassign [at pcross $xcn $y3 l] xcn_l ys3
    lassign [at pcross $xcp $y3 r] xcp_r
    stack $xdn_l $ys2 v
    stack $xdp_r $ys2 v
    stack $xcn_l $sd3 v
    stack $xcp_r $sd3 v
    vwire m3 $xon $sd1 $sd3 0.5
    vwire m3 $xop $sd1 $sd3 0.5

    # diode loads: gate to drain on metal1
    set d $dev(pdio)
    set gb [expr {$y2 + [dict get $d gy] - 0.115}]
    set gt [expr {$y2 + [dict get $d gy] + 0.115}]
    rect m1 [expr {$xdn_l - 0.115}] $gb [expr {$xdn - 0.9}] $gt
    vwire m1 $xdn_l $gb [expr {$y2 + [dict get $d dy1]}] 0.23
    rect m1 [expr {$xdp + 0.9}] $gb [expr {$xdp_r + 0.115}] $gt
    vwire m1 $xdp_r $gb [expr {$y2 + [dict get $d dy1]}] 0.23

    # cross pair gates: crossn to OUTP on track cross_d, crossp to OUTN on
    # track cross_g below it
    lassign [at pcross $xcn $y3 g] - ygc
    via1 $xcn $ygc h h
    hwire m2 $ygc $xcn $xop 0.2
    via2 $xop $ygc h
    vwire m1 $xcp $cross_g $ygc 0.23
    via1 $xcp $cross_g v h
    hwire m2 $cross_g $xon $xcp 0.2
    via2 $xon $cross_g h

    # load supplies: supn and supp on metal2 in row 3, down to the diodes
    lassign [at pcross $xcn $y3 r] xcn_r
    lassign [at pcut $xun $y3 l] xun_l
    lassign [at pcut $xup $y3 r] xup_r
    lassign [at pcross $xcp $y3 l] xcp_l
    lassign [at pdio $xdn $y2 r] xdn_r
    lassign [at pdio $xdp $y2 l] xdp_l
    foreach x [list $xcn_r $xun_l $xup_r $xcp_l] {
        via1 $x $sd3 v h
    }
    hwire m2 $sd3 $xcn_r $xun_l 0.2
    hwire m2 $sd3 $xup_r $xcp_l 0.2
    foreach x [list $xdn_r $xdp_l] {
        stack $x $ys2 v
        via2 $x $sd3 h
        vwire m3 $x $ys2 $sd3 0.42
    }

    # VDD: cut sources up to their rings, rail over the row 3 rings
    strip_to_ring pcut $xun $y3 r t
    strip_to_ring pcut $xup $y3 l t
    hwire m2 $vdd 0 $sw 0.45
    foreach {k x} [list pcross $xcn pcut $xun pcut $xup pcross $xcp] {
        lassign [at $k $x $y3 t] - yt
        via1 [expr {$x - 0.3}] $yt h h
        via1 [expr {$x + 0.3}] $yt h h
    }

    # row 1 gates up into the channel on metal1
    foreach {k x trk} [list nsw $xhn $de nin $xip $a nsw $xen $en nin $xin $b nsw $xhp $de] {
        lassign [at $k $x $y1 g] - yg
        vwire m1 $x [expr {$yg - 0.115}] $trk 0.23
        via1 $x $trk v h
    }
    hwire m2 $en 0 $sw 0.3
    hwire m2 $enb 0 $sw 0.3
    # A: INP from the left edge, OUTP to the right edge
    hwire m2 $a 0 $xip 0.2
    hwire m2 $a $xop $sw 0.2
    via2 $xop $a h
    # B: INN from the left edge; C: OUTN across, then down to B at the edge
    hwire m2 $b 0 $xin 0.2
    vwire m2 $xdn_l $c $ys2 0.28
    hwire m2 $c $xdn_l 12.4 0.2
    via2 12.4 $c h
    via2 12.4 $b h
    vwire m3 12.4 $b $c 0.42
    hwire m2 $b 12.4 $sw 0.2
    # D and E: cut and hold gates of each half
    hwire m2 $de $xhn $xun 0.2
    hwire m2 $de $xup $xhp 0.2
    foreach k {pcut pcut} x [list $xun $xup] {
        lassign [at $k $x $y3 g] - yg
        via1 $x $de v h
        vwire m1 $x $de [expr {$yg + 0.115}] 0.23
    }
    save $name
}

# ---- the ring ---------------------------------------------------------------

# Join a stage's cut and hold gates (tracks D at x 4.0, E at x 9.0) to ENB or
# VSS with a short metal3 link.
proc hook {x net} {
    global ring_tracks
    dict with ring_tracks {}
    via2 $x $de h
    if {$net eq "ENB"} {
        via2 $x $enb h
        vwire m3 $x $de $enb 0.42
    } else {
        via2 $x $vss1 h
        vwire m3 $x $vss1 $de 0.42
    }
}

proc port_label {name x0 y0 x1 y1 layer index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# Draw a ring of n stages. cuts lists, for each stage, the net of its OUTP-half
# cut and hold gates (the OUTN half takes the other one).
proc draw_ring {name vbname cuts} {
    global ring_sw ring_rows ring_tracks dev
    dict with ring_rows {}
    dict with ring_tracks {}
    set sw $ring_sw
    set n [llength $cuts]
    set w [expr {$n * $sw}]
    load $name -silent

    # stages side by side
    for {set i 0} {$i < $n} {incr i} {
        place hod_ring_stage [expr {$i * $sw}] 0
        set ox [expr {$i * $sw}]
        if {[lindex $cuts $i] eq "ENB"} {
            hook [expr {$ox + 9.0}] ENB
            hook [expr {$ox + 4.0}] VSS
        } else {
            hook [expr {$ox + 9.0}] VSS
            hook [expr {$ox + 4.0}] ENB
        }
    }

    # enable inverse at the left end (xenbn, xenbp)
    set xi -1.35
    place hod_ring_nsw $xi $y1
    place hod_ring_pcut $xi $y3
    rect nwell -2.6 8.1 0 13.5
    foreach t {vss1 en enb} {
        hwire m2 [set $t] -2.6 0 [expr {$t eq "vss1" ? 0.4 : 0.3}]
    }
    hwire m2 $vdd -2.6 0 0.45
    via1 $xi $vss1 h h
    strip_to_ring nsw $xi $y1 l b
    lassign [at pcut $xi $y3 t] - yt
    via1 $xi $yt h h
    strip_to_ring pcut $xi $y3 l t
    lassign [at nsw $xi $y1 g] - ygn
    lassign [at pcut $xi $y3 g] - ygp
    vwire m1 $xi [expr {$ygn - 0.115}] [expr {$ygp + 0.115}] 0.23
    via1 $xi $en v h
    lassign [at nsw $xi $y1 r] xr
    stack $xr $sd1 v
    stack $xr $sd3 v
    via2 $xr $enb h
    vwire m3 $xr $sd1 $sd3 0.42

    # crossed link from the last stage back to the first, over the top
    set top_op 14.2; set top_on 15.8
    set xr1 [expr {$w + 0.6}]; set xr2 [expr {$w + 1.4}]
    set xl1 -3.3; set xl2 -4.1
    hwire m2 $a $w $xr1 0.2
    hwire m2 $b $w $xr2 0.2
    via2 $xr1 $a h
    via2 $xr2 $b h
    vwire m3 $xr1 $a $top_op 0.42
    vwire m3 $xr2 $b $top_on 0.42
    via2 $xr1 $top_op h
    via2 $xr2 $top_on h
    hwire m2 $top_op $xl1 $xr1 0.3
    hwire m2 $top_on $xl2 $xr2 0.3
    via2 $xl1 $top_op h
    via2 $xl2 $top_on h
    vwire m3 $xl1 $b $top_op 0.42
    vwire m3 $xl2 $a $top_on 0.42
    via2 $xl1 $b h
    via2 $xl2 $a h
    hwire m2 $b $xl1 0 0.2
    hwire m2 $a $xl2 0 0.2

    # ports, in the schematic's order
    port_label VDD 0 [expr {$vdd - 0.2}] 1 [expr {$vdd + 0.2}] metal2 1
    port_label VSS 0 [expr {$vss0 - 0.2}] 1 [expr {$vss0 + 0.2}] metal2 2
    port_label $vbname 0 [expr {$vb - 0.1}] 1 [expr {$vb + 0.1}] metal2 3
    port_label EN -2.5 [expr {$en - 0.1}] -2.0 [expr {$en + 0.1}] metal2 4
    port_label OP 0 [expr {$top_op - 0.1}] 1 [expr {$top_op + 0.1}] metal2 5
    port_label ON 0 [expr {$top_on - 0.1}] 1 [expr {$top_on + 0.1}] metal2 6
    save $name
}

# Build the cells in a fresh work folder and write name.gds beside it. Errors
# are printed, and the GDS is written only when Magic's DRC finds nothing.
proc build_ring {name vbname cuts} {
    if {[catch {draw_all $name $vbname $cuts} message]} {
        puts "hod_ring: error: $message"
    }
}

proc draw_all {name vbname cuts} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set out [file join $root build layout]
    set work [file join $out $name.work]
    file mkdir $work
    foreach f [glob -nocomplain -directory $work *.mag] {file delete $f}
    cd $work
    snap internal
    puts "hod_ring: drawing the devices"
    make_devices
    puts "hod_ring: drawing the stage"
    draw_stage hod_ring_stage
    puts "hod_ring: drawing $name, [llength $cuts] stages"
    draw_ring $name $vbname $cuts
    select top cell
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "hod_ring: Magic DRC of $name: $errors errors"
    if {$errors != 0} {
        foreach {why boxes} [drc listall why] {
            puts "hod_ring: error: [llength $boxes] x $why"
        }
        return
    }
    gds write [file join $out $name.gds]
    puts "hod_ring: wrote [file join $out $name.gds]"
}
