# Hodtherm control flow bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib hod_flow.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Run one command into a log, failing on a non-zero exit
proc run_logged {log args} {
    puts "flow: [lindex $args 0] ... (log [file tail $log])"
    flush stdout
    if {[catch {exec {*}$args >& $log} message]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
        fail "[lindex $args 0] failed: [lindex [split $message \n] end]"
    }
}

proc flow_main {} {
    global root env

    # Check the machine
    foreach name {FLOW_HOME PDK_ROOT SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the path"
        }
    }
    set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]

    # Start from an empty work folder
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
    file delete -force $work
    file mkdir $work
    set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=$cores]

    # Run the stock flow to its final reports
    # Yosys's abc writes its scratch files under TMPDIR, which a run folder
    # may not hold: point it at /tmp.
    set env(TMPDIR) /tmp
    run_logged [file join $work flow.log] {*}$make

    # Ask the flow for its folders and corners
    set settings [dict create]
    set query [exec {*}$make -s print-RESULTS_DIR print-LOG_DIR print-CORNERS \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES]
    foreach line [split $query \n] {
        if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
            dict set settings $name [string trim $value]
        }
    }
    foreach name {RESULTS_DIR LOG_DIR CORNERS} {
        if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
            fail "the flow does not say its $name"
        }
    }
    set results [dict get $settings RESULTS_DIR]
    set logs [dict get $settings LOG_DIR]
    if {[lsort [dict get $settings CORNERS]] ne {fast slow}} {
        fail "the flow's corners are '[dict get $settings CORNERS]', not slow and fast"
    }

    # Time each corner alone on the routed design
    set timings {}
    foreach corner {slow fast} {
        set liberty [dict get $settings [string toupper $corner]_LIB_FILES]
        if {[llength $liberty] != 1} {
            fail "the $corner corner has [llength $liberty] Liberty files, not one"
        }
        set report [file join $work timing_$corner.txt]
        set env(FLOW_RESULTS) $results
        set env(FLOW_CORNER) $corner
        set env(FLOW_LIBERTY) $liberty
        run_logged $report openroad -no_init -no_splash -exit \
            [file join $root scripts flow_timing.tcl]
        if {[catch {::hodflow::timing $report} timing]} {
            fail $timing
        }
        lappend timings $timing
    }

    # Read violations and derate
    if {[catch {
        set counts [::hodflow::violations [file join $logs 5_2_route.json] \
            [file join $logs 6_report.json]]
        set derate [::hodflow::derate_pct [file join $results 6_final.sdc]]
    } message]} {
        fail $message
    }

    # Print the figures
    foreach timing $timings {
        set corner [dict get $timing corner]
        puts "setup_slack_${corner}_ns = [format %.4f [dict get $timing setup]]"
        puts "hold_slack_${corner}_ns = [format %.4f [dict get $timing hold]]"
    }
    dict for {name count} $counts {
        if {$name ne "total"} {
            puts "${name}_violations = $count"
        }
    }
    puts "violations = [dict get $counts total]"
    puts "setup_slack_ns = [format %.4f [lindex [::hodflow::worst $timings setup] 1]]"
    puts "hold_slack_ns = [format %.4f [lindex [::hodflow::worst $timings hold] 1]]"
    puts "derate_pct = [format %.2f $derate]"
}

flow_main
