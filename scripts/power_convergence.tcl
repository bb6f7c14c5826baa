# Hodtherm power-bench step convergence

# Runs the power bench (benches/power.tcl) at tt at its committed largest
# step and at half of it, one after the other, and writes the record: both
# runs' parts and codes, and whether total and logic power moved by under
# the limit. Usage:
#   tclsh scripts/power_convergence.tcl LIMIT_PCT RECORD [COMMITTED HALF]
# COMMITTED and HALF are run folders made before by `signoff sim
# signoff/hodtherm.toml power --corner tt [--at max_step=...] --out DIR`;
# without them the script makes both under build/power_convergence.
#   tclsh scripts/power_convergence.tcl -full RECORD [RUN]
# runs the whole conversion in one deck instead (`signoff sim ... power
# --at full=1`, about 36 minutes) and writes its section of the record.
#
# The record's two sections are each kept as they stand while the other is
# written.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib hod_log.tcl]
source [file join $root lib hod_step.tcl]

set config signoff/hodtherm.toml
set compared {power_uw logic_uw}
set parts_names {max_step_ns power_uw analog_uw logic_uw logic_static_uw logic_energy_pj
    idle_uw ready_uw code_analog expected_code_analog code_error_counts_analog
    code_logic expected_code_logic code_error_counts_logic f_fast_mhz f_slow_khz
    fast_edges_analog fast_edges_logic slow_edges_analog slow_edges_logic
    seconds_analog seconds_edges seconds_logic}
set full_names {idle_uw ready_uw logic_static_uw seconds_full}
set full_conversion_names {power_uw logic_uw code expected_code code_error_counts f_fast_mhz f_slow_khz}
set parts_heading "## The bench in parts"
set full_heading "## The whole conversion in one deck"
cd $root

# Run the bench once

# Returns the run's folder and its wall time; the bench's figures are in
# the folder's command.log.
proc run_bench {name at} {
    global config
    set out [file join build power_convergence $name]
    set command [list signoff sim $config power --corner tt --out $out]
    foreach setting $at {
        lappend command --at $setting
    }
    puts "power-convergence: [join $command { }]"
    flush stdout
    set began [clock milliseconds]
    catch {exec {*}$command 2>@1} output
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    set folders [glob -nocomplain -type d [file join $out spec power *]]
    if {[llength $folders] != 1} {
        error "expected one run folder under $out, found [llength $folders]:\n$output"
    }
    return [list [lindex $folders 0] $seconds [join $command { }]]
}

# A run made before: its time runs from its command's start to its log's end
proc given_run {folder} {
    set folder [file normalize $folder]
    foreach name {command.log command.log.cmd} {
        if {![file isfile [file join $folder $name]]} {
            error "the run folder '$folder' has no $name"
        }
    }
    set seconds [expr {[file mtime [file join $folder command.log]] - [file mtime [file join $folder command.log.cmd]]}]
    return [list $folder $seconds "(the run in $folder)"]
}

# Read a run's figures

# A run whose bench failed is kept with its reason, and never counts as
# settled.
proc run_figures {folder seconds command names} {
    set figures [dict create seconds $seconds command $command]
    set log [file join $folder command.log]
    if {[catch {::hodlog::figures $log $names} found]} {
        dict set figures failed [failure_reason $log $found]
        return $figures
    }
    return [dict merge $figures $found]
}

# First error line of a failed bench
proc failure_reason {path fallback} {
    if {![catch {open $path r} channel]} {
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp {^(hodconv|hodmeas|hodlog|hodpower|power|trimsearch):} $line]} {
                return [string trim $line]
            }
        }
    }
    return $fallback
}

# Whether both conversions of a run counted within one count
proc counted_right {run} {
    return [expr {![dict exists $run failed]
        && [dict get $run code_error_counts_analog] <= 1.0
        && [dict get $run code_error_counts_logic] <= 1.0}]
}

# Read the record's sections

