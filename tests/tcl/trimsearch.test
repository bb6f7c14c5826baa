# Trim search bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches trimsearch.tcl]

# Keep scratch files out of the project
set temporary [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trimsearch_test_[pid]]
file mkdir $temporary
configure -tmpdir $temporary
set scratch [makeDirectory scratch]

# Build a conversion table

# Fast clock 1 us, slow clock 25 us, so N=8 gives 200 counts. The code and
# ovf settle 0.1 us before ready rises at 430 us, and the table ends about
# 2 us after ready, as the deck's does. Every signal is piecewise linear with 1 ns
# edges, and the table holds only the union of their corners.
set table_source {
    proc clock_corners {period stop high} {
        set corners {}
        for {set rise 0.0} {$rise + $period < $stop} {set rise [expr {$rise + $period}]} {
            set fall [expr {$rise + $period / 2}]
            lappend corners $rise 0.0 [expr {$rise + 1e-9}] $high \
                $fall $high [expr {$fall + 1e-9}] 0.0
        }
        return $corners
    }

    proc step_corners {at from to} {
        list $at $from [expr {$at + 1e-9}] $to
    }

    # Sample corners (time value ...) at sorted times
    proc sample {corners times} {
        set count [expr {[llength $corners] / 2}]
        set index 0
        set values {}
        foreach time $times {
            while {$index < $count && [lindex $corners [expr {2 * $index}]] < $time} {
                incr index
            }
            if {$index == $count} {
                lappend values [lindex $corners end]
                continue
            }
            set corner_time [lindex $corners [expr {2 * $index}]]
            set corner_value [lindex $corners [expr {2 * $index + 1}]]
            if {$index == 0 || $corner_time == $time} {
                lappend values $corner_value
                continue
            }
            set before_time [lindex $corners [expr {2 * $index - 2}]]
            set before_value [lindex $corners [expr {2 * $index - 1}]]
            lappend values [expr {$before_value + ($corner_value - $before_value)
                * ($time - $before_time) / ($corner_time - $before_time)}]
        }
        return $values
    }

    # Options: code, ovf, high (the logic level), drop (columns left out)
    # and garble (a stray field on row 100).
    proc write_table {path args} {
        set options [dict merge {code 200 ovf 0 high 1.8 drop {} garble 0 i1_end 2e-9} $args]
        set high [dict get $options high]
        set stop 432.5e-6
        set settle 429.9e-6
        set signals [dict create \
            clk_fast [clock_corners 1e-6 $stop $high] \
            clk_slow [clock_corners 25e-6 $stop $high] \
            ready [step_corners 430e-6 0.0 $high] \
            i1 [list 0.0 2e-9 $stop [dict get $options i1_end]] \
            i2 [list 0.0 15e-9 $stop 15e-9]]
        for {set bit 0} {$bit < 14} {incr bit} {
            set level [expr {([dict get $options code] >> $bit) & 1 ? $high : 0.0}]
            dict set signals code$bit [step_corners $settle 0.0 $level]
        }
        dict set signals ovf [step_corners $settle 0.0 [expr {[dict get $options ovf] ? $high : 0.0}]]
        foreach name [dict get $options drop] {
            dict unset signals $name
        }

        set times [list 0.0 $stop]
        dict for {name corners} $signals {
            foreach {time value} $corners {
                lappend times $time
            }
        }
        set times [lsort -real -unique $times]

        set columns [dict create]
        dict for {name corners} $signals {
            dict set columns $name [sample $corners $times]
        }

        set channel [open $path w]
        puts $channel " time [join [dict keys $signals] { }]"
        set row 0
        foreach time $times {
            set line [format " %.12e" $time]
            dict for {name values} $columns {
                append line [format "  %.10e" [lindex $values $row]]
            }
            incr row
            if {[dict get $options garble] && $row == 100} {
                append line "  x1.2"
            }
            puts $channel $line
        }
        close $channel
    }
}
eval $table_source

# Build a stand-in simulator

