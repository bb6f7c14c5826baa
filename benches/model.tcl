# Hodtherm model bench

source [file join [file dirname [info script]] .. lib hod_model_runs.tcl]
source [file join [file dirname [info script]] .. lib hod_model_host.tcl]

namespace eval ::modelbench {
    variable cold_c 10
    variable hot_c 60
    variable sweep_n 256
    variable sweep_temps {0 5 10 15 20 25 30 35 40 45 50 55 60 65 70}
}

proc ::modelbench::progress {message} {
    puts "model: $message"
    flush stdout
}

# Name the run in the parameter file

proc ::modelbench::comments {} {
    set sources [::hodmodel::netlist_sources $::trimsearch::netlist]
    set extracted {}
    set schematic {}
    foreach cell $::trimsearch::cells {
        if {![dict exists $sources $cell]} {
            error "model: the netlist has no $cell"
        }
        lappend [dict get $sources $cell] $cell
    }
    return [list \
        "Hodtherm model parameters, written by benches/model.tcl (signoff bench model) at corner $::env(SIGNOFF_CORNER), VDD $::env(SIGNOFF_VDD) V" \
        "from block runs on [expr {[llength $extracted] ? "the extracted [join $extracted {, }]" : "no extracted cell"}][expr {[llength $schematic] ? " and the schematic [join $schematic {, }]" : ""}]"]
}

# Read a conversion for the error sweep

proc ::modelbench::sweep_reading {temp word n} {
    set reading [::hodhost::convert $temp $word $n]
    if {[dict get $reading status] ne "ok"} {
        error "model: conversion at $temp degC, word $word timed out"
    }
    return [dict merge $reading [dict create wide [dict get [::hodhost::last] wide]]]
}

proc ::modelbench::main {} {
    variable cold_c
    variable hot_c
    variable sweep_n
    variable sweep_temps
    set began [clock seconds]
    set figures [dict create]
    set failure {}
    if {[catch {
        ::hodmodel::setup
        progress "corner $::env(SIGNOFF_CORNER), VDD $::hodmodel::vdd V"

        # Make the parameters
        set runs [::hodmodel::parameter_runs]
        set params [file join $::hodmodel::dir model_params.txt]
        ::hodmodel::write_params $params [dict get $runs params] [comments]
        progress "wrote $params"
        set figures [dict merge $figures [dict get $runs figures]]
        ::hodhost::setup $params
        set converter ::hodhost::convert

        # Trim and calibrate
        progress "cold insertion at $cold_c degC"
        set cold [::hodtrim::cold_insertion [list $converter $cold_c] $cold_c]
        set word [dict get $cold word]
        progress "word $word ([dict get $cold status]), N=256 code [dict get $cold reading code]"
        progress "hot insertion at $hot_c degC"
        set hot [::hodtrim::hot_insertion [list $converter $hot_c] $hot_c $word]
        set calibration [::hodtrim::calibrate $cold $hot]
        dict set figures word $word
        dict set figures search_code_n8 [dict get $cold search code]
        dict set figures search_error_counts [dict get $cold search error_counts]
        dict set figures trim_saturated [::trimsearch::status_number [dict get $cold status]]
        dict set figures gain_c [dict get $calibration gain]
        dict set figures offset_c [dict get $calibration offset]
        dict set figures gain_q [dict get $calibration gain_q]
        dict set figures offset_q [dict get $calibration offset_q]

        # Sweep the error after trim
        # The firmware's temperature from the 14-bit code; a saturated code
        # has no temperature, so it stops the sweep after its count is kept.
        set errors {}
        foreach temp $sweep_temps {
            set reading [sweep_reading $temp $word $sweep_n]
            set suffix t[string map {. p} $temp]
            dict set figures code_n256_$suffix [dict get $reading code]
            dict set figures wide_n256_$suffix [dict get $reading wide]
            if {$temp == 0} {
                dict set figures code_0c_n256 [dict get $reading wide]
            }
            if {[dict get $reading ovf] != 0} {
                error "model: the N=256 code at $temp degC saturates (count [dict get $reading wide]), so it has no temperature"
            }
            if {[dict get $reading wide] != [dict get $reading code]} {
                error "model: the wide count [dict get $reading wide] differs from the code [dict get $reading code] at $temp degC"
            }
            set error [expr {[::hodtrim::temperature $calibration $sweep_n [dict get $reading code]] - $temp}]
            dict set figures error_c_$suffix [format %.4f $error]
            lappend errors $error
        }
        dict set figures error_max_c [format %.4f [expr {abs([::hodmeas::worst_abs $errors])}]]
        dict set figures conversions [llength $::hodhost::conversions]
    } message]} {
        set failure $message
    }

    # Print the figures
    # Figures made before a failure are printed too, so that a saturated code
    # still shows its count; the bench then exits 1.
    dict for {name value} $figures {
        puts "$name = $value"
    }
    if {$failure ne ""} {
        puts stderr $failure
        exit 1
    }
    progress "done in [expr {[clock seconds] - $began}] s"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    ::modelbench::main
}