# Returns a dict from each heading found to its text, heading included.
proc read_sections {path} {
    global parts_heading full_heading
    set sections [dict create]
    if {![file isfile $path]} {
        return $sections
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set current {}
    foreach line [split $text \n] {
        if {$line eq $parts_heading || $line eq $full_heading} {
            set current $line
        }
        if {$current ne ""} {
            dict append sections $current "$line\n"
        }
    }
    return $sections
}

proc write_record {path sections} {
    global parts_heading full_heading
    set channel [open $path w]
    puts $channel "# Power bench step convergence"
    puts $channel ""
    puts $channel "Written by scripts/power_convergence.tcl; do not edit. The power bench at"
    puts $channel "tt, 27 degC, 1.8 V, N=8, word 14, with the drawn blocks (hod_gen, hod_trim,"
    puts $channel "hod_ring2, hod_ring8) extracted and hod_mirror and hod_restore from their"
    puts $channel "schematics. The first section comes from `make power-convergence`, the"
    puts $channel "second from `make power-full`; each run of the script rewrites its own"
    puts $channel "section and keeps the other as it stands."
    puts $channel ""
    foreach heading [list $parts_heading $full_heading] {
        if {[dict exists $sections $heading]} {
            puts -nonewline $channel [string trimright [dict get $sections $heading] \n]
            puts $channel "\n"
        }
    }
    close $channel
}

# The parts section
proc parts_section {runs settled limit_pct} {
    global parts_heading
    set text "$parts_heading\n\n"
    append text "benches/power.tcl: the analog part is the core's supply from start to ready\n"
    append text "in a whole conversion with the control as RTL; the logic part is the gate\n"
    append text "netlist's energy per conversion on transistors at 20 times the clock rate,\n"
    append text "brought back to the real conversion time. Total = analog + logic. Each row\n"
    append text "is one run of the bench, made by the command under the table; both of its\n"
    append text "conversions are judged against N x T_slow/T_fast of their own clocks.\n\n"
    append text "| largest step (ns) | total (uW) | analog (uW) | logic (uW) | logic static (uW) | logic energy (pJ) | idle (uW) | ready high (uW) | code, analog run (error) | code, logic run (error) | f_fast (MHz) | f_slow (kHz) | fast edges, analog / logic | run times: analog, edges, logic (s) | bench time (s) |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set commands {}
    foreach run $runs {
        lappend commands [dict get $run command]
        if {[dict exists $run failed]} {
            append text [format "| | failed: %s | | | | | | | | | | | | | %.0f |\n" \
                [dict get $run failed] [dict get $run seconds]]
            continue
        }
        append text [format "| %g | %.4f | %.4f | %.4f | %.5f | %.3f | %.4f | %.4f | %d (%.3f) | %d (%.3f) | %.4f | %.4f | %d / %d | %.0f, %.0f, %.0f | %.0f |\n" \
            [dict get $run max_step_ns] [dict get $run power_uw] [dict get $run analog_uw] \
            [dict get $run logic_uw] [dict get $run logic_static_uw] [dict get $run logic_energy_pj] \
            [dict get $run idle_uw] [dict get $run ready_uw] \
            [expr {int([dict get $run code_analog])}] [dict get $run code_error_counts_analog] \
            [expr {int([dict get $run code_logic])}] [dict get $run code_error_counts_logic] \
            [dict get $run f_fast_mhz] [dict get $run f_slow_khz] \
            [expr {int([dict get $run fast_edges_analog])}] [expr {int([dict get $run fast_edges_logic])}] \
            [dict get $run seconds_analog] [dict get $run seconds_edges] [dict get $run seconds_logic] \
            [dict get $run seconds]]
    }
    append text "\nRuns, in the table's order:\n\n"
    foreach command $commands {
        append text "- `$command`\n"
    }
    append text "\n"
    if {$settled < 0} {
        append text "Not settled: the two runs do not both count within one count, or total or logic power moved by ${limit_pct}% or more.\n"
    } else {
        set coarse [lindex $runs 0]
        set fine [lindex $runs 1]
        append text [format "Settled: halving the largest step from %g to %g ns moved total power by %.2f%% and logic power by %.2f%%, under the %g%% limit, and both runs counted within one count." \
            [dict get $coarse max_step_ns] [dict get $fine max_step_ns] \
            [::hodstep::change_pct [dict get $coarse power_uw] [dict get $fine power_uw]] \
            [::hodstep::change_pct [dict get $coarse logic_uw] [dict get $fine logic_uw]] $limit_pct]
        append text "\n"
    }
    return $text
}

# The whole-conversion section
proc full_section {run} {
    global full_heading
    set text "$full_heading\n\n"
    append text "benches/power_full.sp, run by benches/power.tcl with the parameter full set\n"
    append text "(`make power-full`): the core and the gate netlist on transistors in one\n"
    append text "deck, the clocks reaching the gates through ideal bridges, by the command\n"
    append text "`[dict get $run command]`.\n\n"
    if {[dict exists $run failed]} {
        append text [format "Failed after %.0f s: %s\n" [dict get $run seconds] [dict get $run failed]]
        return $text
    }
    append text "| total (uW) | logic (uW) | logic static (uW) | idle (uW) | ready high (uW) | code | code error (counts) | f_fast (MHz) | f_slow (kHz) | run time (s) |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    if {[dict exists $run power_uw]} {
        append text [format "| %.4f | %.4f | %.5f | %.4f | %.4f | %d | %.3f | %.4f | %.4f | %.0f |\n" \
            [dict get $run power_uw] [dict get $run logic_uw] [dict get $run logic_static_uw] \
            [dict get $run idle_uw] [dict get $run ready_uw] [expr {int([dict get $run code])}] \
            [dict get $run code_error_counts] [dict get $run f_fast_mhz] [dict get $run f_slow_khz] \
            [dict get $run seconds_full]]
    } else {
        append text [format "| broken conversion | | %.5f | %.4f | %.4f | | | | | %.0f |\n" \
            [dict get $run logic_static_uw] [dict get $run idle_uw] [dict get $run ready_uw] \
            [dict get $run seconds_full]]
    }
    return $text
}

