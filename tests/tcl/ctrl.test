# Control logic smoke test in Icarus

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]

# Run the self-checking bench once
set status [catch {exec make -s -C $root ctrl-test 2>@1} output]
puts $output

test ctrl-smoke "the Icarus bench ran, counted its checks and failed none" -body {
    list $status [regexp {PASS ([1-9][0-9]*) FAIL 0\s*$} $output]
} -result {0 1}

cleanupTests
