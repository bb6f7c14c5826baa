#!/usr/bin/env tclsh
# Hodtherm test runner

set root [file normalize [file join [file dirname [info script]] ..]]
set file_time_limit 600
set passed 0
set failed 0
set misses {}

# Record a listed miss

# A test whose description begins with 'listed miss' names a case that the
# design or the procedure no longer meets, kept in the suite with its reason.
# It is printed and listed, and does not fail the run.
proc record_miss {name} {
    global misses
    lappend misses $name
    puts "  MISS  $name (listed miss)"
    flush stdout
}

# Record one result
proc record {name ok {detail {}}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "  pass  $name"
    } else {
        incr failed
        puts [string trimright "  FAIL  $name $detail"]
    }
    flush stdout
}

# Run one tcltest file

# Each file runs in its own tclsh under a time limit, so a crash or a hang
# counts against that file alone. A file that ends without its summary line,
# exits non-zero or skips a test has failed.
proc run_tcltest {path} {
    global file_time_limit
    set name [file tail $path]
    puts "== $name"
    set command [list | timeout $file_time_limit [info nameofexecutable] $path \
        -verbose {pass body error} 2>@1]
    if {[catch {open $command r} channel]} {
        record $name 0 "(could not start: $channel)"
        return
    }

    set counted 0
    set summary {}
    set listed {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^==== (\S+) listed miss\M} $line -> test]} {
            lappend listed $test
            puts "        $line"
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> test]} {
            record $test 1
            incr counted
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            if {$test in $listed} {
                record_miss $test
            } else {
                record $test 0
            }
            incr counted
        } elseif {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+\d+\s+Skipped\s+(\d+)\s+Failed\s+\d+$} \
                $line -> total skipped]} {
            set summary [list $total $skipped]
        } elseif {[string trim $line] ne ""} {
            puts "        $line"
        }
    }

    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "($message)"
        }
    }

    # Check the file's own count
    if {$status == 124} {
        record $name 0 "(timed out after $file_time_limit s)"
    } elseif {$status != 0} {
        record $name 0 "(exit status $status)"
    } elseif {$summary eq ""} {
        record $name 0 "(no summary line, so the file did not finish)"
    } else {
        lassign $summary total skipped
        if {$skipped > 0} {
            record $name 0 "(skipped tests: $skipped)"
        } elseif {$total == 0} {
            record $name 0 "(no tests ran)"
        } elseif {$total != $counted} {
            record $name 0 "($counted results read, $total reported)"
        }
    }
}

# Run every test file
cd $root
if {[auto_execok timeout] eq ""} {
    record runner 0 "(no timeout command on this machine)"
}
set files [lsort [glob -nocomplain -directory [file join $root tests tcl] *.test]]
if {[llength $files] == 0} {
    record runner 0 "(no test files under tests/tcl)"
}
foreach path $files {
    run_tcltest $path
}

if {[llength $misses] > 0} {
    puts "listed misses ([llength $misses]): [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