# Runs as 'tclsh fake.tcl MODE -b conversion.sp' in the word's folder. It
# reads the trim word from the deck and writes a table whose code is
# 180 + 2 x word, so the target 200 falls at word 10. A mode ending in _at_W
# acts so at word W only (any word held before a change included), and is
# good elsewhere.
set fake [makeFile [string map [list @TABLE_SOURCE@ $table_source] {
    @TABLE_SOURCE@
    lassign $argv mode flag deck
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param word=(\d+) from=(\d+) } $text -> word from]} {
        puts "no word in $deck"
        exit 3
    }
    if {[regexp {^(.*)_at_(\d+)$} $mode -> kind at]} {
        set mode [expr {$word == $at || $from == $at ? $kind : "good"}]
    }
    switch -- $mode {
        good {
            puts "Doing analysis at TEMP = 10.000000"
            puts "tran simulation interrupted"
            write_table conversion.txt code [expr {180 + 2 * $word}]
        }
        settle_high - settle_low {
            # The conversion after a word change reads 3 counts high or 2 low
            set offset [expr {$from == $word ? 0 : ($mode eq "settle_high" ? 3 : -2)}]
            write_table conversion.txt code [expr {180 + 2 * $word + $offset}]
        }
        count {
            # Count the runs in flight: each marks itself in ../active for
            # 400 ms and writes the most it saw to peak.txt
            set active [file join .. active]
            file mkdir $active
            set mark [file join $active [file tail [pwd]]]
            close [open $mark w]
            set peak 0
            for {set look 0} {$look < 8} {incr look} {
                set peak [expr {max($peak, [llength [glob -nocomplain -directory $active *]])}]
                after 50
            }
            file delete $mark
            set channel [open peak.txt w]
            puts $channel $peak
            close $channel
            write_table conversion.txt code [expr {180 + 2 * $word}]
        }
        hang {
            after 5000
        }
        crash {
            puts "ERROR: fatal error in ngspice, exit(1)"
            exit 1
        }
        step {
            puts "doAnalyses: TRAN:  Timestep too small; time = 1.2e-04, timestep = 1.25e-22: trouble with node \"xdut.x1\""
            puts "tran simulation(s) aborted"
            write_table conversion.txt code 200
        }
        silent {
        }
        overflow {
            write_table conversion.txt code 16383 ovf 1
        }
        drift {
            write_table conversion.txt code 200 i1_end 2.1e-9
        }
        fallback {
            puts "Transient op started"
            write_table conversion.txt code 200
        }
        dead - early {
            # Both rings dead: every column low until the deck's stop, or
            # until half of it for a run that ended early
            regexp -line {^tran 10n (\S+)$} $text -> stop
            if {$mode eq "early"} {
                set stop [expr {$stop / 2}]
            }
            set channel [open conversion.txt w]
            set names {clk_fast clk_slow ready}
            for {set bit 0} {$bit < 14} {incr bit} {
                lappend names code$bit
            }
            lappend names ovf
            puts $channel " time [join $names { }]"
            foreach time [list 0.0 $stop] {
                puts $channel [format " %.12e%s" $time [string repeat "  0.0" [llength $names]]]
            }
            close $channel
        }
    }
}] fake_ngspice.tcl $scratch]

# Point the bench at scratch files
proc use_fake {mode {limit 60}} {
    global scratch fake
    set ::trimsearch::dir $scratch
    set ::env(SIGNOFF_TEMP) 10
    set ::trimsearch::header [file join $scratch header.spice]
    set ::trimsearch::netlist [file join $scratch cells.spice]
    set ::trimsearch::kit_file [file join $scratch kit_cells.spice]
    set ::trimsearch::vdd 1.8
    set ::trimsearch::time_limit $limit
    set ::trimsearch::probes [dict create i1 (@m.i1) i2 (@m.i2) save {@m.i1 @m.i2}]
    set ::trimsearch::simulator [list [info nameofexecutable] $fake $mode]
    set ::trimsearch::errors {}
}

