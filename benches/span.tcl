# Hodtherm span bench

# The convert bench's conversion at the nominal word, at 0 and at 70 degC,
# each in its own ngspice run through the trim search's converter.
source [file join [file dirname [info script]] trimsearch.tcl]

proc span_main {} {
    if {[catch {
        ::trimsearch::setup
        set errors {}
        foreach temp {0 70} {
            set reading [::trimsearch::convert 14 8 $temp]
            if {[dict get $reading status] ne "ok" || [dict get $reading ovf] != 0} {
                error "span: no valid conversion at $temp degC: $reading"
            }
            set code($temp) [dict get $reading code]
            lappend errors [dict get $::trimsearch::judged error]
            set expected($temp) [dict get $::trimsearch::judged expected]
        }
    } message]} {
        puts stderr $message
        exit 1
    }

    # Print the figures
    foreach temp {0 70} {
        puts "code_${temp}c = $code($temp)"
        puts "expected_${temp}c = [format %.3f $expected($temp)]"
    }
    puts "code_error_counts = [format %.3f [::hodmeas::worst_max $errors]]"
    puts "span_counts = [expr {$code(0) - $code(70)}]"
    # An estimate, not a measurement: the N=256 code at 0 degC as 32 times the
    # N=8 code (the model's code_fits row measures it)
    puts "code_n256_estimate_0c = [expr {32 * $code(0)}]"
}

span_main
