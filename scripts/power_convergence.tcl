# Hodtherm power-bench step convergence

# Runs the power bench at tt as committed, then copies of its deck with the
# largest step halved, until total and logic power both move by under the
# limit between two successive halvings, and writes the record. Usage:
#   tclsh scripts/power_convergence.tcl SMALLEST_STEP LIMIT_PCT RECORD [RUN]
# The first run is `signoff sim` of the committed bench, or RUN, the folder
# of such a run made before (spec/power/tt_temp_27 of `signoff sim ...
# power --corner tt`), whose time is taken from its files; each halving runs
# ngspice on a copy of the deck that signoff wrote for it, with only the
# .param line of max_step changed, and the bench's post script on its table.
# signoff's --at cannot change max_step: the deck's own .param comes after
# the one that --at writes, and ngspice keeps the last.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib hod_log.tcl]
source [file join $root lib hod_step.tcl]

if {[llength $argv] != 3 && [llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/power_convergence.tcl SMALLEST_STEP LIMIT_PCT RECORD \[RUN\]"
    exit 2
}
lassign $argv smallest_step limit_pct record given_run
set smallest_step [::hodmeas::number $smallest_step SMALLEST_STEP]
set limit_pct [::hodmeas::number $limit_pct LIMIT_PCT]
set config signoff/hodtherm.toml
set out_root [file join $root build power_convergence]
set compared {power_uw logic_uw}
set post_names {power_uw logic_uw logic_static_uw code code_error_counts f_fast_mhz f_slow_khz}
set deck_names {max_step_ns first_step_ns time_points}
cd $root

# Read a run's figures

# The run's folder holds the deck's log and the post script's output. A run
# whose post script fails (ready never rose, too few clock edges) is kept in
# the record with its reason, and never counts as settled.
proc run_figures {folder seconds} {
    global post_names deck_names
    set figures [dict create seconds $seconds]
    if {[catch {::hodlog::figures [file join $folder run.log] $deck_names} deck]} {
        dict set figures failed "no step settings in the deck's log: $deck"
        return $figures
    }
    set figures [dict merge $figures $deck]
    if {[catch {::hodlog::figures [file join $folder post.log] $post_names} post]} {
        dict set figures failed [failure_reason [file join $folder post.log] $post]
        return $figures
    }
    return [dict merge $figures $post]
}

# Run the committed bench

# Returns its figures and the folder whose run.sp the halvings copy.
proc run_committed {} {
    global config out_root
    set out [file join $out_root committed]
    set began [clock milliseconds]
    catch {exec taskset -c [cpu_list] signoff sim $config power --corner tt --out $out 2>@1} output
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    set folders [glob -nocomplain -type d [file join $out spec power *]]
    if {[llength $folders] != 1} {
        error "expected one run folder under $out, found [llength $folders]:\n$output"
    }
    set folder [lindex $folders 0]
    return [list [run_figures $folder $seconds] $folder]
}

# Take a committed run made before

# Its time runs from the deck's writing to the post script's log.
proc given_committed {folder} {
    set folder [file normalize $folder]
    foreach name {run.sp run.log post.log} {
        if {![file isfile [file join $folder $name]]} {
            error "the run folder '$folder' has no $name"
        }
    }
    set seconds [expr {[file mtime [file join $folder post.log]] - [file mtime [file join $folder run.sp]]}]
    return [list [run_figures $folder $seconds] $folder]
}

# Run a copy of the deck at one largest step
proc run_copy {base step} {
    global out_root root
    set folder [file join $out_root [format step_%.4gns [expr {$step * 1e9}]]]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $base run.sp] r]
    set deck [read $channel]
    close $channel
    set count [regsub -all -line {^(\.param max_step=)\S+} $deck "\\1[format %.6g $step]" deck]
    if {$count != 1} {
        error "the power deck has $count '.param max_step=' lines, not one"
    }
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    # signoff's deck includes the run's cells from its own folder
    foreach {line name} [regexp -all -inline -line {^\.include\s+([^/\s]\S*)\s*$} $deck] {
        file copy -force [file join $base $name] [file join $folder $name]
    }
    set began [clock milliseconds]
    set here [pwd]
    cd $folder
    catch {exec taskset -c [cpu_list] ngspice -b run.sp > run.log 2>@1}
    cd $here
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    set ::env(SIGNOFF_DIR) $folder
    catch {exec tclsh [file join $root benches power_post.tcl] > [file join $folder post.log] 2>@1}
    return [run_figures $folder $seconds]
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
    puts $channel "edit. The power bench (benches/power.sp) at tt, 27 degC, 1.8 V, N=8, word"
    puts $channel "14, with the drawn blocks extracted: first as committed, then copies of its"
    puts $channel "deck with the largest step halved from one run to the next."
    puts $channel "Power is the average over the conversion, from start to ready. Only two"
    puts $channel "successive runs that both counted the code within one count are compared."
    puts $channel ""
    puts $channel "| largest step (ns) | first step (ns) | total (uW) | logic (uW) | logic static (uW) | code | code error (counts) | f_fast (MHz) | f_slow (kHz) | time points | run time (s) |"
    puts $channel "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach run $runs {
        if {[dict exists $run failed]} {
            set step_ns [expr {[dict exists $run max_step_ns] ? [format %g [dict get $run max_step_ns]] : "unknown"}]
            puts $channel [format "| %s | | failed: %s | | | | | | | | %.0f |" \
                $step_ns [dict get $run failed] [dict get $run seconds]]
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
if {$given_run ne ""} {
    puts "power-convergence: the committed bench's run in $given_run"
    lassign [given_committed $given_run] figures base
} else {
    puts "power-convergence: the committed bench"
    flush stdout
    lassign [run_committed] figures base
}
set steps {}
set runs {}
set settled -1
if {[dict exists $figures max_step_ns]} {
    set step [expr {[dict get $figures max_step_ns] * 1e-9}]
} else {
    set step {}
}
while 1 {
    lappend steps $step
    lappend runs $figures
    if {[dict exists $figures failed]} {
        puts "power-convergence:   failed: [dict get $figures failed]"
    } else {
        puts [format "power-convergence:   largest step %g ns: total %.4f uW, logic %.4f uW, code error %.3f, %d points, %.0f s" \
            [dict get $figures max_step_ns] [dict get $figures power_uw] [dict get $figures logic_uw] \
            [dict get $figures code_error_counts] [expr {int([dict get $figures time_points])}] \
            [dict get $figures seconds]]
    }
    flush stdout

    # Compare the last two runs, both whole and both counting the right code
    if {[llength $runs] >= 2 && [counted_right [lindex $runs end-1]] && [counted_right $figures]} {
        if {[::hodstep::settled [lrange $steps end-1 end] [lrange $runs end-1 end] $compared $limit_pct] == 0} {
            set settled [expr {[llength $runs] - 2}]
            break
        }
    }
    if {$step eq "" || $step / 2.0 < $smallest_step * 0.999} {
        break
    }
    set step [expr {$step / 2.0}]
    puts "power-convergence: largest step [format %g [expr {$step * 1e9}]] ns"
    flush stdout
    set figures [run_copy $base $step]
}
write_record $record $runs $settled
puts "power-convergence: record written to $record"
if {$settled < 0} {
    puts "power-convergence: FAIL, not settled down to [format %g [expr {$smallest_step * 1e9}]] ns"
    exit 1
}
set chosen [lindex $runs $settled]
puts [format "power-convergence: settled at a largest step of %g ns" [dict get $chosen max_step_ns]]