# Read a conversion

test reading-known "a table of 200 counts reads as code 200, ovf 0, status ok" -body {
    set path [file join $scratch known.txt]
    write_table $path
    set reading [::trimsearch::reading $path 12 8 1.8]
    list [dict get $reading code] [dict get $reading ovf] [dict get $reading word] \
        [dict get $reading n] [dict get $reading status] \
        [format %.2f [dict get $::trimsearch::judged expected]]
} -result {200 0 12 8 ok 200.00}

test reading-odd-code "an odd code reads with its bits in order" -body {
    set path [file join $scratch odd.txt]
    write_table $path code 201
    dict get [::trimsearch::reading $path 3 8 1.8] code
} -result 201

test reading-overflow "ovf high at ready reads as ovf 1, which the search refuses" -body {
    set path [file join $scratch overflow.txt]
    write_table $path code 16383 ovf 1
    set reading [::trimsearch::reading $path 5 8 1.8]
    list [dict get $reading ovf] \
        [catch {::hodtrim::take_reading [list apply {{reading word n} {set reading}} $reading] 5 8} message] \
        $message
} -result {1 1 {hodtrim: overflowed reading at word 5}}

test reading-low-supply "logic levels follow the supply, not 1.8 V" -body {
    set path [file join $scratch low.txt]
    write_table $path high 1.6
    dict get [::trimsearch::reading $path 0 8 1.62] code
} -result 200

test reading-no-ovf "a table without ovf fails" -body {
    set path [file join $scratch no_ovf.txt]
    write_table $path drop ovf
    ::trimsearch::reading $path 0 8 1.8
} -returnCodes error -match glob -result {*column ovf is missing*}

test reading-no-code-bit "a table without a code bit fails" -body {
    set path [file join $scratch no_bit.txt]
    write_table $path drop code3
    ::trimsearch::reading $path 0 8 1.8
} -returnCodes error -match glob -result {*column code3 is missing*}

test reading-garbled "a garbled row fails" -body {
    set path [file join $scratch garbled.txt]
    write_table $path garble 1
    ::trimsearch::reading $path 0 8 1.8
} -returnCodes error -match glob -result {*line 101 has 22 fields*}

test reading-missing "a missing table fails" -body {
    ::trimsearch::reading [file join $scratch no_such_table.txt] 0 8 1.8
} -returnCodes error -match glob -result {*no readable table*}

# Check the netlist's cells

test cells-missing-known "missing cells are listed in the asked order, whatever the case" -body {
    set path [makeFile ".SUBCKT HOD_TRIM VDD VSS\n.ends\n  .subckt hod_gen VDD VSS VR X1 X2\n.ends\n* .subckt hod_ring2 in a comment\n" cells_two.spice $scratch]
    ::trimsearch::missing_cells $path {hod_gen hod_trim hod_ring2 sky130_fd_sc_hd__inv_1}
} -result {hod_ring2 sky130_fd_sc_hd__inv_1}

test cells-none-missing "a netlist with every cell lacks none" -body {
    set path [makeFile ".subckt a x\n.ends\n.subckt b y\n.ends\n" cells_all.spice $scratch]
    ::trimsearch::missing_cells $path {b a}
} -result {}

test cells-no-netlist "a missing netlist fails" -body {
    ::trimsearch::missing_cells [file join $scratch no_such.spice] {hod_gen}
} -returnCodes error -match glob -result {*no readable netlist*}

# Take cells from a kit library

set kit_text "* kit\n.subckt cell_a A Y\nX0 Y A 0 0 nfet w=1\n.ends\n\n.subckt cell_b A Y\nX0 Y A 1 1 pfet w=2\n.ends\n"

test kit-known "each asked cell comes out whole, in the asked order" -body {
    set path [makeFile $kit_text kit_good.spice $scratch]
    ::trimsearch::kit_subckts $path {cell_b cell_a}
} -result ".subckt cell_b A Y\nX0 Y A 1 1 pfet w=2\n.ends\n.subckt cell_a A Y\nX0 Y A 0 0 nfet w=1\n.ends\n"

