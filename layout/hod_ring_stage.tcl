# Ring stage cell and ring assembly

# The stage is one cell, placed 2 or 8 times side by side. Each transistor is
# a kit generator cell. Metal1 stays at the devices and tap strips, metal2
# runs across and metal3 runs up and down. Coordinates are in um, from the
# stage's lower left corner.

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set prefix hod_ring

# ---- device cells -----------------------------------------------------------

# The devices carry no guard ring of their own: the stage's tap strips tie the
# substrate and the n-well.
proc make_devices {} {
    global dev
    set top {topc 1 botc 0 guard 0}
    set bottom {topc 0 botc 1 guard 0}
    # tail gate contacts at half width, clear of the tail's own strips
    set dev(ntail_t) [device hod_ring_ntail_t sky130_fd_pr__nfet_01v8 [dict merge {w 2 l 4 polycov 50 viagate 50} $top]]
    set dev(ntail_b) [device hod_ring_ntail_b sky130_fd_pr__nfet_01v8 [dict merge {w 2 l 4 polycov 50 viagate 50} $bottom]]
    set dev(nsw) [device hod_ring_nsw sky130_fd_pr__nfet_01v8 [dict merge {w 0.42 l 0.15} $top]]
    set dev(nin) [device hod_ring_nin sky130_fd_pr__nfet_01v8 [dict merge {w 0.42 l 0.5} $top]]
    set dev(pcut) [device hod_ring_pcut sky130_fd_pr__pfet_01v8 [dict merge {w 0.42 l 0.15} $bottom]]
    set dev(pdio) [device hod_ring_pdio sky130_fd_pr__pfet_01v8 [dict merge {w 0.42 l 2} $bottom]]
    set dev(pcross) [device hod_ring_pcross sky130_fd_pr__pfet_01v8 [dict merge {w 0.84 l 0.5} $bottom]]
}

# ---- the stage --------------------------------------------------------------

# Rows, from the bottom: the substrate tap, the two tail units, a second
# substrate tap, the holds, input pair and enable switch, the channel, the
# diode loads, the cross pair and supply cuts, and the n-well tap. The OUTN
# half is on the left, the OUTP half on the right. The stage is 7.6 um wide.
set ring_sw 7.6
set ring_rows {ys0 0.4 yta 2.06 ytb 4.97 ys1 6.63 y1 7.5 y2 10.7 y3 12.65 yvdd 13.805 ytop 14.3}

# horizontal metal2 tracks: enb, vb and tail over the tails; sd1 and sd3 at
# the strips of rows 1 and 3; the channel above row 1 (com; A: INP in, OUTP
# out; EN; B: INN in, OUTN out; D/E: the cut and hold gates of each half,
# joined to ENB or VSS at the ring level); cross_g (crossp gate and OUTN, on
# to the right edge) and cross_d (crossn gate) between rows 2 and 3. OUTP and
# OUTN swing against each other, so their tracks are kept apart: EN lies
# between A and B, and row 3 stands 0.5 um clear of cross_g.
set ring_tracks {
    enb 1.5 vb 3.515 tail 5.2 sd1 7.345
    com 8.05 a 8.55 en 9.0 b 9.45 de 9.9
    cross_g 11.35 cross_d 12.09 sd3 12.83
}

# metal3 columns: OUTN and OUTP trunks, the OUTN exit, the hookups of D and E
set ring_cols {xon 0.625 xop 6.975 xexit 5.9 xhook_n 2.0 xhook_p 5.0}

