# Drawing helpers for the Magic layouts

# Wires, vias, kit device cells and tap strips, in um. A layout sources this
# file, sets prefix to its cell names' prefix, and keeps its device
# dictionaries in the array dev.

# ---- wires and vias ---------------------------------------------------------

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

# Draw one kit transistor in a cell of its own and return where its strips
# and gate contact lie, from the cell's origin.
proc device {name gen params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    if {[string match *nfet* $gen]} {
        lassign {ndc ndiff} dc df
    } else {
        lassign {pdc pdiff} dc df
    }
    lassign [layer_bbox $dc] cx0 - cx1 -
    lassign [layer_bbox $df] - dy0 - dy1
    lassign [layer_bbox pc] gx0 gy0 gx1 gy1
    select top cell
    lassign [lmap v [box values] {expr {$v * 0.005}}] bx0 - bx1 -
    select clear
    save $name
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    return [dict create \
        xc [expr {($cx0 + $cx1) / 2.0}] xo [expr {($cx1 - $cx0) / 2.0 - 0.085}] \
        dy0 $dy0 dy1 $dy1 dym [expr {($dy0 + $dy1) / 2.0}] \
        gy [expr {($gy0 + $gy1) / 2.0}] nf $nf bx0 $bx0 bx1 $bx1]
}

# x of strip i (0 to nf, left to right) of a device placed by its centre
proc strip_x {kind cx i} {
    global dev
    set d $dev($kind)
    set xo [dict get $d xo]
    return [expr {$cx - $xo + $i * 2.0 * $xo / [dict get $d nf]}]
}

# x of the gate contact: the middle finger's, since a finger's contacts
# don't reach across the strips between fingers
proc gate_x {kind cx} {
    global dev
    set k [expr {([dict get $dev($kind) nf] - 1) / 2}]
    return [expr {([strip_x $kind $cx $k] + [strip_x $kind $cx [expr {$k + 1}]]) / 2.0}]
}

# metal1 bar joining the gate contacts of every finger
proc gate_bar {kind cx cy} {
    global dev
    set d $dev($kind)
    set nf [dict get $d nf]
    if {$nf < 2} {
        return
    }
    set pitch [expr {2.0 * [dict get $d xo] / $nf}]
    set y [expr {$cy + [dict get $d gy]}]
    hwire m1 $y [expr {[strip_x $kind $cx 0] + $pitch / 2.0}] [expr {[strip_x $kind $cx $nf] - $pitch / 2.0}] 0.23
}

# width of a device cell
proc device_width {kind} {
    global dev
    return [expr {[dict get $dev($kind) bx1] - [dict get $dev($kind) bx0]}]
}

# place a device cell with its origin at x, y
proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}

# Devices are placed by their centre. at gives a terminal: l or r strip at its
# middle, g the gate contact.
proc put {kind x y} {
    global dev prefix
    set d $dev($kind)
    place ${prefix}_$kind [expr {$x - [dict get $d xc]}] $y
}

proc at {kind cx cy term} {
    global dev
    set d $dev($kind)
    switch $term {
        l {return [list [expr {$cx - [dict get $d xo]}] [expr {$cy + [dict get $d dym]}]]}
        r {return [list [expr {$cx + [dict get $d xo]}] [expr {$cy + [dict get $d dym]}]]}
        g {return [list $cx [expr {$cy + [dict get $d gy]}]]}
    }
}

# strip of a device stretched on metal1 to a rail at y
proc strip_to {kind cx cy side y} {
    global dev
    set d $dev($kind)
    lassign [at $kind $cx $cy $side] x
    if {$y < $cy} {
        vwire m1 $x $y [expr {$cy + [dict get $d dy0]}] 0.23
    } else {
        vwire m1 $x [expr {$cy + [dict get $d dy1]}] $y 0.23
    }
}

# substrate (psd) or n-well (nsd) tap strip with its metal1 rail
# (metal 0: local interconnect only, so that metal1 wires may cross it)
proc tap_strip {diff contact x0 x1 y {metal 1}} {
    rect $diff $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    rect li $x0 [expr {$y - 0.165}] $x1 [expr {$y + 0.165}]
    rect $contact [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    if {$metal} {
        rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
        rect m1 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    }
}

# upright tap strip with its metal1, from y0 to y1
proc tap_column {diff contact x y0 y1} {
    rect $diff [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    rect li [expr {$x - 0.165}] $y0 [expr {$x + 0.165}] $y1
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    rect m1 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

proc port_label {name x0 y0 x1 y1 layer index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# ---- work folder and output -------------------------------------------------

# Empty the block's work folder under build/layout, move into it and set the
# internal snap; return the output folder build/layout
proc start_block {name} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set out [file join $root build layout]
    set work [file join $out $name.work]
    file mkdir $work
    foreach f [glob -nocomplain -directory $work *.mag] {file delete $f}
    cd $work
    snap internal
    return $out
}

# Run Magic's DRC on the top cell and write out/name.gds only when it finds
# nothing; every line printed begins with the tag, the first three places of
# each rule broken are printed in um
proc finish_block {tag name out} {
    select top cell
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "$tag: Magic DRC of $name: $errors errors"
    if {$errors != 0} {
        foreach {why boxes} [drc listall why] {
            puts "$tag: error: [llength $boxes] x $why"
            foreach b [lrange $boxes 0 2] {
                puts "$tag:   at [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
            }
        }
        return
    }
    gds write [file join $out $name.gds]
    puts "$tag: wrote [file join $out $name.gds]"
}
