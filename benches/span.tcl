# Hodtherm span bench

# The convert bench's conversion at the nominal word, at 0 and at 70 degC,
# side by side, each in its own ngspice run through the trim search's
# converter.
source [file join [file dirname [info script]] trimsearch.tcl]
source [file join [file dirname [info script]] .. lib hod_parallel.tcl]

proc span_main {} {
    set temps {0 70}
    if {[catch {
        set jobs [lmap temp $temps {dict create word 14 temp $temp}]
        set results [::hodpar::run_conversions [file normalize $::env(SIGNOFF_DIR)] $jobs]
        set errors {}
        foreach temp $temps result $results {
            set reading [dict get $result reading]
            if {[dict get $reading status] ne "ok" || [dict get $reading ovf] != 0} {
                error "span: no valid conversion at $temp degC: $reading"
            }
            set code($temp) [dict get $reading code]
            set expected($temp) [dict get $result judged expected]
            lappend errors [dict get $result judged error]
            set live($temp) [dict get $result live]
        }
    } message]} {
        puts stderr $message
        exit 1
    }

    # Print the figures
    foreach temp $temps {
        puts "code_${temp}c = $code($temp)"
        puts "expected_${temp}c = [format %.3f $expected($temp)]"
        puts "i1_move_pct_${temp}c = [format %.4f [dict get $live($temp) i1_move_pct]]"
        puts "i2_move_pct_${temp}c = [format %.4f [dict get $live($temp) i2_move_pct]]"
    }
    puts "code_error_counts = [format %.3f [::hodmeas::worst_max $errors]]"
    puts "span_counts = [expr {$code(0) - $code(70)}]"
    # An estimate, not a measurement: the N=256 code at 0 degC as 32 times the
    # N=8 code (the model's code_fits row measures it)
    puts "code_n256_estimate_0c = [expr {32 * $code(0)}]"
}

span_main
