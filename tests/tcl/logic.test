# Logic bench reader and reset test tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hod_logic.tcl]
set cases [file join $root tests cases]
set params [file join $cases model_params_tt.txt]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Read summaries

test summary-known "reads the checks and failures of a run" -body {
    ::hodlogic::summary [case_text logic_run_good.txt] LOGIC {CHECKS FAILURES}
} -result {CHECKS 277 FAILURES 0}

test summary-failures "failures are read as counted" -body {
    dict get [::hodlogic::summary [case_text logic_run_failures.txt] LOGIC {CHECKS FAILURES}] FAILURES
} -result 27

test summary-reset "reads the reset test's three counts" -body {
    ::hodlogic::summary [case_text logic_reset_good.txt] RESET {CHECKS UNKNOWN MISSED}
} -result {CHECKS 106 UNKNOWN 2 MISSED 0}

test summary-missing "a run without its summary fails" -body {
    ::hodlogic::summary [case_text logic_run_no_summary.txt] LOGIC {CHECKS FAILURES}
} -returnCodes error -match glob -result {*did not finish*}

test summary-garbled "a count that is no whole number fails" -body {
    ::hodlogic::summary [case_text logic_run_garbled.txt] LOGIC {CHECKS FAILURES}
} -returnCodes error -match glob -result {*unparsed summary*}

test summary-swapped "names in the wrong order fail" -body {
    ::hodlogic::summary [case_text logic_run_swapped.txt] LOGIC {CHECKS FAILURES}
} -returnCodes error -match glob -result {*unparsed summary*}

test summary-short "a summary without one of its counts fails" -body {
    ::hodlogic::summary [case_text logic_reset_short.txt] RESET {CHECKS UNKNOWN MISSED}
} -returnCodes error -match glob -result {*unparsed summary*}

test summary-twice "two summaries in one run fail" -body {
    ::hodlogic::summary [case_text logic_run_twice.txt] LOGIC {CHECKS FAILURES}
} -returnCodes error -match glob -result {*more than once*}

# Scale one parameter

set scratch [makeDirectory logic_scratch]

test scaled-known "one value is scaled, the others are kept" -body {
    set target [file join $scratch scaled.txt]
    ::hodlogic::scaled_params [file join $cases logic_params_short.txt] $target fast_f_mhz 4
    set channel [open $target r]
    set lines [split [read $channel] \n]
    close $channel
    list [string match "# Written by the logic bench*" [lindex $lines 0]] \
        [lsearch -inline $lines fast_f_mhz*] [lsearch -inline $lines slow_f_mhz*] \
        [lsearch -inline $lines temp_ref_c*]
} -result {1 {fast_f_mhz 4.4} {slow_f_mhz 0.043} {temp_ref_c 27}}

test scaled-missing-name "a name the file lacks fails" -body {
    ::hodlogic::scaled_params [file join $cases logic_params_short.txt] \
        [file join $scratch none.txt] fast_g 4
} -returnCodes error -match glob -result {*stands 0 times*}

test scaled-twice "a name given twice fails" -body {
    ::hodlogic::scaled_params [file join $cases logic_params_twice.txt] \
        [file join $scratch twice.txt] fast_f_mhz 4
} -returnCodes error -match glob -result {*stands 2 times*}

test scaled-garbled "a value that is no number fails" -body {
    ::hodlogic::scaled_params [file join $cases logic_params_garbled.txt] \
        [file join $scratch garbled.txt] fast_f_mhz 4
} -returnCodes error -match glob -result {*not a number*}

test scaled-extra "a line with more than a name and a value fails" -body {
    ::hodlogic::scaled_params [file join $cases logic_params_extra.txt] \
        [file join $scratch extra.txt] fast_f_mhz 4
} -returnCodes error -match glob -result {*not 'name value'*}

test scaled-missing-file "a missing file fails" -body {
    ::hodlogic::scaled_params [file join $cases no_such_params.txt] \
        [file join $scratch absent.txt] fast_f_mhz 4
} -returnCodes error -match glob -result {*cannot read*}

# Reset test against known unknowns

# Each check sees exactly one forced output, so the count equals the checks.
proc reset_run {variant args} {
    exec make -s -C $::root build/logic/reset/hod_reset_$variant.vvp 2>@1
    catch {exec vvp -n [file join $::root build logic reset hod_reset_$variant.vvp] {*}$args} output
    return [::hodlogic::summary $output RESET {CHECKS UNKNOWN MISSED}]
}

test reset-clean "the control alone leaves nothing unknown" -body {
    set summary [reset_run control]
    list [expr {[dict get $summary CHECKS] > 50}] [dict get $summary UNKNOWN] [dict get $summary MISSED]
} -result {1 0 0}

test reset-forced-ovf "an ovf held unknown counts once at every check" -body {
    set summary [reset_run control +unknown_output=ovf]
    expr {[dict get $summary UNKNOWN] == [dict get $summary CHECKS] && [dict get $summary MISSED] == 0}
} -result 1

test reset-forced-code "a code held unknown inside the model counts once at every check" -body {
    set summary [reset_run model +unknown_output=code +hod_params=$params]
    expr {[dict get $summary UNKNOWN] == [dict get $summary CHECKS] && [dict get $summary MISSED] == 0}
} -result 1

test reset-strict "with +strict an unknown output fails the run" -body {
    exec make -s -C $::root build/logic/reset/hod_reset_control.vvp 2>@1
    catch {exec vvp -n [file join $::root build logic reset hod_reset_control.vvp] \
        +strict +unknown_output=ovf} output options
    lindex [dict get $options -errorcode] 0
} -result CHILDSTATUS

# Logic bench against the planted window fault

test bench-window-fault "a window one slow cycle short fails every window length" -body {
    set copy [makeDirectory logic_fault]
    foreach folder {rtl model tests} {
        file copy -force [file join $::root $folder] $copy
    }
    exec patch -p1 -s -d $copy -i [file join $::root tests faults ctrl_window_short.patch]
    set sources [lmap name {rtl/hod_clock_gate.sv rtl/hod_ripple_counter.sv rtl/hod_ctrl.sv
        model/hod_model.sv tests/rtl/hod_logic_tb.sv} {file join $copy $name}]
    exec iverilog -g2012 -s hod_logic_tb -o [file join $copy bench.vvp] {*}$sources 2>@1
    set output [exec vvp -n [file join $copy bench.vvp] +hod_params=$params +mode=main]
    set summary [::hodlogic::summary $output LOGIC {CHECKS FAILURES}]
    set missed {}
    for {set select 0} {$select < 8} {incr select} {
        if {![regexp "FAIL \[^\n\]*: nsel $select: code " $output]} {
            lappend missed $select
        }
    }
    list [expr {[dict get $summary FAILURES] >= 8}] $missed
} -result {1 {}}

cleanupTests
