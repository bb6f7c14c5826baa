# Side-by-side conversion tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hod_parallel.tcl]

# Keep scratch files out of the project
set temporary [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] parallel_test_[pid]]
file mkdir $temporary
configure -tmpdir $temporary

set job [dict create word 14 temp 35]
set report "hodpar_result [list job $job reading {word 14 n 8 code 199 ovf 0 status ok} \
    judged {code 199 expected 198.75 error 0.25} live {i1_op_na 2.2 i1_move_pct 0.01}]"

test parse-known "a child's report reads its reading and judgement" -body {
    set parsed [::hodpar::parse "trimsearch: word 14 gives code 199\n$report\n" $job]
    list [dict get $parsed reading code] [dict get $parsed judged expected] [dict get $parsed live i1_op_na]
} -result {199 198.75 2.2}

test parse-job-order "the job's keys may come in any order" -body {
    dict get [::hodpar::parse $report [dict create temp 35 word 14]] reading code
} -result 199

test parse-other-temperature "a report of another temperature fails" -body {
    ::hodpar::parse $report [dict create word 14 temp 70]
} -returnCodes error -match glob -result {*came from another conversion*}

test parse-other-word "a report of another word fails" -body {
    ::hodpar::parse [string map {"word 14 n 8" "word 15 n 8"} $report] $job
} -returnCodes error -match glob -result {*reading of another word*}

test parse-garbled "a garbled report fails" -body {
    ::hodpar::parse "hodpar_result job {word 14} reading" $job
} -returnCodes error -match glob -result {*garbled report*}

test parse-missing "output with no report fails" -body {
    ::hodpar::parse "trimsearch: ngspice exited with status 1" $job
} -returnCodes error -match glob -result {*no report for temp_35_word_14*}

test parse-twice "a report given twice fails" -body {
    ::hodpar::parse "$report\n$report" $job
} -returnCodes error -match glob -result {*two reports*}

test folder-names "each conversion has a folder of its own" -body {
    list [::hodpar::folder_name {word 3}] [::hodpar::folder_name {word 3 temp 0}] \
        [::hodpar::folder_name {word 0 from 31 change 1e-6}]
} -result {word_3 temp_0_word_3 word_0_from_31}

test job-unknown-key "a job with an unknown key fails" -body {
    ::hodpar::run_conversions $temporary [list {word 3 nsel 2}]
} -returnCodes error -match glob -result {*unknown key 'nsel'*}

test job-change-half "a word change without its time fails" -body {
    ::hodpar::run_conversions $temporary [list {word 0 from 31}]
} -returnCodes error -match glob -result {*needs both from and change*}

test job-twice "the same conversion asked twice fails" -body {
    ::hodpar::run_conversions $temporary [list {word 3} {word 3}]
} -returnCodes error -match glob -result {*asked twice*}

test job-none "no conversions fail" -body {
    ::hodpar::run_conversions $temporary {}
} -returnCodes error -match glob -result {*no conversions*}

test child-fails "a child that cannot run fails the call and names its folder" -setup {
    set kept [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set env(SIGNOFF_DIR) $temporary
} -cleanup {
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $kept
} -body {
    ::hodpar::run_conversions [file join $temporary runs] [list {word 3} {word 4 temp 0}]
} -returnCodes error -match glob -result {*conversions failed*word_3: *is not set*temp_0_word_4: *is not set*}

file delete -force [file join $temporary runs]
cleanupTests
file delete -force $temporary
