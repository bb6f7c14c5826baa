# Hodtherm trim settle bench

# A conversion that starts the procedure's settle time after the trim word
# changes on the running macro, against a fresh start at the new word. Both
# run through the trim search's converter at the row's temperature.
source [file join [file dirname [info script]] trimsearch.tcl]

proc trimsettle_main {} {
    # Change the word across every bit, from the highest ratio to the lowest
    set from 31
    set word 0
    set change 100e-6

    if {[catch {
        ::trimsearch::setup
        ::trimsearch::progress "word $from to $word at [expr {$change * 1e6}] us, settle $::hodtrim::settle_us us"
        set changed [::trimsearch::convert $word 8 {} $from $change]
        set fresh [::trimsearch::convert $word 8]
        foreach reading [list $changed $fresh] {
            if {[dict get $reading status] ne "ok" || [dict get $reading ovf] != 0} {
                error "trimsettle: no valid conversion: $reading"
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }

    # Print the figures
    puts "code_changed = [dict get $changed code]"
    puts "code_fresh = [dict get $fresh code]"
    puts "settle_us = $::hodtrim::settle_us"
    puts "settle_error_counts = [expr {abs([dict get $changed code] - [dict get $fresh code])}]"
}

trimsettle_main
