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

# convert takes temperature, word and N; wide gives the last conversion's
# count without saturation.
proc ::modelbench::sweep_reading {convert wide temp word n} {
    set reading [{*}$convert $temp $word $n]
    if {[dict get $reading status] ne "ok"} {
        error "model: conversion at $temp degC, word $word timed out"
    }
    return [dict merge $reading [dict create wide [{*}$wide]]]
}

# The model's last count, without saturation

# The product's conversion ends when its count reaches 16384, and the host's
# wide counter with it. Past that the count a wider counter would reach is
# N T_slow / T_fast of the model's rings, in whole fast edges.
proc ::modelbench::last_count {} {
    set last [::hodhost::last]
    if {[dict get $last ovf] == 0} {
        return [dict get $last wide]
    }
    return [expr {int(floor([dict get $last n] * [dict get $last period_slow_ns] / [dict get $last period_fast_ns]))}]
}

# Trim, calibrate and sweep the error after trim

# Returns the figures and, when the circuit's codes leave 14 bits, the reason
# that the calibration or the error sweep has no result. Such a circuit still
# gives its N=256 count at 0 degC, without saturation, at the word its search
# picks, so code_fits fails on a figure; any other failure is an error.
proc ::modelbench::trim_and_sweep {convert wide} {
    variable cold_c
    variable hot_c
    variable sweep_n
    variable sweep_temps
    set figures [dict create]

    # Trim and calibrate
    progress "cold insertion at $cold_c degC"
    if {[catch {::hodtrim::cold_insertion [list {*}$convert $cold_c] $cold_c} cold options]} {
        set search [::hodtrim::search [list {*}$convert $cold_c]]
        set word [dict get $search word]
        set reading [sweep_reading $convert $wide $cold_c $word $sweep_n]
        if {[dict get $reading ovf] == 0} {
            return -options $options $cold
        }
        dict set figures word $word
        dict set figures search_code_n8 [dict get $search code]
        dict set figures trim_saturated [::trimsearch::status_number [dict get $search status]]
        dict set figures wide_n256_cold [dict get $reading wide]
        set zero [sweep_reading $convert $wide 0 $word $sweep_n]
        dict set figures code_0c_n256 [dict get $zero wide]
        return [list $figures "the N=256 reading at $cold_c degC overflows at word $word, so the procedure refuses the calibration"]
    }
    set word [dict get $cold word]
    progress "word $word ([dict get $cold status]), N=256 code [dict get $cold reading code]"
    progress "hot insertion at $hot_c degC"
    set hot [::hodtrim::hot_insertion [list {*}$convert $hot_c] $hot_c $word]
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
    # has no temperature, so it ends the sweep after its count is kept.
    set errors {}
    foreach temp $sweep_temps {
        set reading [sweep_reading $convert $wide $temp $word $sweep_n]
        set suffix t[string map {. p} $temp]
        dict set figures code_n256_$suffix [dict get $reading code]
        dict set figures wide_n256_$suffix [dict get $reading wide]
        if {$temp == 0} {
            dict set figures code_0c_n256 [dict get $reading wide]
        }
        if {[dict get $reading ovf] != 0} {
            return [list $figures "the N=256 code at $temp degC overflows, so it has no temperature"]
        }
        if {[dict get $reading wide] != [dict get $reading code]} {
            error "model: the wide count [dict get $reading wide] differs from the code [dict get $reading code] at $temp degC"
        }
        set error [expr {[::hodtrim::temperature $calibration $sweep_n [dict get $reading code]] - $temp}]
        dict set figures error_c_$suffix [format %.4f $error]
        lappend errors $error
    }
    dict set figures error_max_c [format %.4f [expr {abs([::hodmeas::worst_abs $errors])}]]
    return [list $figures {}]
}

# Tell whether the run asks for the generator's part alone

# The bench parameter generator_only (SIGNOFF_GENERATOR_ONLY, which signoff
# writes as 1 or 1.0): 1 for the generator's block runs alone, 0 or unset
# for the whole bench.
proc ::modelbench::generator_only {} {
    if {![info exists ::env(SIGNOFF_GENERATOR_ONLY)]} {
        return 0
    }
    set value [string trim $::env(SIGNOFF_GENERATOR_ONLY)]
    if {![string is double -strict $value] || ($value != 0 && $value != 1)} {
        error "model: generator_only must be 0 or 1, not '$value'"
    }
    return [expr {$value == 1}]
}

proc ::modelbench::main {} {
    set began [clock seconds]
    set figures [dict create]
    set failure {}
    set refused {}
    if {[catch {
        ::hodmodel::setup
        progress "corner $::env(SIGNOFF_CORNER), VDD $::hodmodel::vdd V"

        if {[generator_only]} {
            # The generator's block runs and fit alone: they give the
            # mirrors' copy counts, which a slip in a mirror moves, in a
            # minute or two instead of the whole bench's runs
            set runs [::hodmodel::parameter_runs generator]
            set figures [dict get $runs figures]
            progress "the generator's block runs only (generator_only = 1)"
        } else {
            # Make the parameters
            set runs [::hodmodel::parameter_runs]
            set params [file join $::hodmodel::dir model_params.txt]
            ::hodmodel::write_params $params [dict get $runs params] [comments]
            progress "wrote $params"
            set figures [dict merge $figures [dict get $runs figures]]
            ::hodhost::setup $params

            lassign [trim_and_sweep ::hodhost::convert ::modelbench::last_count] swept refused
            set figures [dict merge $figures $swept]
            dict set figures conversions [llength $::hodhost::conversions]
        }
    } message]} {
        set failure $message
    }

    # Print the figures
    # Figures made before a failure are printed too, so that a saturated code
    # still shows its count; the bench then exits 1. A circuit whose codes
    # leave 14 bits is a result, not a failure: its error rows have no value
    # and fail, while code_fits shows its count.
    dict for {name value} $figures {
        puts "$name = $value"
    }
    if {$failure ne ""} {
        puts stderr $failure
        exit 1
    }
    if {$refused ne ""} {
        progress "no error after trim: $refused"
    }
    progress "done in [expr {[clock seconds] - $began}] s"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    ::modelbench::main
}
