# Hodtherm model agreement bench

source [file join [file dirname [info script]] .. lib hod_model_runs.tcl]
source [file join [file dirname [info script]] .. lib hod_model_host.tcl]

namespace eval ::agree {
    variable temps {0 35 70}
    variable word 14
    variable n 8
}

proc ::agree::progress {message} {
    puts "agree: $message"
    flush stdout
}

# Convert on transistors

# Runs in its own tclsh with its own SIGNOFF_DIR, so that the three
# conversions run side by side. Prints one line for the parent to read.
proc ::agree::transistor_main {temp} {
    variable word
    variable n
    if {[catch {
        ::trimsearch::setup
        set reading [::trimsearch::convert $word $n $temp]
        if {[dict get $reading status] ne "ok"} {
            error "agree: the transistor conversion at $temp degC timed out"
        }
        set judged $::trimsearch::judged
        puts [format "agree_transistor temp %s code %d ovf %d expected %.4f fast_period_ns %.4f slow_period_ns %.4f" \
            $temp [dict get $reading code] [dict get $reading ovf] [dict get $judged expected] \
            [expr {[dict get $judged fast_period] * 1e9}] [expr {[dict get $judged slow_period] * 1e9}]]
    } message]} {
        puts stderr $message
        exit 1
    }
}

# Read a transistor conversion's report

proc ::agree::parse {output temp} {
    set found {}
    foreach line [split $output \n] {
        if {![string match "agree_transistor *" [string trim $line]]} {
            continue
        }
        if {![regexp {^\s*agree_transistor temp (\S+) code ([0-9]+) ovf ([01]) expected ([0-9.]+) fast_period_ns ([0-9.]+) slow_period_ns ([0-9.]+)\s*$} \
                $line -> reported code ovf expected fast slow]} {
            error "agree: garbled transistor report: '[string trim $line]'"
        }
        if {$found ne ""} {
            error "agree: the transistor conversion at $temp degC reported twice"
        }
        if {$reported ne $temp} {
            error "agree: the report for $temp degC came from $reported degC"
        }
        set found [dict create code [scan $code %d] ovf $ovf expected [scan $expected %f] \
            fast_period_ns [scan $fast %f] slow_period_ns [scan $slow %f]]
    }
    if {$found eq ""} {
        error "agree: no transistor report for $temp degC"
    }
    return $found
}

# Relative error of a model code, in %
proc ::agree::error_pct {model transistor} {
    foreach {name value} [list model $model transistor $transistor] {
        if {![string is integer -strict $value] || $value < 0} {
            error "agree: $name code '$value' is not a count"
        }
    }
    if {$transistor == 0} {
        error "agree: the transistor code is 0"
    }
    return [expr {100.0 * abs($model - $transistor) / double($transistor)}]
}

proc ::agree::main {} {
    variable temps
    variable word
    variable n
    set began [clock seconds]
    set figures [dict create]
    if {[catch {
        ::hodmodel::setup
        progress "corner $::env(SIGNOFF_CORNER), VDD $::hodmodel::vdd V"

        # Make the model's parameters
        set runs [::hodmodel::parameter_runs]
        set params [file join $::hodmodel::dir model_params.txt]
        ::hodmodel::write_params $params [dict get $runs params] \
            [list "Hodtherm model parameters, written by benches/agree.tcl at corner $::env(SIGNOFF_CORNER)"]
        ::hodhost::setup $params

        # Convert on transistors, side by side
        set children {}
        foreach temp $temps {
            set folder [file join $::hodmodel::dir transistor_$temp]
            file delete -force $folder
            file mkdir $folder
            set ::env(SIGNOFF_DIR) $folder
            lappend children $temp [open |[list [info nameofexecutable] [file normalize [info script]] -transistor $temp 2>@1] r]
        }
        set ::env(SIGNOFF_DIR) $::hodmodel::dir
        progress "converting on transistors at [join $temps {, }] degC, word $word, N=$n"
        set transistor [dict create]
        set failures {}
        foreach {temp channel} $children {
            set output [read $channel]
            if {[catch {close $channel} message]} {
                lappend failures "at $temp degC: [string trim $output]"
                continue
            }
            dict set transistor $temp [parse $output $temp]
        }
        if {[llength $failures] > 0} {
            error "agree: transistor conversions failed [join $failures {; }]"
        }

        # Convert on the model and compare
        set errors {}
        foreach temp $temps {
            set reading [::hodhost::convert $temp $word $n]
            if {[dict get $reading status] ne "ok" || [dict get $reading ovf] != 0} {
                error "agree: the model's conversion at $temp degC gave no code: $reading"
            }
            set model [::hodhost::last]
            set measured [dict get $transistor $temp]
            if {[dict get $measured ovf] != 0} {
                error "agree: the transistor conversion at $temp degC overflowed"
            }
            set error [error_pct [dict get $reading code] [dict get $measured code]]
            lappend errors $error
            dict set figures code_model_t$temp [dict get $reading code]
            dict set figures code_transistor_t$temp [dict get $measured code]
            dict set figures expected_transistor_t$temp [format %.3f [dict get $measured expected]]
            dict set figures period_fast_model_ns_t$temp [format %.3f [dict get $model period_fast_ns]]
            dict set figures period_fast_transistor_ns_t$temp [format %.3f [dict get $measured fast_period_ns]]
            dict set figures period_slow_model_ns_t$temp [format %.2f [dict get $model period_slow_ns]]
            dict set figures period_slow_transistor_ns_t$temp [format %.2f [dict get $measured slow_period_ns]]
            dict set figures error_pct_t$temp [format %.3f $error]
        }
        dict set figures error_max_pct [format %.3f [::hodmeas::worst_max $errors]]
    } message]} {
        dict for {name value} $figures {
            puts "$name = $value"
        }
        puts stderr $message
        exit 1
    }

    # Print the figures
    dict for {name value} $figures {
        puts "$name = $value"
    }
    progress "done in [expr {[clock seconds] - $began}] s"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[lindex $argv 0] eq "-transistor"} {
        ::agree::transistor_main [lindex $argv 1]
    } else {
        ::agree::main
    }
}
