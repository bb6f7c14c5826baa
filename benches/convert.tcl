# Hodtherm convert bench

# The whole macro at N=8 and the nominal trim word, at the row's temperature,
# through the trim search's converter: the conversion starts from the live
# operating point, the code is read when ready rises and compared with
# N x T_slow / T_fast measured on the rings' clocks of the same run.
source [file join [file dirname [info script]] trimsearch.tcl]

proc convert_main {} {
    set word 14
    if {[catch {
        ::trimsearch::setup
        set reading [::trimsearch::convert $word 8]
        if {[dict get $reading status] ne "ok" || [dict get $reading ovf] != 0} {
            error "convert: no valid conversion at word $word: $reading"
        }
    } message]} {
        puts stderr $message
        exit 1
    }

    # Print the figures
    set judged $::trimsearch::judged
    set live $::trimsearch::live
    puts "code = [dict get $reading code]"
    puts "expected_code = [format %.3f [dict get $judged expected]]"
    puts "code_error_counts = [format %.3f [dict get $judged error]]"
    puts "ready_us = [format %.2f [expr {[dict get $judged ready_time] * 1e6}]]"
    puts "f_fast_mhz = [format %.4f [expr {1e-6 / [dict get $judged fast_period]}]]"
    puts "f_slow_khz = [format %.4f [expr {1e-3 / [dict get $judged slow_period]}]]"
    puts "i1_op_na = [format %.4f [dict get $live i1_op_na]]"
    puts "i2_op_na = [format %.4f [dict get $live i2_op_na]]"
    puts "i1_move_pct = [format %.4f [dict get $live i1_move_pct]]"
    puts "i2_move_pct = [format %.4f [dict get $live i2_move_pct]]"
}

convert_main