# ---- main ----------------------------------------------------------------------

if {[lindex $argv 0] eq "-full"} {
    if {[llength $argv] != 2 && [llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/power_convergence.tcl -full RECORD \[RUN\]"
        exit 2
    }
    lassign $argv - record given
    if {$given ne ""} {
        set made [given_run $given]
    } else {
        set made [run_bench full {full=1}]
    }
    lassign $made folder seconds command
    set run [run_figures $folder $seconds $command $full_names]
    # A broken conversion prints no conversion figures; the rest stand
    if {![dict exists $run failed] && ![catch {::hodlog::figures [file join $folder command.log] $full_conversion_names} more]} {
        set run [dict merge $run $more]
    }
    set sections [read_sections $record]
    dict set sections $full_heading [full_section $run]
    write_record $record $sections
    puts "power-convergence: record written to $record"
    exit [expr {[dict exists $run failed] || ![dict exists $run power_uw]}]
}

if {[llength $argv] != 2 && [llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/power_convergence.tcl LIMIT_PCT RECORD \[COMMITTED HALF\]"
    exit 2
}
lassign $argv limit_pct record committed_given half_given
set limit_pct [::hodmeas::number $limit_pct LIMIT_PCT]

# The committed step, then half of it
if {$committed_given ne ""} {
    set made [given_run $committed_given]
} else {
    set made [run_bench committed {}]
}
set committed [run_figures {*}$made $parts_names]
if {[dict exists $committed failed]} {
    set runs [list $committed]
    set settled -1
} else {
    set half_step [expr {[dict get $committed max_step_ns] * 1e-9 / 2.0}]
    if {$half_given ne ""} {
        set made [given_run $half_given]
    } else {
        set made [run_bench half [list "max_step=[format %g $half_step]"]]
    }
    set half [run_figures {*}$made $parts_names]
    set runs [list $committed $half]
    set settled -1
    if {[counted_right $committed] && [counted_right $half]} {
        if {abs([dict get $half max_step_ns] * 1e-9 - $half_step) > 1e-3 * $half_step} {
            error "the half-step run ran at [dict get $half max_step_ns] ns, not [expr {$half_step * 1e9}] ns"
        }
        set settled [::hodstep::settled [list [expr {$half_step * 2}] $half_step] $runs $compared $limit_pct]
    }
}
foreach run $runs {
    if {[dict exists $run failed]} {
        puts "power-convergence:   failed: [dict get $run failed]"
    } else {
        puts [format "power-convergence:   largest step %g ns: total %.4f uW, logic %.4f uW, code errors %.3f and %.3f, %.0f s" \
            [dict get $run max_step_ns] [dict get $run power_uw] [dict get $run logic_uw] \
            [dict get $run code_error_counts_analog] [dict get $run code_error_counts_logic] \
            [dict get $run seconds]]
    }
}
set sections [read_sections $record]
dict set sections $parts_heading [parts_section $runs $settled $limit_pct]
write_record $record $sections
puts "power-convergence: record written to $record"
if {$settled < 0} {
    puts "power-convergence: FAIL, not settled"
    exit 1
}
puts "power-convergence: settled"