test kit-absent-cell "a cell the kit lacks fails" -body {
    set path [makeFile $kit_text kit_good.spice $scratch]
    ::trimsearch::kit_subckts $path {cell_c}
} -returnCodes error -match glob -result {*has no subcircuit cell_c*}

test kit-no-ends "a cell without .ends fails" -body {
    set path [makeFile ".subckt cell_a A Y\nX0 Y A 0 0 nfet w=1\n.subckt cell_b A Y\n.ends\n" kit_open.spice $scratch]
    ::trimsearch::kit_subckts $path {cell_a}
} -returnCodes error -match glob -result {*cell_a*has no .ends*}

test kit-no-file "a missing kit library fails" -body {
    ::trimsearch::kit_subckts [file join $scratch no_kit.spice] {cell_a}
} -returnCodes error -match glob -result {*no readable kit library*}

test kit-real-cells "the installed kit gives both cells on kit devices" -body {
    set path [file join $env(PDK_ROOT) $::trimsearch::kit_relative]
    set text [::trimsearch::kit_subckts $path $::trimsearch::kit_cells]
    list [regexp -all -line {^\.subckt } $text] [regexp -all -line {^\.ends} $text] \
        [regexp -all {sky130_fd_pr__} $text]
} -result {2 2 6}

# Fill the deck

test fill-known "every placeholder is replaced" -body {
    ::trimsearch::fill "* at @WORD@\n.param word=@WORD@ n=@N@\n" {WORD 17 N 8}
} -result "* at 17\n.param word=17 n=8\n"

test fill-left "a placeholder left over fails" -body {
    ::trimsearch::fill ".include @HEADER@\n.param word=@WORD@\n" {WORD 3}
} -returnCodes error -match glob -result {*@HEADER@ was not filled*}

test fill-unknown "a key the template lacks fails" -body {
    ::trimsearch::fill ".param word=@WORD@\n" {WORD 3 TABEL x}
} -returnCodes error -match glob -result {*has no @TABEL@*}

test fill-deck "the bench's template fills completely" -body {
    set channel [open $::trimsearch::template r]
    set text [read $channel]
    close $channel
    set deck [::trimsearch::fill $text [dict create HEADER h.spice NETLIST c.spice \
        KIT_CELLS k.spice ROOT /project WORD 21 FROM 21 CHANGE 1e-6 NSEL 0 START 2e-6 STOP 3e-3 \
        TABLE t.txt TEMP 10 RELEASE 1e-6 BRANCH_ONE (@m.a) BRANCH_TWO (@m.b) CURRENTS {@m.a @m.b}]]
    list [regexp -line {^\.param word=21 from=21 tchange=1e-6 nsel=0 tstart=2e-6 trelease=1e-6$} $deck] [regexp -line {^set temp = 10$} $deck] \
        [regexp -line {^\.include h.spice$} $deck] [regexp -line {^tran 10n 3e-3$} $deck] \
        [regexp {sim_args=\["/project/build/ctrl/hod_ctrl.vvp"\]} $deck]
} -result {1 1 1 1 1}

# Read ngspice logs

test log-clean "a log with the deck's own stops passes" -body {
    set path [makeFile "Doing analysis at TEMP = 10.000000\n19: condition met: stop  when v(ready) > 1.2\ntran simulation interrupted\nsimulation interrupted\nNote: Simulation executed from .control section\n" log_clean.txt $scratch]
    ::trimsearch::log_failure $path
} -result {}

test log-error "an error line is returned" -body {
    set path [makeFile "Circuit: * x\nError: unknown subckt: x1 a 0 nosuch\n" log_error.txt $scratch]
    ::trimsearch::log_failure $path
} -result {Error: unknown subckt: x1 a 0 nosuch}

