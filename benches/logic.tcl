# Hodtherm logic bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib hod_logic.tcl]

# Model parameters at typical
set params_file [file join $root tests cases model_params_tt.txt]

# Scale of f_fast that takes the N=256 count past 16383
# Four times the typical fast ring gives about 26,000 at 27 degC; the bench
# itself checks that the count overflows.
set overflow_factor 4

set control_sources {rtl/hod_clock_gate.sv rtl/hod_ripple_counter.sv rtl/hod_ctrl.sv}
set model_sources [concat $control_sources model/hod_model.sv]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Run one command into a log and return the log's text
# A non-zero exit, a missing tool or a crash fails the bench.
proc run_logged {log args} {
    puts "logic: [file tail [lindex $args 0]] ... (log [file tail $log])"
    flush stdout
    set status [catch {exec {*}$args >& $log} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        set lines [split [string trimright $text] \n]
        puts stderr [join [lrange $lines end-20 end] \n]
        fail "[file tail [lindex $args 0]] failed: [lindex [split $message \n] end]"
    }
    return $text
}

proc read_summary {text label names what} {
    if {[catch {::hodlogic::summary $text $label $names} summary]} {
        fail "$what: $summary"
    }
    return $summary
}

proc logic_main {} {
    global root env params_file overflow_factor control_sources model_sources

    # Check the machine
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set"
    }
    foreach tool {iverilog vvp verilator} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the path"
        }
    }
    set jobs [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]
    set work [file join [file normalize $env(SIGNOFF_DIR)] logic]
    file delete -force $work
    file mkdir $work
    cd $root

    # Write the overflow parameters
    set overflow_file [file join $work overflow_params.txt]
    if {[catch {::hodlogic::scaled_params $params_file $overflow_file fast_f_mhz \
            $overflow_factor} message]} {
        fail $message
    }
    set runs [list main $params_file overflow $overflow_file]

    # Build the bench in both simulators and the reset test in Icarus
    set icarus [file join $work hod_logic_tb.vvp]
    run_logged [file join $work icarus_build.log] iverilog -g2012 -Wall -s hod_logic_tb \
        -o $icarus {*}$model_sources tests/rtl/hod_logic_tb.sv
    set verilator [file join $work verilator hod_logic_tb]
    run_logged [file join $work verilator_build.log] verilator --binary --timing \
        --no-sched-zero-delay -Wall -Wno-fatal -j $jobs --top-module hod_logic_tb \
        -Mdir [file join $work verilator] -o hod_logic_tb {*}$model_sources \
        tests/rtl/hod_logic_tb.sv
    set reset_control [file join $work hod_reset_control.vvp]
    run_logged [file join $work reset_control_build.log] iverilog -g2012 -Wall \
        -s hod_reset_tb -o $reset_control {*}$control_sources tests/rtl/hod_reset_tb.sv
    set reset_model [file join $work hod_reset_model.vvp]
    run_logged [file join $work reset_model_build.log] iverilog -g2012 -Wall -DHOD_MODEL \
        -s hod_reset_tb -o $reset_model {*}$model_sources tests/rtl/hod_reset_tb.sv

    # Run the bench in both simulators
    # Each mode must make the same checks in both, or one of them skipped some.
    set failures 0
    foreach {mode params} $runs {
        set checks {}
        foreach simulator {icarus verilator} {
            set log [file join $work ${simulator}_$mode.log]
            if {$simulator eq "icarus"} {
                set text [run_logged $log vvp -n $icarus +hod_params=$params +mode=$mode]
            } else {
                set text [run_logged $log $verilator +verilator+seed+1 +hod_params=$params \
                    +mode=$mode]
            }
            set summary [read_summary $text LOGIC {CHECKS FAILURES} "$simulator $mode"]
            if {[dict get $summary CHECKS] == 0} {
                fail "$simulator $mode made no checks"
            }
            puts "logic_checks_${simulator}_$mode = [dict get $summary CHECKS]"
            puts "failures_${simulator}_$mode = [dict get $summary FAILURES]"
            incr failures [dict get $summary FAILURES]
            lappend checks [dict get $summary CHECKS]
        }
        if {[lindex $checks 0] != [lindex $checks 1]} {
            fail "$mode: Icarus made [lindex $checks 0] checks and Verilator [lindex $checks 1]"
        }
    }

    # Run the reset test on the control alone and inside the model
    set unknowns 0
    set reset_checks 0
    foreach {name command} [list control [list vvp -n $reset_control] \
            model [list vvp -n $reset_model +hod_params=$params_file]] {
        set text [run_logged [file join $work reset_$name.log] {*}$command]
        set summary [read_summary $text RESET {CHECKS UNKNOWN MISSED} "reset $name"]
        if {[dict get $summary CHECKS] == 0} {
            fail "reset $name made no checks"
        }
        if {[dict get $summary MISSED] > 0} {
            fail "reset $name did not reach [dict get $summary MISSED] of its phases"
        }
        puts "reset_unknowns_$name = [dict get $summary UNKNOWN]"
        incr reset_checks [dict get $summary CHECKS]
        incr unknowns [dict get $summary UNKNOWN]
    }

    # Print the figures
    puts "failures = $failures"
    puts "reset_checks = $reset_checks"
    puts "reset_unknowns = $unknowns"
}

logic_main
