# Hodtherm convert bench: code against the ring periods

source [file join [file dirname [info script]] .. lib hod_conversion.tcl]

# N=8, start at 80 us, as the deck sets them
set result [::hodconv::judge [file join $env(SIGNOFF_DIR) convert.txt] 8 80e-6]
puts "code = [dict get $result code]"
puts "expected_code = [format %.3f [dict get $result expected]]"
puts "code_error_counts = [format %.3f [dict get $result error]]"
puts "ready_us = [format %.2f [expr {[dict get $result ready_time] * 1e6}]]"
puts "f_fast_mhz = [format %.4f [expr {1e-6 / [dict get $result fast_period]}]]"
puts "f_slow_khz = [format %.4f [expr {1e-3 / [dict get $result slow_period]}]]"