test log-step "a transient that stopped on its time step fails" -body {
    set path [makeFile "doAnalyses: TRAN:  Timestep too small; time = 1e-4\n" log_step.txt $scratch]
    ::trimsearch::log_failure $path
} -result {doAnalyses: TRAN:  Timestep too small; time = 1e-4}

test log-missing "a missing log fails" -body {
    ::trimsearch::log_failure [file join $scratch no_log.txt]
} -match glob -result {no readable log*}

# Number the status

test status-numbers "each search status has its own sign" -body {
    lmap status {in_range saturated_high saturated_low} {::trimsearch::status_number $status}
} -result {0 1 -1}

test status-unknown "an unknown status fails" -body {
    ::trimsearch::status_number saturated
} -returnCodes error -match glob -result {*unknown search status*}

# Run the converter

test convert-known "a run at word 7 writes its deck and reads code 194" -body {
    use_fake good
    set reading [::trimsearch::convert 7 8]
    set channel [open [file join $scratch word_7 conversion.sp] r]
    set deck [read $channel]
    close $channel
    list [dict get $reading code] [dict get $reading word] [dict get $reading status] \
        [regexp -line {^\.param word=7 from=7 tchange=1e-6 nsel=0 } $deck]
} -result {194 7 ok 1}

test convert-change "a run after a word change holds the old word until the change and starts the settle time later" -setup {
    # the fake converter's table holds enough slow edges for a start near 200 us
    set kept $::hodtrim::settle_us
    set ::hodtrim::settle_us 150
} -cleanup {
    set ::hodtrim::settle_us $kept
} -body {
    use_fake good
    set reading [::trimsearch::convert 0 8 {} 31 60e-6]
    set channel [open [file join $scratch word_0_from_31 conversion.sp] r]
    set deck [read $channel]
    close $channel
    set begin [expr {60e-6 + $::hodtrim::settle_us * 1e-6}]
    list [dict get $reading word] [regexp -line {^\.param word=0 from=31 tchange=60e-6 nsel=0 } $deck] \
        [regexp -line "tstart=$begin trelease=1e-6\$" $deck]
} -result {0 1 1}

test convert-change-bad-word "a word change from a word out of range is refused" -body {
    use_fake good
    ::trimsearch::convert 0 8 {} 32 60e-6
} -returnCodes error -match glob -result {*trim word '32' is not 0 to 31*}

