# Hodtherm datasheet plots

source [file join [file dirname [info script]] .. lib hod_log.tcl]

namespace eval ::sheetplot {
    variable corners {tt ss_1v62 ff_1v98}
    variable temps {0 5 10 15 20 25 30 35 40 45 50 55 60 65 70}
    variable words 32
}

# Gather the model bench's sweep

# From one corner's run log of the model bench: the N=256 code and the error
# after the two-point trim at each sweep temperature, and the word chosen.
proc ::sheetplot::model_sweep {path} {
    variable temps
    set names {word error_max_c}
    foreach temp $temps {
        lappend names code_n256_t$temp error_c_t$temp
    }
    set figures [::hodlog::figures $path $names]
    set rows {}
    foreach temp $temps {
        lappend rows [list $temp [dict get $figures code_n256_t$temp] [dict get $figures error_c_t$temp]]
    }
    return [dict create word [format %d [expr {int([dict get $figures word])}]] error_max_c [dict get $figures error_max_c] rows $rows]
}

# Gather the trim bench's curve

# From one corner's run log of the trim bench: I2/I1 at every trim word.
proc ::sheetplot::trim_curve {path} {
    variable words
    set names {}
    for {set word 0} {$word < $words} {incr word} {
        lappend names rho_word$word
    }
    set figures [::hodlog::figures $path $names]
    set rows {}
    for {set word 0} {$word < $words} {incr word} {
        lappend rows [list $word [dict get $figures rho_word$word]]
    }
    return $rows
}

# Write one data file

proc ::sheetplot::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Draw the three plots

proc ::sheetplot::main {run_dir out_dir} {
    variable corners
    set work [file join $run_dir datasheet_plots]
    file mkdir $work
    set labels {tt tt ss_1v62 "ss, 1.62 V" ff_1v98 "ff, 1.98 V"}

    # Read every corner first, so that a missing run stops before any plot
    foreach corner $corners {
        set model($corner) [model_sweep [file join $run_dir spec model $corner command.log]]
        set trim($corner) [trim_curve [file join $run_dir spec trim ${corner}_temp_10 command.log]]
        write_rows [file join $work model_$corner.dat] [dict get $model($corner) rows]
        write_rows [file join $work trim_$corner.dat] $trim($corner)
        puts "datasheet_plots: $corner word [dict get $model($corner) word], largest error [dict get $model($corner) error_max_c] degC"
    }

    # Build the gnuplot script
    set common "set terminal pngcairo size 640,400 font 'DejaVu Sans,10'\nset grid\nset key top left\n"
    set script $common
    foreach {name xlabel ylabel column} {
        code "die temperature (degC)" "N=256 code after trim" 2
        error "die temperature (degC)" "error after two-point trim (degC)" 3
    } {
        append script "set output '[file join $out_dir datasheet-$name.png]'\n"
        append script "set xlabel '$xlabel'\nset ylabel '$ylabel'\n"
        if {$name eq "error"} {
            append script "set yrange \[-2.5:2.5\]\nset arrow 1 from 0,2 to 70,2 nohead dt 2\nset arrow 2 from 0,-2 to 70,-2 nohead dt 2\n"
        }
        set plots {}
        foreach corner $corners {
            lappend plots "'[file join $work model_$corner.dat]' using 1:$column with linespoints title '[dict get $labels $corner], word [dict get $model($corner) word]'"
        }
        append script "plot [join $plots {, }]\n"
        append script "unset arrow\nset autoscale y\n"
    }
    append script "set output '[file join $out_dir datasheet-trim.png]'\n"
    append script "set xlabel 'trim word'\nset ylabel 'I2/I1 at 10 degC'\nset logscale y\n"
    set plots {}
    foreach corner $corners {
        lappend plots "'[file join $work trim_$corner.dat]' using 1:2 with linespoints title '[dict get $labels $corner]'"
    }
    append script "plot [join $plots {, }]\n"

    # Run gnuplot
    set path [file join $work plots.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    exec gnuplot $path >@ stdout 2>@ stderr
    puts "datasheet_plots: wrote [file join $out_dir datasheet-code.png], datasheet-error.png and datasheet-trim.png"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/datasheet_plots.tcl RUN_DIR OUT_DIR"
        exit 2
    }
    if {[catch {::sheetplot::main {*}$argv} message]} {
        puts stderr "datasheet_plots: $message"
        exit 1
    }
}
