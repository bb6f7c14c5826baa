# Hodtherm probed deck

# Runs a plain deck whose device currents are named by schematic instance
# (@ID(xgen.xn1c)@, @SAVE(xgen.xn1c)@), so that the same deck reads a drawn
# block's extracted netlist. Cells missing from the sign-off netlist come from
# their schematics. Usage: tclsh benches/probed.tcl DECK [POST ARGS...]; the
# post script gets the ngspice log as its first argument.
source [file join [file dirname [info script]] trimsearch.tcl]
source [file join [file dirname [info script]] .. lib hod_probe.tcl]

proc probed_main {argv} {
    set root $::trimsearch_root
    if {[llength $argv] < 1} {
        error "probed: usage: probed.tcl DECK \[POST ARGS...\]"
    }
    set post [lrange $argv 1 end]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "probed: $name is not set"
        }
    }
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set dir [file normalize $::env(SIGNOFF_DIR)]

    # Read the deck and its cells
    set path [file join $root [lindex $argv 0]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cells [dict create]
    set used {}
    foreach {line instance cell} [regexp -all -inline -line -nocase {^\s*(x\S+)\s.*\s(hod_[a-z0-9_]+)\s*$} $text] {
        set schematic [file join $root spice $cell.spice]
        if {![file readable $schematic]} {
            error "probed: no schematic for $cell of $instance"
        }
        dict set cells [string tolower $instance] [list $cell $schematic]
        if {$cell ni $used} {
            lappend used $cell
        }
    }

    # Kit cells that the deck uses and the netlist lacks come from the kit
    set kit_used {}
    foreach {line cell} [regexp -all -inline -line -nocase {^\s*x\S+\s.*\s(sky130_fd_sc_hd__[a-z0-9_]+)\s*$} $text] {
        if {[string tolower $cell] ni $kit_used} {
            lappend kit_used [string tolower $cell]
        }
    }
    set kit_missing [::trimsearch::missing_cells $netlist $kit_used]

    # Fill the probes and put the corner, the netlist and missing cells after the title
    set text [::hodprobe::fill_deck $text $netlist $cells]
    set text [string map [list @ROOT@ $root] $text]
    set includes [list ".include [file normalize $::env(SIGNOFF_HEADER)]" ".include $netlist"]
    foreach cell [::trimsearch::missing_cells $netlist $used] {
        lappend includes ".include [file join $root spice $cell.spice]"
    }
    if {[llength $kit_missing] > 0} {
        foreach name {PDK_ROOT} {
            if {![info exists ::env($name)]} {
                error "probed: $name is not set, and the deck needs [join $kit_missing {, }] from the kit"
            }
        }
        set kit_file [file join $dir kit_cells.spice]
        set channel [open $kit_file w]
        puts $channel "* Kit cells that the sign-off netlist lacks"
        puts -nonewline $channel [::trimsearch::kit_subckts \
            [file join $::env(PDK_ROOT) $::trimsearch::kit_relative] $kit_missing]
        close $channel
        lappend includes ".include $kit_file"
    }
    set first [string first \n $text]
    set deck "[string range $text 0 $first][join $includes \n]\n[string range $text [expr {$first + 1}] end]"
    set channel [open [file join $dir probed.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # Run ngspice
    set log [file join $dir probed.log]
    puts "probed: running [lindex $argv 0]"
    flush stdout
    # in the run folder, where the deck writes its tables
    set status 0
    set here [pwd]
    cd $dir
    set failed [catch {exec -ignorestderr ngspice -b [file join $dir probed.sp] >& $log} message options]
    cd $here
    if {$failed} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "probed: could not run ngspice: $message"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    set channel [open $log r]
    puts -nonewline [read $channel]
    close $channel
    if {$status != 0} {
        error "probed: ngspice exited with status $status, see $log"
    }
    set failure [::trimsearch::log_failure $log]
    if {$failure ne ""} {
        error "probed: ngspice failed ($failure), see $log"
    }

    # Run the post script on the log
    if {[llength $post] > 0} {
        set command [list {*}$post $log]
        if {[catch {exec -ignorestderr {*}$command} output]} {
            error "probed: post script failed: $output"
        }
        puts $output
    }
}

if {[catch {probed_main $argv} message]} {
    puts stderr $message
    exit 1
}
