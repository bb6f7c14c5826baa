# Hodtherm device current probes

# A drawn block's extracted netlist numbers its devices afresh and splits them
# into fingers, so a bench names a device by its schematic instance and gets
# the sum of every device of the simulated netlist that has the same model,
# gate, body and drain-source pair, in either order. ngspice gives a MOS
# drain current in its conducting direction whichever terminal is named the
# drain (a diode finger extracted as VSS n1c n1c reads +2.2 nA, as its
# schematic does), so every finger adds.

source [file join [file dirname [info script]] hod_meas.tcl]

namespace eval ::hodprobe {
    namespace export subckt_body subckt_devices drain_current fill_deck
}

# Read one subcircuit of a netlist

# Returns a dict: ports, the subcircuit's port names in lower case, and lines,
# a list with the words of each of its element lines in their own case
# (continuation lines joined, comments and blank lines left out). who names
# the reader in the errors: no readable netlist, the cell defined twice or
# not at all.
proc ::hodprobe::subckt_body {path cell who} {
    set text [::hodmeas::read_text $path netlist $who]
    regsub -all {\n\+} $text { } text
    set cell [string tolower $cell]
    set inside 0
    set found 0
    set ports {}
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {[llength $words] == 0 || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq $cell}]
            if {$inside} {
                if {$found} {
                    error "$who: '$path' defines $cell twice"
                }
                set found 1
                set ports [lmap word [lrange $words 2 end] {string tolower $word}]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend lines $words
        }
    }
    if {!$found} {
        error "$who: '$path' has no subcircuit $cell"
    }
    return [dict create ports $ports lines $lines]
}

# Read the devices of one subcircuit

# Returns a dict from lower-case instance name to {model drain gate source
# body}, for X instances of kit transistors (sky130_fd_pr__[np]fet_*).
proc ::hodprobe::subckt_devices {path cell} {
    set devices [dict create]
    foreach words [dict get [subckt_body $path $cell hodprobe] lines] {
        set words [lmap word $words {string tolower $word}]
        if {[string index [lindex $words 0] 0] ne "x" || [llength $words] < 6} {
            continue
        }
        set model [lindex $words 5]
        if {![regexp {^sky130_fd_pr__[np]fet_} $model]} {
            continue
        }
        dict set devices [lindex $words 0] [concat [list $model] [lrange $words 1 4]]
    }
    return $devices
}

# Drain current of a schematic device in the simulated netlist

# instance is the path in the deck (xgen.xn1c): its last name is looked up in
# the schematic, and the devices that match it in the netlist's copy of cell
# are summed into one ngspice expression.
proc ::hodprobe::drain_current {schematic netlist cell instance} {
    set parts [split [string tolower $instance] .]
    set name [lindex $parts end]
    set prefix [join [lrange $parts 0 end-1] .]
    set reference [subckt_devices $schematic $cell]
    if {![dict exists $reference $name]} {
        error "hodprobe: $cell in '$schematic' has no device $name"
    }
    lassign [dict get $reference $name] model drain gate source body

    set terms {}
    dict for {device terminals} [subckt_devices $netlist $cell] {
        lassign $terminals m d g s b
        if {$m ne $model || $g ne $gate || $b ne $body} {
            continue
        }
        if {($d eq $drain && $s eq $source) || ($d eq $source && $s eq $drain)} {
            lappend terms "@m.$prefix.$device.m$model\[id\]"
        }
    }
    if {[llength $terms] == 0} {
        error "hodprobe: no device of '$netlist' matches $name of $cell ($model $drain $gate $source $body)"
    }
    return "([join $terms +])"
}

# Find the cell of an instance in a schematic

# Returns the cell that instance (an X line of cell in schematic) stands for:
# the last word of its line.
proc ::hodprobe::instance_cell {schematic cell instance} {
    set instance [string tolower $instance]
    set found {}
    foreach words [dict get [subckt_body $schematic $cell hodprobe] lines] {
        if {[string tolower [lindex $words 0]] eq $instance} {
            if {$found ne ""} {
                error "hodprobe: $cell in '$schematic' has two instances $instance"
            }
            set found [string tolower [lindex $words end]]
        }
    }
    if {$found eq ""} {
        error "hodprobe: $cell in '$schematic' has no instance $instance"
    }
    return $found
}

# Fill a deck's probes

# Replaces each @ID(path)@ with the drain current expression and each
# @SAVE(path)@ with the vectors that it sums. cells maps an instance at the
# deck's top (xgen) to its cell and schematic file. A path may pass through
# levels (xcore.xgen.xn1c): each level's cell is read from the schematic of
# the level above, and its schematic is CELL.spice beside that one.
proc ::hodprobe::fill_deck {text netlist cells} {
    set result {}
    set rest $text
    while {[regexp -indices {@(ID|SAVE)\(([A-Za-z0-9_.]+)\)@} $rest whole kind path]} {
        append result [string range $rest 0 [expr {[lindex $whole 0] - 1}]]
        set kind [string range $rest {*}$kind]
        set path [string range $rest {*}$path]
        set top [lindex [split [string tolower $path] .] 0]
        if {![dict exists $cells $top]} {
            error "hodprobe: no cell is given for instance $top of $path"
        }
        lassign [dict get $cells $top] cell schematic
        foreach level [lrange [split [string tolower $path] .] 1 end-1] {
            set cell [instance_cell $schematic $cell $level]
            set schematic [file join [file dirname $schematic] $cell.spice]
        }
        set expression [drain_current $schematic $netlist $cell $path]
        if {$kind eq "SAVE"} {
            set expression [join [split [string trim $expression ()] +] " "]
        }
        append result $expression
        set rest [string range $rest [expr {[lindex $whole 1] + 1}] end]
    }
    append result $rest
    return $result
}
