# Hodtherm power-bench step convergence

# Runs the power bench at tt with its largest step halved from a start value,
# until total and logic power both move by under the limit between two
# successive halvings, and writes the record. Usage:
#   tclsh scripts/power_convergence.tcl START_STEP SMALLEST_STEP LIMIT_PCT RECORD
# The bench's other settings stay as the deck sets them.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib hod_log.tcl]
source [file join $root lib hod_step.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/power_convergence.tcl START_STEP SMALLEST_STEP LIMIT_PCT RECORD"
    exit 2
}
lassign $argv start_step smallest_step limit_pct record
set start_step [::hodmeas::number $start_step START_STEP]
set smallest_step [::hodmeas::number $smallest_step SMALLEST_STEP]
set limit_pct [::hodmeas::number $limit_pct LIMIT_PCT]
set config signoff/hodtherm.toml
set out_root [file join $root build power_convergence]
set compared {power_uw logic_uw}
set post_names {power_uw logic_uw logic_static_uw code code_error_counts f_fast_mhz f_slow_khz}
set deck_names {first_step_ns time_points}
cd $root

# Run the bench at one largest step
# The run's folder holds the deck's log and the post script's output. A run
# whose post script fails (ready never rose, too few clock edges) is kept in
# the record with its reason, and never counts as settled.
proc run_bench {step} {
    global config out_root post_names deck_names
    set out [file join $out_root [format step_%.4gns [expr {$step * 1e9}]]]
    set began [clock milliseconds]
    set command [list taskset -c [cpu_list] signoff sim $config power --corner tt \
        --at max_step=$step --out $out]
    catch {exec {*}$command 2>@1} output
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    set figures [dict create max_step_ns [expr {$step * 1e9}] seconds $seconds]
    set folders [glob -nocomplain -type d [file join $out spec power *]]
    if {[llength $folders] != 1} {
        error "expected one run folder under $out, found [llength $folders]:\n$output"
    }
    set folder [lindex $folders 0]
    if {[catch {::hodlog::figures [file join $folder post.log] $post_names} post]} {
        dict set figures failed [failure_reason [file join $folder post.log] $post]
        return $figures
    }
    set figures [dict merge $figures $post [::hodlog::figures [file join $folder run.log] $deck_names]]
    return $figures
}

# First error line of a failed post script
proc failure_reason {path fallback} {
    if {![catch {open $path r} channel]} {
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp {^(hodconv|hodmeas|hodlog|power):} $line]} {
                return [string trim $line]
            }
        }
    }
    return $fallback
}

# Cores for the runs, as this process was given them
proc cpu_list {} {
    if {[catch {exec taskset -pc [pid]} text] || ![regexp {:\s*(\S+)\s*$} $text -> cpus]} {
        error "cannot read this process's cores"
    }
    return $cpus
}

# Whether a run converted and its gates counted within one count
proc counted_right {run} {
    return [expr {![dict exists $run failed] && [dict get $run code_error_counts] <= 1.0}]
}

# Write the record
proc write_record {path runs settled} {
    global limit_pct
    set channel [open $path w]
    puts $channel "# Power bench step convergence"
    puts $channel ""
    puts $channel "Written by scripts/power_convergence.tcl (`make power-convergence`); do not"
    puts $channel "edit. The power bench (benches/power.sp) at tt, 27 degC, 1.8 V, schematic,"
    puts $channel "N=8, word 10, with its largest step halved from one run to the next."
    puts $channel "Power is the average over the conversion, from start to ready. Only two"
    puts $channel "successive runs that both counted the code within one count are compared."
    puts $channel ""
    puts $channel "| largest step (ns) | first step (ns) | total (uW) | logic (uW) | logic static (uW) | code | code error (counts) | f_fast (MHz) | f_slow (kHz) | time points | run time (s) |"
    puts $channel "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach run $runs {
        if {[dict exists $run failed]} {
            puts $channel [format "| %g | | failed: %s | | | | | | | | %.0f |" \
                [dict get $run max_step_ns] [dict get $run failed] [dict get $run seconds]]
            continue
        }
        puts $channel [format "| %g | %g | %.4f | %.4f | %.5f | %d | %.3f | %.4f | %.4f | %d | %.0f |" \
            [dict get $run max_step_ns] [dict get $run first_step_ns] \
            [dict get $run power_uw] [dict get $run logic_uw] [dict get $run logic_static_uw] \
            [expr {int([dict get $run code])}] [dict get $run code_error_counts] \
            [dict get $run f_fast_mhz] [dict get $run f_slow_khz] \
            [expr {int([dict get $run time_points])}] [dict get $run seconds]]
    }
    puts $channel ""
    if {$settled < 0} {
        puts $channel "No pair of successive halvings moved total and logic power by under ${limit_pct}%."
    } else {
        set coarse [lindex $runs $settled]
        set fine [lindex $runs [expr {$settled + 1}]]
        puts $channel [format "Settled: halving the largest step from %g to %g ns moved total power by %.2f%% and logic power by %.2f%%, under the %g%% limit." \
            [dict get $coarse max_step_ns] [dict get $fine max_step_ns] \
            [::hodstep::change_pct [dict get $coarse power_uw] [dict get $fine power_uw]] \
            [::hodstep::change_pct [dict get $coarse logic_uw] [dict get $fine logic_uw]] $limit_pct]
    }
    close $channel
}

# Halve until settled
set steps {}
set runs {}
set settled -1
for {set step $start_step} {$step >= $smallest_step * 0.999} {set step [expr {$step / 2.0}]} {
    puts "power-convergence: largest step [format %g [expr {$step * 1e9}]] ns"
    flush stdout
    set figures [run_bench $step]
    lappend steps $step
    lappend runs $figures
    if {[dict exists $figures failed]} {
        puts "power-convergence:   failed: [dict get $figures failed]"
        flush stdout
        continue
    }
    puts [format "power-convergence:   total %.4f uW, logic %.4f uW, code error %.3f, %d points, %.0f s" \
        [dict get $figures power_uw] [dict get $figures logic_uw] \
        [dict get $figures code_error_counts] [expr {int([dict get $figures time_points])}] \
        [dict get $figures seconds]]
    flush stdout
    # Compare the last two runs, both whole and both counting the right code
    set previous [lindex $runs end-1]
    if {[llength $runs] >= 2 && [counted_right $previous] && [counted_right $figures]} {
        if {[::hodstep::settled [lrange $steps end-1 end] [lrange $runs end-1 end] $compared $limit_pct] == 0} {
            set settled [expr {[llength $runs] - 2}]
            break
        }
    }
}
write_record $record $runs $settled
puts "power-convergence: record written to $record"
if {$settled < 0} {
    puts "power-convergence: FAIL, not settled down to [format %g [expr {$smallest_step * 1e9}]] ns"
    exit 1
}
set chosen [lindex $runs $settled]
puts [format "power-convergence: settled at a largest step of %g ns" [dict get $chosen max_step_ns]]