test convert-change-bad-time "a word change before the logic's reset is released is refused" -body {
    use_fake good
    ::trimsearch::convert 0 8 {} 31 0.5e-6
} -returnCodes error -match glob -result {*is not a time after the reset's release*}

test convert-stale "a table left by an earlier run is never judged" -body {
    use_fake silent
    file mkdir [file join $scratch word_9]
    write_table [file join $scratch word_9 conversion.txt]
    ::trimsearch::convert 9 8
} -returnCodes error -match glob -result {*no reading at word 9*no readable table*}

test convert-timeout "listed miss (the search now reads word 0 first, so it stops at word 0, not 16; round-search-timeout stops a round at its hung word): a hung run returns a timed-out reading, which the search refuses" -body {
    use_fake hang 1
    set reading [::trimsearch::convert 4 8]
    list [dict get $reading status] \
        [catch {::hodtrim::search ::trimsearch::convert} message] $message
} -result {timeout 1 {hodtrim: converter timed out at word 16}}

test convert-stop "a run stops at the host's time-out after start" -body {
    use_fake good
    ::trimsearch::convert 6 8
    set channel [open [file join $scratch word_6 conversion.sp] r]
    set deck [read $channel]
    close $channel
    regexp -line {^tran 10n (\S+)$} $deck -> stop
    list [expr {abs($stop - (2e-6 + [::hodtrim::timeout_us 8] * 1e-6)) < 1e-12}] \
        [expr {$stop > 2e-6 + 23 * $::hodtrim::slow_period_max_us * 1e-6}]
} -result {1 1}

test convert-dead "listed miss (the search now reads word 0 first, so it stops at word 0, not 16): a conversion with no ready by the time-out returns a timed-out reading" -body {
    use_fake dead
    set reading [::trimsearch::convert 4 8]
    list $reading [catch {::hodtrim::search ::trimsearch::convert} message] $message
} -result {{word 4 n 8 status timeout} 1 {hodtrim: converter timed out at word 16}}

test convert-early "a run that ends before the time-out without ready fails" -body {
    use_fake early
    ::trimsearch::convert 4 8
} -returnCodes error -match glob -result {*no reading at word 4: hodconv: ready never rose*}

test convert-crash "a run that exits non-zero fails" -body {
    use_fake crash
    ::trimsearch::convert 4 8
} -returnCodes error -match glob -result {*exited with status 1 at word 4*}

test convert-step "a run whose log shows an aborted transient fails" -body {
    use_fake step
    ::trimsearch::convert 4 8
} -returnCodes error -match glob -result {*failed at word 4 (doAnalyses: TRAN:  Timestep too small*}

test convert-no-table "a run that writes no table fails" -body {
    use_fake silent
    ::trimsearch::convert 4 8
} -returnCodes error -match glob -result {*no reading at word 4*}

test convert-drift "a run whose I1 moved 5% from its operating point is refused" -body {
    use_fake drift
    ::trimsearch::convert 4 8
} -returnCodes error -match glob -result {*no reading at word 4: hodlive: i1 moved 5.000% *not start from the live state*}

test convert-fallback "a run whose operating point fell back to a transient one is refused" -body {
    use_fake fallback
    ::trimsearch::convert 4 8
} -returnCodes error -match glob -result {*no reading at word 4: hodlive: the operating point fell back*}

test convert-other-n "only N=8 is converted" -body {
    use_fake good
    ::trimsearch::convert 4 16
} -returnCodes error -match glob -result {*N=8 only*}

test convert-bad-word "a word outside 0 to 31 fails" -body {
    use_fake good
    ::trimsearch::convert 32 8
} -returnCodes error -match glob -result {*not 0 to 31*}

# Search through the converter

# The clocks give 200 counts at every word, so the largest code error is
# that of word 16 (212 counts), not that of the last conversion.
test search-known "listed miss (the search now reads word 31, whose code 242 is 42 counts from the clocks' 200, so the largest code error is 42, not 12; word, code and error still hold): the search finds word 10 for target 200 on code 180 + 2 x word" -body {
    use_fake good
    set result [::hodtrim::search ::trimsearch::convert -target 200]
    list [dict get $result word] [dict get $result code] [dict get $result error_counts] \
        [::trimsearch::status_number [dict get $result status]] \
        [expr {[llength [dict get $result readings]] <= 12}] \
        [format %.2f [tcl::mathfunc::max {*}$::trimsearch::errors]]
} -result {10 200 0 0 1 12.00}

test search-overflow "listed miss (the search now reads word 0 first, so it stops at word 0, not 16; round-search-overflow stops the first round at its overflowed word): an overflowed conversion stops the search" -body {
    use_fake overflow
    ::hodtrim::search ::trimsearch::convert
} -returnCodes error -match glob -result {*overflowed reading at word 16*}

# Run the conversions side by side

# The fake's table holds slow edges from about 200 us on, so the settle case
# changes the word at 40 us and waits 150 us, as convert-change does.
proc short_settle {} {
    set ::kept_settle [list $::hodtrim::settle_us $::trimsearch::settle_change]
    set ::hodtrim::settle_us 150
    set ::trimsearch::settle_change 60e-6
}
proc restore_settle {} {
    lassign $::kept_settle ::hodtrim::settle_us ::trimsearch::settle_change
}

proc peaks {words} {
    lmap word $words {
        set channel [open [file join $::scratch word_$word peak.txt] r]
        set peak [string trim [read $channel]]
        close $channel
        set peak
    }
}

test batch-order "a batch returns one reading a word, in the order asked" -body {
    use_fake good
    set readings [::trimsearch::convert_batch {7 3 12} 8]
    lmap reading $readings {list [dict get $reading word] [dict get $reading code] [dict get $reading status]}
} -result {{7 194 ok} {3 186 ok} {12 204 ok}}

test batch-side-by-side "three runs of a batch are in flight together" -setup {
    file delete -force [file join $scratch active]
} -body {
    use_fake count
    ::trimsearch::convert_batch {1 2 3} 8
    tcl::mathfunc::max {*}[peaks {1 2 3}]
} -result 3

test batch-cap "no more than the set number of runs are in flight, and every run ends" -setup {
    file delete -force [file join $scratch active]
    set kept $::trimsearch::parallel
    set ::trimsearch::parallel 2
} -cleanup {
    set ::trimsearch::parallel $kept
} -body {
    use_fake count
    set readings [::trimsearch::convert_batch {4 5 6 7 8} 8]
    list [tcl::mathfunc::max {*}[peaks {4 5 6 7 8}]] \
        [lmap reading $readings {dict get $reading code}]
} -result {2 {188 190 192 194 196}}

test batch-crash "a crashed run in a batch fails, naming its word" -body {
    use_fake crash_at_5
    ::trimsearch::convert_batch {4 5 6} 8
} -returnCodes error -match glob -result {*exited with status 1 at word 5,*}

test batch-timeout "a hung run in a batch returns a timed-out reading for its word alone" -body {
    use_fake hang_at_6 1
    set readings [::trimsearch::convert_batch {5 6} 8]
    list [dict get [lindex $readings 0] status] [lindex $readings 1]
} -result {ok {word 6 n 8 status timeout}}

test batch-no-table "a run that writes no table in a batch fails" -body {
    use_fake silent_at_3
    ::trimsearch::convert_batch {2 3} 8
} -returnCodes error -match glob -result {*no reading at word 3: *no readable table*}

test batch-extra-job "a job given beside the words runs with them and its reading comes last" -setup short_settle -cleanup restore_settle -body {
    use_fake settle_high
    set readings [::trimsearch::convert_batch {0 31} 8 [list [::trimsearch::prepare 0 8 {} 31 60e-6]]]
    lmap reading $readings {list [dict get $reading word] [dict get $reading code]}
} -result {{0 180} {31 242} {0 183}}

test batch-no-simulator "a simulator that is not there fails every conversion" -body {
    use_fake good
    set ::trimsearch::simulator [list [file join $scratch no_such_ngspice]]
    ::trimsearch::convert_batch {2 3} 8
} -returnCodes error -match glob -result {*exited with status 127 at word 2,*}

# Run the search's rounds

test round-settle "the round that reads word 0 runs the settle case beside it and keeps it apart" -setup short_settle -cleanup restore_settle -body {
    use_fake settle_high
    set ::trimsearch::changed {}
    set readings [::trimsearch::search_round {0 31} 8]
    set channel [open [file join $scratch word_0_from_31 conversion.sp] r]
    set deck [read $channel]
    close $channel
    list [lmap reading $readings {dict get $reading word}] [dict get $::trimsearch::changed code] \
        [regexp -line {^\.param word=0 from=31 tchange=60e-6 } $deck]
} -result {{0 31} 183 1}

test round-once "the settle case runs once, and not in a round without word 0" -body {
    use_fake good
    set ::trimsearch::changed {}
    file delete -force [file join $scratch word_0_from_31]
    ::trimsearch::search_round {9 10 11} 8
    set before [file exists [file join $scratch word_0_from_31]]
    set ::trimsearch::changed {word 0 n 8 code 999 ovf 0 status ok}
    ::trimsearch::search_round {0 1} 8
    list $before [file exists [file join $scratch word_0_from_31]] [dict get $::trimsearch::changed code]
} -result {0 0 999}

test round-settle-crash "a failed settle conversion stops the round" -setup short_settle -cleanup restore_settle -body {
    use_fake crash_at_31
    set ::trimsearch::changed {}
    ::trimsearch::search_round {0 12} 8
} -returnCodes error -match glob -result {*exited with status 1 at word 0 from 31,*}

test round-search "the search through the bench's rounds finds word 10 and takes the settle case in its first round" -setup short_settle -cleanup restore_settle -body {
    use_fake good
    set ::trimsearch::changed {}
    set result [::hodtrim::search {} -batch ::trimsearch::search_round -target 200]
    list [dict get $result word] [dict get $result code] [dict get $result error_counts] \
        [lindex [dict get $result rounds] 0] [dict get $::trimsearch::changed code]
} -result {10 200 0 {0 31} 180}

test round-search-timeout "a hung run in a round stops the search at its word" -setup short_settle -cleanup restore_settle -body {
    use_fake hang_at_31 1
    set ::trimsearch::changed {}
    ::hodtrim::search {} -batch ::trimsearch::search_round
} -returnCodes error -result {hodtrim: converter timed out at word 31}

test round-search-overflow "an overflowed run in the first round stops the search" -setup short_settle -cleanup restore_settle -body {
    use_fake overflow
    set ::trimsearch::changed {}
    ::hodtrim::search {} -batch ::trimsearch::search_round
} -returnCodes error -result {hodtrim: overflowed reading at word 0}

# Give the settle figures

test settle-high "a changed conversion 3 counts high gives 3" -setup short_settle -cleanup restore_settle -body {
    use_fake settle_high
    set ::trimsearch::changed {}
    set result [::hodtrim::search {} -batch ::trimsearch::search_round -target 200]
    ::trimsearch::settle_figures $result
} -result {code_changed 183 code_fresh 180 settle_us 150 settle_error_counts 3}

test settle-low "a changed conversion 2 counts low gives 2, not -2" -setup short_settle -cleanup restore_settle -body {
    use_fake settle_low
    set ::trimsearch::changed {}
    set result [::hodtrim::search {} -batch ::trimsearch::search_round -target 200]
    ::trimsearch::settle_figures $result
} -result {code_changed 178 code_fresh 180 settle_us 150 settle_error_counts 2}

test settle-after "without word 0 in the search, both settle conversions run after it" -setup short_settle -cleanup restore_settle -body {
    use_fake settle_high
    set ::trimsearch::changed {}
    file delete -force [file join $scratch word_0] [file join $scratch word_0_from_31]
    set figures [::trimsearch::settle_figures {readings {{word 10 n 8 code 200 ovf 0}}}]
    list $figures [file exists [file join $scratch word_0]] [file exists [file join $scratch word_0_from_31]]
} -result {{code_changed 183 code_fresh 180 settle_us 150 settle_error_counts 3} 1 1}

test settle-overflow "an overflowed settle conversion fails" -body {
    set ::trimsearch::changed {word 0 n 8 code 16383 ovf 1 status ok}
    ::trimsearch::settle_figures {readings {{word 0 n 8 code 180 ovf 0}}}
} -returnCodes error -match glob -result {*settle case's changed conversion overflowed*}

test settle-timeout "a timed-out settle conversion fails" -body {
    set ::trimsearch::changed {word 0 n 8 status timeout}
    ::trimsearch::settle_figures {readings {{word 0 n 8 code 180 ovf 0}}}
} -returnCodes error -match glob -result {*settle case's changed conversion has status timeout*}

test settle-garbled "a garbled reading in the search's result fails" -body {
    set ::trimsearch::changed {word 0 n 8 code 180 ovf 0 status ok}
    ::trimsearch::settle_figures {readings {{word 0 n 8 code}}}
} -returnCodes error -match glob -result {*the search gave a garbled reading: 'word 0 n 8 code'}

test settle-not-count "a code that is no whole count fails" -body {
    set ::trimsearch::changed {word 0 n 8 code 18x ovf 0 status ok}
    ::trimsearch::settle_figures {readings {{word 0 n 8 code 180 ovf 0}}}
} -returnCodes error -match glob -result {*changed conversion gave a garbled reading: 'word 0 n 8 code 18x ovf 0 status ok'}

cleanupTests
file delete -force $temporary