proc draw_stage {name} {
    global ring_sw ring_rows ring_tracks ring_cols dev
    dict with ring_rows {}
    dict with ring_tracks {}
    dict with ring_cols {}
    set sw $ring_sw
    load $name -silent

    # substrate taps, n-well and its tap
    tap_strip psd psc 0 $sw $ys0
    tap_strip psd psc 0 $sw $ys1
    rect nwell 0 10.1 $sw $ytop
    tap_strip nsd nsc 0 $sw $yvdd

    # tails, gate contacts facing
    set xt [expr {$sw / 2.0}]
    put ntail_t $xt $yta ;# xtaila
    put ntail_b $xt $ytb ;# xtailb
    lassign [at ntail_t $xt $yta g] - yga
    lassign [at ntail_b $xt $ytb g] - ygb
    rect m1 [expr {$xt - 0.5}] [expr {$yga - 0.115}] [expr {$xt + 0.5}] [expr {$ygb + 0.115}]
    via1 $xt $vb h h
    hwire m2 $vb 0 $sw 0.3
    lassign [at ntail_t $xt $yta l] xtl
    lassign [at ntail_t $xt $yta r] xtr
    vwire m1 $xtl [expr {$yta + [dict get $dev(ntail_t) dy0]}] [expr {$ytb + [dict get $dev(ntail_b) dy1]}] 0.23
    vwire m1 $xtr [expr {$ys0 + 0.1}] [expr {$ys1 - 0.1}] 0.23
    hwire m2 $enb 0 $sw 0.3

    # row 1
    set xhn 0.79; set xip 2.295; set xen 3.8; set xin 5.305; set xhp 6.81
    put nsw $xhn $y1 ;# xholdn
    put nin $xip $y1 ;# xinp
    put nsw $xen $y1 ;# xenable
    put nin $xin $y1 ;# xinn
    put nsw $xhp $y1 ;# xholdp
    strip_to nsw $xhn $y1 l [expr {$ys1 + 0.1}]
    strip_to nsw $xhp $y1 r [expr {$ys1 + 0.1}]
    lassign [at nsw $xhn $y1 r] xhn_r
    lassign [at nin $xip $y1 l] xip_l
    lassign [at nin $xip $y1 r] xip_r
    lassign [at nsw $xen $y1 l] xen_l
    lassign [at nsw $xen $y1 r] xen_r
    lassign [at nin $xin $y1 l] xin_l
    lassign [at nin $xin $y1 r] xin_r
    lassign [at nsw $xhp $y1 l] xhp_l
    foreach x [list $xhn_r $xip_l $xip_r $xen_l $xen_r $xin_l $xin_r $xhp_l] {
        via1 $x $sd1 v v
    }
    # OUTN, com and OUTP at the strips
    hwire m2 $sd1 [expr {$xon - 0.185}] $xip_l 0.32
    hwire m2 $sd1 $xip_r $xen_l 0.32
    hwire m2 $sd1 $xin_r [expr {$xop + 0.185}] 0.32
    # com over the enable switch
    vwire m2 $xip_r $sd1 $com 0.26
    vwire m2 $xin_l $sd1 $com 0.26
    hwire m2 $com $xip_r $xin_l 0.2
    # tail: enable switch down to the tail drains
    vwire m2 $xen_r $tail $sd1 0.26
    hwire m2 $tail $xtl $xen_r 0.2
    via1 $xtl $tail v h

    # row 1 gates up into the channel
    foreach {k x trk} [list nsw $xhn $de nin $xip $a nsw $xen $en nin $xin $b nsw $xhp $de] {
        lassign [at $k $x $y1 g] - yg
        vwire m1 $x [expr {$yg - 0.115}] $trk 0.23
        via1 $x $trk v h
    }

    # row 2: diode loads on the trunks, gate tied to drain
    set xdn [expr {$xon + [dict get $dev(pdio) xo]}]
    set xdp [expr {$xop - [dict get $dev(pdio) xo]}]
    put pdio $xdn $y2 ;# xdioden
    put pdio $xdp $y2 ;# xdiodep
    set d $dev(pdio)
    set ys2 [expr {$y2 + [dict get $d dym]}]
    set gb [expr {$y2 + [dict get $d gy] - 0.115}]
    set gt [expr {$y2 + [dict get $d gy] + 0.115}]
    rect m1 [expr {$xon - 0.115}] $gb [expr {$xdn - 0.9}] $gt
    vwire m1 $xon $gb [expr {$y2 + [dict get $d dy1]}] 0.23
    rect m1 [expr {$xdp + 0.9}] $gb [expr {$xop + 0.115}] $gt
    vwire m1 $xop $gb [expr {$y2 + [dict get $d dy1]}] 0.23
    lassign [at pdio $xdn $y2 r] xsupn
    lassign [at pdio $xdp $y2 l] xsupp

    # row 3: cross pair on the trunks, supply cuts inside
    set xcn [expr {$xon + [dict get $dev(pcross) xo]}]
    set xcp [expr {$xop - [dict get $dev(pcross) xo]}]
    set xun 2.635; set xup 4.965
    put pcross $xcn $y3 ;# xcrossn
    put pcut $xun $y3 ;# xcutn
    put pcut $xup $y3 ;# xcutp
    put pcross $xcp $y3 ;# xcrossp
    strip_to pcut $xun $y3 r [expr {$yvdd - 0.1}]
    strip_to pcut $xup $y3 l [expr {$yvdd - 0.1}]

    # OUTN and OUTP trunks on metal3, row 1 to row 3
    foreach x [list $xon $xop] {
        via2 $x $sd1 h
        stack $x $ys2 v
        stack $x $sd3 v
        vwire m3 $x $sd1 $sd3 0.42
    }

    # supn and supp: row 3 strips on metal2, down to the diode sources
    lassign [at pcross $xcn $y3 r] xcn_r
    lassign [at pcut $xun $y3 l] xun_l
    lassign [at pcut $xup $y3 r] xup_r
    lassign [at pcross $xcp $y3 l] xcp_l
    foreach x [list $xcn_r $xun_l $xup_r $xcp_l] {
        via1 $x $sd3 v h
    }
    hwire m2 $sd3 $xcn_r [expr {$xsupn + 0.185}] 0.32
    hwire m2 $sd3 [expr {$xsupp - 0.185}] $xcp_l 0.32
    foreach x [list $xsupn $xsupp] {
        stack $x $ys2 v
        via2 $x $sd3 h
        vwire m3 $x $ys2 $sd3 0.42
    }

    # cross pair gates: crossn to OUTP on cross_d; crossp to OUTN on cross_g,
    # which goes on to the right edge as OUTN on track B
    lassign [at pcross $xcn $y3 g] - ygc
    via1 $xcn $ygc h h
    hwire m2 $ygc $xcn $xop 0.2
    via2 $xop $ygc h
    vwire m1 $xcp $cross_g $ygc 0.23
    via1 $xcp $cross_g v h
    hwire m2 $cross_g $xon $xcp 0.2
    via2 $xon $cross_g h
    via2 $xexit $cross_g h
    rect m2 [expr {$xexit - 0.185}] [expr {$cross_g - 0.14}] [expr {$xcp + 0.16}] [expr {$cross_g + 0.14}]
    via2 $xexit $b h
    vwire m3 $xexit $b $cross_g 0.42

    # channel tracks
    hwire m2 $en 0 $sw 0.3
    hwire m2 $a 0 $xip 0.2
    hwire m2 $a $xop $sw 0.2
    via2 $xop $a h
    hwire m2 $b 0 $xin 0.2
    hwire m2 $b $xexit $sw 0.2

    # D and E: hold gates up to the cut gates past the diodes
    set xun_up 3.4; set xup_up 4.2
    hwire m2 $de $xhn $xun_up 0.2
    hwire m2 $de $xup_up $xhp 0.2
    foreach x [list $xun_up $xup_up] xg [list $xun $xup] {
        lassign [at pcut $xg $y3 g] - yg
        via1 $x $de v h
        vwire m1 $x $de [expr {$yg + 0.115}] 0.23
        rect m1 $x [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
    }
    save $name
}

# ---- the ring ---------------------------------------------------------------

# Join a stage's cut and hold gates (track D or E at x) to ENB or VSS.
proc hook {x net} {
    global ring_tracks ring_rows
    dict with ring_tracks {}
    dict with ring_rows {}
    via2 $x $de h
    if {$net eq "ENB"} {
        via2 $x $enb h
        vwire m3 $x $enb $de 0.42
    } else {
        stack $x $ys1 h
        vwire m3 $x $ys1 $de 0.42
    }
}

# Draw a ring of n stages. cuts lists, for each stage, the net of its OUTP-half
# cut and hold gates (the OUTN half takes the other one).
proc draw_ring {name vbname cuts} {
    global ring_sw ring_rows ring_tracks ring_cols dev
    dict with ring_rows {}
    dict with ring_tracks {}
    dict with ring_cols {}
    set sw $ring_sw
    set n [llength $cuts]
    set w [expr {$n * $sw}]
    load $name -silent

    # stages side by side
    for {set i 0} {$i < $n} {incr i} {
        set ox [expr {$i * $sw}]
        place hod_ring_stage $ox 0
        if {[lindex $cuts $i] eq "ENB"} {
            hook [expr {$ox + $xhook_p}] ENB
            hook [expr {$ox + $xhook_n}] VSS
        } else {
            hook [expr {$ox + $xhook_p}] VSS
            hook [expr {$ox + $xhook_n}] ENB
        }
    }

    # enable inverse at the left end (xenbn, xenbp)
    set xi -1.0
    set xl -1.8
    tap_strip psd psc $xl 0 $ys1
    rect nwell [expr {$xl - 0.2}] 10.1 0 $ytop
    rect nwell $w 10.1 [expr {$w + 0.2}] $ytop
    tap_strip nsd nsc $xl 0 $yvdd
    hwire m2 $en $xl 0 0.3
    hwire m2 $enb $xl 0 0.3
    put nsw $xi $y1
    put pcut $xi $y3
    strip_to nsw $xi $y1 l [expr {$ys1 + 0.1}]
    strip_to pcut $xi $y3 l [expr {$yvdd - 0.1}]
    lassign [at nsw $xi $y1 g] - ygn
    lassign [at pcut $xi $y3 g] - ygp
    vwire m1 $xi [expr {$ygn - 0.115}] [expr {$ygp + 0.115}] 0.23
    via1 $xi $en v h
    lassign [at nsw $xi $y1 r] xr
    stack $xr $sd1 v
    stack $xr $sd3 v
    via2 $xr $enb h
    vwire m3 $xr $enb $sd3 0.42

    # crossed link from the last stage back to the first, over the top
    set top_op 14.9; set top_on 16.5
    set xr1 [expr {$w + 0.6}]; set xr2 [expr {$w + 2.0}]
    set xl1 -2.4; set xl2 -3.8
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
    port_label VDD 0 [expr {$yvdd - 0.15}] 1 [expr {$yvdd + 0.15}] metal1 1
    port_label VSS 0 [expr {$ys0 - 0.15}] 1 [expr {$ys0 + 0.15}] metal1 2
    port_label $vbname 0 [expr {$vb - 0.1}] 1 [expr {$vb + 0.1}] metal2 3
    port_label EN [expr {$xl + 0.1}] [expr {$en - 0.1}] [expr {$xl + 0.5}] [expr {$en + 0.1}] metal2 4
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
    set out [start_block $name]
    puts "hod_ring: drawing the devices"
    make_devices
    puts "hod_ring: drawing the stage"
    draw_stage hod_ring_stage
    puts "hod_ring: drawing $name, [llength $cuts] stages"
    draw_ring $name $vbname $cuts
    finish_block hod_ring $name $out
}
