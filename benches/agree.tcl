# Hodtherm model agreement bench

source [file join [file dirname [info script]] .. lib hod_model_runs.tcl]
source [file join [file dirname [info script]] .. lib hod_model_host.tcl]
source [file join [file dirname [info script]] .. lib hod_parallel.tcl]

namespace eval ::agree {
    variable temps {0 35 70}
    variable word 14
    variable n 8
}

proc ::agree::progress {message} {
    puts "agree: $message"
    flush stdout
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

        # Convert on transistors, side by side with the model's block runs
        # The conversions need nothing from the block runs, so they start
        # first and are collected once the model's parameters are made.
        progress "converting on transistors at [join $temps {, }] degC, word $word, N=$n"
        set jobs [lmap temp $temps {dict create word $word temp $temp}]
        set handle [::hodpar::start_conversions $::hodmodel::dir $jobs]

        # Make the model's parameters
        set runs [::hodmodel::parameter_runs]
        set params [file join $::hodmodel::dir model_params.txt]
        ::hodmodel::write_params $params [dict get $runs params] \
            [list "Hodtherm model parameters, written by benches/agree.tcl at corner $::env(SIGNOFF_CORNER)"]
        ::hodhost::setup $params

        # Collect the transistor conversions
        set transistor [dict create]
        foreach temp $temps result [::hodpar::collect $handle] {
            set reading [dict get $result reading]
            if {[dict get $reading status] ne "ok"} {
                error "agree: the transistor conversion at $temp degC timed out"
            }
            set judged [dict get $result judged]
            dict set transistor $temp [dict create code [dict get $reading code] \
                ovf [dict get $reading ovf] expected [dict get $judged expected] \
                fast_period_ns [expr {[dict get $judged fast_period] * 1e9}] \
                slow_period_ns [expr {[dict get $judged slow_period] * 1e9}]]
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
    ::agree::main
}
