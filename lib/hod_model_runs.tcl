# Hodtherm model parameter runs

source [file join [file dirname [info script]] .. benches trimsearch.tcl]
source [file join [file dirname [info script]] hod_probe.tcl]
source [file join [file dirname [info script]] hod_ring.tcl]
source [file join [file dirname [info script]] hod_fit.tcl]

namespace eval ::hodmodel {
    variable root $::trimsearch_root
    variable kelvin_offset 273.15
    variable boltzmann_over_q 8.617333262e-5

    # Reference point of every fit
    variable temp_ref_c 35.0
    variable word_nominal 14

    # Generator points: a temperature sweep at the nominal word, every word
    # at three temperatures, and check points between them
    variable gen_temps {0 5 10 15 20 25 30 35 40 45 50 55 60 65 70}
    variable word_temps {0 35 70}
    variable check_temps {10 60}
    variable check_words {0 7 21 31}

    # Settling: each point starts from its operating point, with the supply
    # and the trim pins steady, and runs 70 us on; each current is averaged
    # over its last 20 us and over the first 20 us, from the operating point
    # on. The two must agree within settle_pct, so that a point whose
    # operating point was not the live state is refused, as is one whose log
    # shows that the operating point fell back to a transient one. From a
    # supply ramp the drawn generator needed over 400 us to settle (at 400 us
    # the mirror current at ff_1v98, 0 degC, word 28 still moved 0.31%), so
    # the ramp cost 600 us a point.
    variable gen_stop_us 70
    variable settle_pct 0.2

    # Ring points: five temperatures and four tail currents spanning the
    # reference currents that the generator runs give, widened by
    # ring_margin at each end
    variable ring_temps {0 17.5 35 52.5 70}
    variable ring_current_count 4
    variable ring_margin 1.15

    # Ring timing: the periods timed, the time after enable before the first,
    # and the lowest frequency for each nA of tail reference that a run is
    # made long enough for: 0.8 and 0.5 times the ring benches' lower limits
    # (ring8 0.02 MHz at 4 nA, ring2 0.5 MHz at 32 nA). The two halves of the
    # timed periods must agree within ring_settle_pct. The eight-stage ring
    # waits 150 us: after 60 us its frequency at ss_1v62, 35 degC and 4.1 nA
    # still moved 0.115% between the halves.
    #
    # The largest step is step_ns, about a two-hundredth of the shortest
    # period: at 100 ns the eight-stage ring's periods at 15 nA scattered by
    # 1%. A step scaled with the period does not serve: at 3.2 nA and 17.5
    # or 0 degC a 196 ns step (a 400th of the floor period) read the
    # frequency 0.6% to 2% high against 40 ns, where 40 and 20 ns agree
    # within 0.02%.
    #
    # A point runs until its ring has given cycles + 2 edges after the
    # settling time, looked at first where they would come at look_factor
    # times the floor frequency and then every look_share of a floor
    # period, and at most for cycles + 3 floor periods.
    variable ring_setup {
        hod_ring8 {cycles 8 settle_us 150 floor_mhz_per_na 0.004 on_us 5 step_ns 40}
        hod_ring2 {cycles 10 settle_us 10 floor_mhz_per_na 0.0078 on_us 2 step_ns 5}
    }
    variable look_factor 2.0
    variable look_share 0.25

    # At the lowest currents the two halves of four periods each differ by
    # about one 40 ns step (0.11% of a 60 us period at ff_1v98, 0 degC,
    # 4.3 nA, after 150 us), so they must agree within 0.25%.
    variable ring_settle_pct 0.25

    # Each ring's nets in spice/hod_core.spice for the deck's op, on and clk,
    # whose wire loads the ring decks repeat: the macro's 3 fF on each ring
    # output is about a tenth of a two-stage ring node's own capacitance.
    variable ring_core_nets {
        hod_ring2 {op fast_p on fast_n clk CLK_FAST}
        hod_ring8 {op slow_p on slow_n clk CLK_SLOW}
    }

    # ngspice runs at a time, and the hang guard of each (a simulation that
    # works takes under two minutes). The generator's points are dealt among
    # jobs decks, the eight-stage ring's among jobs - 1 beside the two-stage
    # ring's one deck: with a planted fault that slows the slow ring threefold
    # its two decks took 302 s at ff_1v98, while the runs before and after
    # them take about 40 s and 2 min.
    variable jobs 5
    variable time_limit 1800

    # Set by setup
    variable dir {}
    variable vdd {}
}

# Report progress

proc ::hodmodel::progress {message} {
    puts "model runs: $message"
    flush stdout
}

# Read the environment

proc ::hodmodel::setup {} {
    variable dir
    variable vdd
    ::trimsearch::setup
    set dir $::trimsearch::dir
    set vdd $::trimsearch::vdd
}

# Name the source of each cell in a netlist

# signoff writes '* NAME, extracted by Magic' above a drawn cell's
# subcircuit; any other cell comes from its schematic.
proc ::hodmodel::netlist_sources {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "hodmodel: no readable netlist '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set sources [dict create]
    set previous {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set name [string tolower $name]
            if {[dict exists $sources $name]} {
                error "hodmodel: '$path' defines $name twice"
            }
            if {[regexp -nocase "^\\*\\s*$name, extracted by magic\\s*$" $previous]} {
                dict set sources $name extracted
            } else {
                dict set sources $name schematic
            }
        }
        if {[string trim $line] ne ""} {
            set previous [string trim $line]
        }
    }
    if {[dict size $sources] == 0} {
        error "hodmodel: '$path' defines no subcircuit"
    }
    return $sources
}

# Write a deck from a template

# Fills the @KEY@ placeholders, then the device probes @ID(path)@ and
# @SAVE(path)@ against the netlist in use.
proc ::hodmodel::write_deck {template path values} {
    variable root
    set channel [open [file join $root benches $template] r]
    set text [read $channel]
    close $channel
    set text [::trimsearch::fill $text $values]
    set cells [dict create]
    foreach {instance cell} {xgen hod_gen xtrim hod_trim xmirror hod_mirror} {
        dict set cells $instance [list $cell [file join $root spice $cell.spice]]
    }
    # Fill each distinct probe once, since a sweep repeats them at every point
    set probes {}
    foreach probe [lsort -unique [regexp -all -inline {@(?:ID|SAVE)\([A-Za-z0-9_.]+\)@} $text]] {
        lappend probes $probe [::hodprobe::fill_deck $probe $::trimsearch::netlist $cells]
    }
    set text [string map $probes $text]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run decks, a few at a time

# Each deck runs in its own folder, one ngspice thread each, and writes its
# log beside it. A deck that exits non-zero, times out or logs an error
# fails the bench.
proc ::hodmodel::run_decks {decks} {
    variable jobs
    variable time_limit
    set queue $decks
    while {[llength $queue] > 0} {
        set group [lrange $queue 0 [expr {$jobs - 1}]]
        set queue [lrange $queue $jobs end]
        set running {}
        foreach deck $group {
            set log [file rootname $deck].log
            set began($deck) [clock milliseconds]
            # Opened for writing, since a pipe read from can't have its
            # output sent to a file; ngspice in batch mode reads no input.
            set channel [open |[list timeout --kill-after=30 $time_limit \
                ngspice -b $deck >& $log] w]
            lappend running $deck $channel
        }
        foreach {deck channel} $running {
            set log [file rootname $deck].log
            set status 0
            if {[catch {close $channel} message options]} {
                set code [dict get $options -errorcode]
                if {[lindex $code 0] ne "CHILDSTATUS"} {
                    error "hodmodel: could not run ngspice on $deck: $message"
                }
                set status [lindex $code 2]
            }
            if {$status == 124 || $status == 137} {
                error "hodmodel: ngspice timed out after $time_limit s on $deck"
            }
            if {$status != 0} {
                error "hodmodel: ngspice exited with status $status on $deck, see $log"
            }
            set failure [::trimsearch::log_failure $log]
            if {$failure ne ""} {
                error "hodmodel: ngspice failed on $deck ($failure), see $log"
            }
            progress [format "%s done in %.0f s" [file tail [file dirname $deck]] \
                [expr {([clock milliseconds] - $began($deck)) / 1000.0}]]
        }
    }
}

# ---- generator runs ---------------------------------------------------------

# Control lines for the generator points

# The temperature is set after reset, because reset brings back the
# header's .temp.
proc ::hodmodel::gen_points {pairs} {
    variable gen_stop_us
    set stop $gen_stop_us
    set late [expr {$stop - 20}]
    set early 0
    set early_end 20
    set text {}
    foreach {temp word} $pairs {
        append text [string map [list @T@ $temp @W@ $word @STOP@ $stop @LATE@ $late \
            @EARLY@ $early @EARLY_END@ $early_end] {
* point at @T@ degC, word @W@
alterparam word = @W@
reset
set temp = @T@
tran 1u @STOP@u
let i_branch1 = @ID(xgen.xn1c)@
let i_branch2 = @ID(xgen.xn2c)@
let i_mirror1 = @ID(xmirror.xd1)@
let i_mirror2 = @ID(xmirror.xd2)@
let i1 = -1
let i2 = -1
let m1 = -1
let m2 = -1
let e1 = -1
let e2 = -1
let f1 = -1
let f2 = -1
meas tran i1 avg i_branch1 from=@LATE@u to=@STOP@u
meas tran i2 avg i_branch2 from=@LATE@u to=@STOP@u
meas tran m1 avg i_mirror1 from=@LATE@u to=@STOP@u
meas tran m2 avg i_mirror2 from=@LATE@u to=@STOP@u
meas tran e1 avg i_branch1 from=@EARLY@u to=@EARLY_END@u
meas tran e2 avg i_branch2 from=@EARLY@u to=@EARLY_END@u
meas tran f1 avg i_mirror1 from=@EARLY@u to=@EARLY_END@u
meas tran f2 avg i_mirror2 from=@EARLY@u to=@EARLY_END@u
echo "model_gen_point @T@ @W@ $&i1 $&i2 $&m1 $&m2 $&e1 $&e2 $&f1 $&f2"
}]
    }
    return $text
}

# Read the generator points of a log

# Each line 'model_gen_point T W i1 i2 m1 m2 e1 e2 f1 f2' in A, late and
# early. Every pair asked for must stand once, every current must be
# positive (a failed measure keeps -1), and each late current must agree
# with its early one within settle_pct. Returns a list of dicts with temp,
# word, i1_na, i2_na, mirror1_na, mirror2_na.
proc ::hodmodel::read_gen_points {path pairs {settle_pct {}}} {
    if {$settle_pct eq ""} {
        set settle_pct $::hodmodel::settle_pct
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "hodmodel: no readable log '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set fallback [::hodlive::op_fallback $text]
    if {$fallback ne ""} {
        error "hodmodel: an operating point in $path fell back to a transient one ('$fallback')"
    }
    set lines [split $text \n]
    set found [dict create]
    foreach line $lines {
        if {![regexp {^\s*model_gen_point\M(.*)$} $line -> rest]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        if {[llength $fields] != 10} {
            error "hodmodel: garbled generator point in $path: '[string trim $line]'"
        }
        set fields [::hodmeas::numbers $fields "generator point"]
        set key [format "%g %d" [lindex $fields 0] [expr {int([lindex $fields 1])}]]
        if {[dict exists $found $key]} {
            error "hodmodel: generator point $key stands twice in $path"
        }
        dict set found $key $fields
    }
    set points {}
    foreach {temp word} $pairs {
        set key [format "%g %d" $temp $word]
        if {![dict exists $found $key]} {
            error "hodmodel: generator point at $temp degC, word $word is missing from $path"
        }
        lassign [dict get $found $key] - - i1 i2 m1 m2 e1 e2 f1 f2
        foreach name {i1 i2 m1 m2 e1 e2 f1 f2} {
            if {[set $name] <= 0} {
                error "hodmodel: generator point $key has no current $name in $path"
            }
        }
        foreach {late early} {i1 e1 i2 e2 m1 f1 m2 f2} {
            set change [expr {100.0 * abs([set $late] - [set $early]) / [set $late]}]
            if {$change > $settle_pct} {
                error [format "hodmodel: generator point %s has not settled: %s moved %.3g%% from the first 20 us to the last" \
                    $key $late $change]
            }
        }
        lappend points [dict create temp $temp word $word i1_na [expr {$i1 * 1e9}] \
            i2_na [expr {$i2 * 1e9}] mirror1_na [expr {$m1 * 1e9}] mirror2_na [expr {$m2 * 1e9}]]
    }
    return $points
}

# ---- ring runs --------------------------------------------------------------

# Wire loads of a ring in the macro

# The capacitors that spice/hod_core.spice hangs from a ring's nets to VSS,
# as deck lines on the ring deck's nets. Each net must carry exactly one.
proc ::hodmodel::ring_loads {core ring} {
    variable ring_core_nets
    if {![dict exists $ring_core_nets $ring]} {
        error "hodmodel: no core nets listed for $ring"
    }
    if {[catch {open $core r} channel]} {
        error "hodmodel: cannot read the core netlist '$core'"
    }
    set text [read $channel]
    close $channel
    set lines {}
    dict for {deck_net core_net} [dict get $ring_core_nets $ring] {
        set found [regexp -all -inline -line -nocase \
            "^\\s*(c\\S*)\\s+$core_net\\s+VSS\\s+(\\S+)\\s*\$" $text]
        if {[llength $found] != 3} {
            error "hodmodel: the core netlist has [expr {[llength $found] / 3}] wire loads on $core_net, not one"
        }
        lappend lines "[lindex $found 1]_$deck_net $deck_net 0 [lindex $found 2]"
    }
    return [join $lines \n]
}

# Control lines for the ring points

# Each point runs until its ring has given the edges that ::hodring times,
# or for at most the settling time and cycles + 3 periods at the floor
# frequency, and writes its table as ring_<index>.txt in the deck's folder.
# Ring edges are rising zero crossings of op - on, as ::hodring counts them;
# the deck counts those after the settling time each time it looks.
proc ::hodmodel::ring_points {folder ring points} {
    set text {}
    foreach point $points {
        dict with point {}
        set plan [ring_plan $ring $current_na]
        set count_lines [string map [list @SETTLED@ [format %.6g [dict get $plan settled_us]]] {
let ring_d = v(op) - v(on)
let ring_n = length(ring_d)
let ring_before = ring_d[0,ring_n-2]
let ring_after = ring_d[1,ring_n-1]
let ring_t = time[1,ring_n-1]
let ring_up = (ring_before lt 0) * (ring_after ge 0) * (ring_t gt @SETTLED@e-6)
let ring_edges = mean(ring_up) * length(ring_up)}]
        append text [string map [list @INDEX@ $index @T@ $temp \
            @I@ [format %.6g [expr {$current_na * 1e-9}]] \
            @STOP@ [format %.6g [dict get $plan stop_us]] \
            @FIRST@ [format %.6g [dict get $plan first_us]] \
            @LOOK@ [format %.6g [dict get $plan look_us]] \
            @STEP@ [format %.6g [dict get $plan step_ns]] \
            @NEEDED@ [dict get $plan edges] @COUNT@ $count_lines \
            @TABLE@ [file join $folder ring_$index.txt]] {
* point @INDEX@ at @T@ degC
alterparam ibias = @I@
reset
set temp = @T@
delete all
let ring_until = @FIRST@e-6
stop when time > $&ring_until
tran @STEP@n @STOP@u 0 @STEP@n
@COUNT@
while ring_edges < @NEEDED@
  if ring_until >= @STOP@e-6
    break
  end
  let ring_until = ring_until + @LOOK@e-6
  delete all
  stop when time > $&ring_until
  resume
  @COUNT@
end
let en = v(en)
let op = v(op)
let on = v(on)
let clk = v(clk)
wrdata @TABLE@ en op on clk
}]
    }
    return $text
}

# Plan one ring point

# The step, the edges to wait for after the settling time, when to look
# first and how often after, and the longest run, all in us or ns, for a
# ring at a tail reference of current_na.
proc ::hodmodel::ring_plan {ring current_na} {
    variable ring_setup
    variable look_factor
    variable look_share
    if {![dict exists $ring_setup $ring]} {
        error "hodmodel: no ring timing listed for $ring"
    }
    if {![string is double -strict $current_na] || $current_na <= 0} {
        error "hodmodel: ring tail reference '$current_na' nA is not positive"
    }
    set setup [dict get $ring_setup $ring]
    set cycles [dict get $setup cycles]
    set on_us [dict get $setup on_us]
    set settle_us [dict get $setup settle_us]
    set floor_period_us [expr {1.0 / ([dict get $setup floor_mhz_per_na] * $current_na)}]
    set step_ns [dict get $setup step_ns]
    set edges [expr {$cycles + 2}]
    set settled_us [expr {$on_us + $settle_us}]
    set stop_us [expr {$settled_us + ($cycles + 3) * $floor_period_us}]
    set first_us [expr {min($stop_us, $settled_us + $edges * $floor_period_us / $look_factor)}]
    return [dict create step_ns $step_ns edges $edges settled_us $settled_us \
        first_us $first_us look_us [expr {$look_share * $floor_period_us}] stop_us $stop_us]
}

# Time one ring table

# The periods that begin settle_us or more after the enable edge are timed
# by ::hodring::measure, which also checks the restored clock. The first and
# second halves of them must give the same frequency within tolerance_pct.
proc ::hodmodel::time_ring {path vdd settle_us cycles tolerance_pct} {
    if {![string is integer -strict $cycles] || $cycles < 2 || $cycles % 2 != 0} {
        error "hodmodel: the ring cycles timed must be even and at least 2, not '$cycles'"
    }
    set table [::hodring::read $path]
    lassign [::hodring::edges $table $vdd] enable edges
    set skip 0
    foreach edge $edges {
        if {$edge < $enable + $settle_us * 1e-6} {
            incr skip
        }
    }
    set whole [::hodring::measure_table $table $vdd $skip $cycles]
    set half [expr {$cycles / 2}]
    set first [dict get [::hodring::measure_table $table $vdd $skip $half] f_mhz]
    set second [dict get [::hodring::measure_table $table $vdd [expr {$skip + $half}] $half] f_mhz]
    set drift [expr {100.0 * abs($second / $first - 1.0)}]
    if {$drift > $tolerance_pct} {
        error [format "hodmodel: the ring in %s has not settled: its frequency moves %.3f%% between the halves" \
            $path $drift]
    }
    return [dict create f_mhz [dict get $whole f_mhz] drift_pct $drift skipped $skip]
}

# Time the ring points

# Returns the points with f_mhz and drift_pct added, each from its table.
proc ::hodmodel::read_ring_points {folder ring points vdd} {
    variable ring_setup
    variable ring_settle_pct
    set setup [dict get $ring_setup $ring]
    set result {}
    foreach point $points {
        set path [file join $folder ring_[dict get $point index].txt]
        if {[catch {time_ring $path $vdd [dict get $setup settle_us] [dict get $setup cycles] \
                $ring_settle_pct} timed]} {
            error "hodmodel: $ring at [dict get $point temp] degC and [format %.4g [dict get $point current_na]] nA: $timed"
        }
        dict set point f_mhz [dict get $timed f_mhz]
        dict set point drift_pct [dict get $timed drift_pct]
        lappend result $point
    }
    return $result
}

# Spread the ring currents

# count currents in equal ratios from low/margin to high*margin
proc ::hodmodel::ring_currents {low high count margin} {
    foreach {name value} [list low $low high $high margin $margin] {
        if {![string is double -strict $value] || $value <= 0} {
            error "hodmodel: ring current $name '$value' is not positive"
        }
    }
    if {$high < $low} {
        error "hodmodel: ring currents from $low to $high run backwards"
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "hodmodel: ring current count '$count' is under 2"
    }
    set first [expr {$low / $margin}]
    set step [expr {pow($high * $margin / $first, 1.0 / ($count - 1))}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$first * pow($step, $index)}]
    }
    return $result
}

# ---- fits -------------------------------------------------------------------

proc ::hodmodel::thermal_voltage {temp_c} {
    variable kelvin_offset
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($temp_c + $kelvin_offset)}]
}

# Fit a cubic in temperature

# value = c0 + c1 dT + c2 dT^2 + c3 dT^3, with dT from the reference
# temperature. Returns the coefficients and the residuals in point order.
proc ::hodmodel::fit_cubic {temps values temp_ref} {
    set rows {}
    foreach temp [::hodmeas::numbers $temps temperatures] {
        set delta [expr {$temp - $temp_ref}]
        lappend rows [list 1.0 $delta [expr {$delta ** 2}] [expr {$delta ** 3}]]
    }
    set fit [::hodfit::linear $rows $values]
    return [list $fit [::hodfit::residuals $rows $values $fit]]
}

# Fit the generator and mirrors at the nominal word

# From dicts with temp, i1_na, i2_na, mirror1_na and mirror2_na:
# ln rho V_T, ln I_T and the log of each mirror's ratio to its branch, each
# a cubic in dT. Returns the model's parameters and the largest misfit of
# rho, I_T and each ratio in %.
proc ::hodmodel::fit_nominal {points temp_ref} {
    set temps {}
    set ratio_values {}
    set current_values {}
    set slow_values {}
    set fast_values {}
    foreach point $points {
        set temp [dict get $point temp]
        foreach key {i1_na i2_na mirror1_na mirror2_na} {
            if {[dict get $point $key] <= 0} {
                error "hodmodel: nominal point at $temp degC has $key that is not positive"
            }
        }
        set i1 [dict get $point i1_na]
        set i2 [dict get $point i2_na]
        lappend temps $temp
        lappend ratio_values [expr {log($i2 / $i1) * [thermal_voltage $temp]}]
        lappend current_values [expr {log($i1 + $i2)}]
        lappend slow_values [expr {log([dict get $point mirror1_na] / $i1)}]
        lappend fast_values [expr {log([dict get $point mirror2_na] / $i2)}]
    }
    if {[llength [lsort -unique -real $temps]] < 5} {
        error "hodmodel: the nominal sweep needs 5 temperatures or more, not [llength [lsort -unique -real $temps]]"
    }
    lassign [fit_cubic $temps $ratio_values $temp_ref] vx ratio_residuals
    lassign [fit_cubic $temps $current_values $temp_ref] it current_residuals
    lassign [fit_cubic $temps $slow_values $temp_ref] slow slow_residuals
    lassign [fit_cubic $temps $fast_values $temp_ref] fast fast_residuals

    # Misfit, as ratios
    set ratio_misfit 0.0
    foreach residual $ratio_residuals temp $temps {
        set ratio_misfit [expr {max($ratio_misfit, 100.0 * abs(exp($residual / [thermal_voltage $temp]) - 1.0))}]
    }
    set misfits [dict create ratio $ratio_misfit]
    foreach name {current slow fast} {
        set worst 0.0
        foreach residual [set ${name}_residuals] {
            set worst [expr {max($worst, 100.0 * abs(exp($residual) - 1.0))}]
        }
        dict set misfits $name $worst
    }

    set params [dict create]
    foreach name {gen_vx_v gen_vx_tc_v_per_c gen_vx_tc2_v_per_c2 gen_vx_tc3_v_per_c3} value $vx {
        dict set params $name $value
    }
    dict set params gen_it_na [expr {exp([lindex $it 0])}]
    foreach name {gen_it_tc_per_c gen_it_tc2_per_c2 gen_it_tc3_per_c3} value [lrange $it 1 end] {
        dict set params $name $value
    }
    foreach side {slow fast} {
        set fit [set $side]
        dict set params mirror_${side}_ratio [expr {exp([lindex $fit 0])}]
        foreach name {tc_per_c tc2_per_c2 tc3_per_c3} value [lrange $fit 1 end] {
            dict set params mirror_${side}_$name $value
        }
    }
    return [dict create params $params misfits $misfits]
}

# Per-word terms at one temperature

# ln(rho_w / rho_nominal) and ln(I_T,w / I_T,nominal) for every word, and
# each mirror's slope of reference current against branch current over the
# words, from points at one temperature that hold all 32 words.
proc ::hodmodel::word_terms {points nominal} {
    set ratios [dict create]
    set currents [dict create]
    set slow_rows {}
    set slow_values {}
    set fast_rows {}
    set fast_values {}
    foreach point $points {
        set word [dict get $point word]
        if {[dict exists $ratios $word]} {
            error "hodmodel: word $word stands twice among the word points"
        }
        dict set ratios $word [expr {[dict get $point i2_na] / [dict get $point i1_na]}]
        dict set currents $word [expr {[dict get $point i2_na] + [dict get $point i1_na]}]
        lappend slow_rows [list 1.0 [dict get $point i1_na]]
        lappend slow_values [dict get $point mirror1_na]
        lappend fast_rows [list 1.0 [dict get $point i2_na]]
        lappend fast_values [dict get $point mirror2_na]
    }
    for {set word 0} {$word < 32} {incr word} {
        if {![dict exists $ratios $word]} {
            error "hodmodel: word $word is missing from the word points"
        }
    }
    set result [dict create]
    for {set word 0} {$word < 32} {incr word} {
        dict set result lnrho_$word [expr {log([dict get $ratios $word] / [dict get $ratios $nominal])}]
        dict set result lnit_$word [expr {log([dict get $currents $word] / [dict get $currents $nominal])}]
    }
    dict set result slow_slope [lindex [::hodfit::linear $slow_rows $slow_values] 1]
    dict set result fast_slope [lindex [::hodfit::linear $fast_rows $fast_values] 1]
    return $result
}

# Fit one ring

# ln f = ln f_ref + a1 dT + a2 dT^2 + (g + g_tc dT) u + g2 u^2, with
# u = ln(I / reference), from dicts with temp, current_na and f_mhz. Returns
# the coefficients and the largest misfit of f in %.
proc ::hodmodel::fit_ring {points reference temp_ref} {
    set rows {}
    set values {}
    foreach point $points {
        set delta [expr {[dict get $point temp] - $temp_ref}]
        set current [dict get $point current_na]
        set f [dict get $point f_mhz]
        if {$current <= 0 || $f <= 0} {
            error "hodmodel: ring point at [dict get $point temp] degC has a current or frequency that is not positive"
        }
        set u [expr {log($current / $reference)}]
        lappend rows [list 1.0 $delta [expr {$delta * $delta}] $u [expr {$delta * $u}] [expr {$u * $u}]]
        lappend values [expr {log($f)}]
    }
    set fit [::hodfit::linear $rows $values]
    set misfit 0.0
    foreach residual [::hodfit::residuals $rows $values $fit] {
        set misfit [expr {max($misfit, 100.0 * abs(exp($residual) - 1.0))}]
    }
    lassign $fit c0 c1 c2 c3 c4 c5
    return [dict create f_mhz [expr {exp($c0)}] f_tc_per_c $c1 f_tc2_per_c2 $c2 \
        g $c3 g_tc_per_c $c4 g2 $c5 misfit_pct $misfit]
}

# ---- the model's equations, for checks ----------------------------------------

# These repeat model/hod_model.sv's generator and mirror equations, so that
# the fitted parameters can be checked against block points they were not
# fitted to.

proc ::hodmodel::cubic {params names c0 temp} {
    set delta [expr {double($temp) - [dict get $params temp_ref_c]}]
    lassign [lmap name $names {dict get $params $name}] c1 c2 c3
    return [expr {$c0 + $delta * ($c1 + $delta * ($c2 + $delta * $c3))}]
}

proc ::hodmodel::word_term {params low mid high temp} {
    set a [dict get $params word_temp_low_c]
    set b [dict get $params word_temp_mid_c]
    set c [dict get $params word_temp_high_c]
    set t [expr {double($temp)}]
    return [expr {$low * ($t - $b) * ($t - $c) / (($a - $b) * ($a - $c))
        + $mid * ($t - $a) * ($t - $c) / (($b - $a) * ($b - $c))
        + $high * ($t - $a) * ($t - $b) / (($c - $a) * ($c - $b))}]
}

# Branch and reference currents of the model, in nA
proc ::hodmodel::model_currents {params temp word} {
    set terms {}
    foreach kind {lnrho lnit} {
        lappend terms [word_term $params [dict get $params word_${kind}_low_$word] \
            [dict get $params word_${kind}_mid_$word] [dict get $params word_${kind}_high_$word] $temp]
    }
    lassign $terms rho_term it_term
    set vx [cubic $params {gen_vx_tc_v_per_c gen_vx_tc2_v_per_c2 gen_vx_tc3_v_per_c3} \
        [dict get $params gen_vx_v] $temp]
    set rho [expr {exp($vx / [thermal_voltage $temp] + $rho_term)}]
    set it [expr {[dict get $params gen_it_na]
        * exp([cubic $params {gen_it_tc_per_c gen_it_tc2_per_c2 gen_it_tc3_per_c3} 0.0 $temp] + $it_term)}]
    set i1 [expr {$it / (1.0 + $rho)}]
    set i2 [expr {$rho * $i1}]
    set result [dict create rho $rho i1_na $i1 i2_na $i2]
    set nominal [dict get $params word_nominal]
    if {$word != $nominal} {
        set reference [model_currents $params $temp $nominal]
    } else {
        set reference $result
    }
    foreach side {slow fast} branch {i1_na i2_na} key {mirror1_na mirror2_na} {
        set names [lmap name {tc_per_c tc2_per_c2 tc3_per_c3} {string cat mirror_${side}_ $name}]
        set ratio [expr {exp([cubic $params $names [expr {log([dict get $params mirror_${side}_ratio])}] $temp])}]
        set slope [word_term $params [dict get $params mirror_${side}_slope_low] \
            [dict get $params mirror_${side}_slope_mid] [dict get $params mirror_${side}_slope_high] $temp]
        set at_nominal [dict get $reference $branch]
        dict set result $key [expr {$ratio * $at_nominal + $slope * ([dict get $result $branch] - $at_nominal)}]
    }
    return $result
}

# Largest misfit of the model against block points, in %
proc ::hodmodel::point_misfits {params points} {
    set misfits [dict create rho 0.0 mirror1_na 0.0 mirror2_na 0.0]
    foreach point $points {
        set model [model_currents $params [dict get $point temp] [dict get $point word]]
        set measured [dict create rho [expr {[dict get $point i2_na] / [dict get $point i1_na]}] \
            mirror1_na [dict get $point mirror1_na] mirror2_na [dict get $point mirror2_na]]
        foreach key {rho mirror1_na mirror2_na} {
            set misfit [expr {100.0 * abs([dict get $model $key] / [dict get $measured $key] - 1.0)}]
            dict set misfits $key [expr {max([dict get $misfits $key], $misfit)}]
        }
    }
    return $misfits
}

# ---- the whole parameter run ------------------------------------------------

# Share points among decks in turn
proc ::hodmodel::deal {items count} {
    set hands [lrepeat $count {}]
    set index 0
    foreach item $items {
        lset hands [expr {$index % $count}] [concat [lindex $hands [expr {$index % $count}]] [list $item]]
        incr index
    }
    return $hands
}

# Deal items into count hands of about equal cost

# The costliest first, each into the hand that costs least so far (the
# first such hand on a tie); each hand keeps the items' own order.
proc ::hodmodel::deal_balanced {items costs count} {
    if {[llength $items] != [llength $costs]} {
        error "hodmodel: [llength $items] items to deal but [llength $costs] costs"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "hodmodel: cannot deal into '$count' hands"
    }
    set order {}
    foreach cost $costs {
        if {![string is double -strict $cost] || $cost < 0} {
            error "hodmodel: item cost '$cost' is not a number of at least 0"
        }
    }
    for {set index 0} {$index < [llength $items]} {incr index} {
        lappend order [list $index [lindex $costs $index]]
    }
    set order [lsort -real -decreasing -index 1 $order]
    set totals [lrepeat $count 0.0]
    set members [lrepeat $count {}]
    foreach entry $order {
        lassign $entry index cost
        set least 0
        for {set hand 1} {$hand < $count} {incr hand} {
            if {[lindex $totals $hand] < [lindex $totals $least]} {
                set least $hand
            }
        }
        lset totals $least [expr {[lindex $totals $least] + $cost}]
        lset members $least [concat [lindex $members $least] [list $index]]
    }
    set hands {}
    foreach hand $members {
        lappend hands [lmap index [lsort -integer $hand] {lindex $items $index}]
    }
    return $hands
}

# Run the block simulations at this corner and fit the model. Returns a dict
# with the parameters (params, in the model's names) and the fitted figures
# (figures). With part generator, only the generator's block runs and its
# fit: the parameters and figures of the generator and the mirrors.
proc ::hodmodel::parameter_runs {{part all}} {
    variable root
    variable dir
    variable vdd
    variable jobs
    variable temp_ref_c
    variable word_nominal
    variable gen_temps
    variable word_temps
    variable check_temps
    variable check_words
    variable ring_temps
    variable ring_current_count
    variable ring_margin
    variable ring_setup

    if {$part ni {all generator}} {
        error "hodmodel: no block runs for the part '$part'"
    }
    set began [clock milliseconds]
    set header [file normalize $::trimsearch::header]
    set netlist [file normalize $::trimsearch::netlist]

    # List the generator points
    set pairs {}
    foreach temp $gen_temps {
        lappend pairs [list $temp $word_nominal]
    }
    foreach temp $word_temps {
        for {set word 0} {$word < 32} {incr word} {
            if {$word != $word_nominal || $temp ni $gen_temps} {
                lappend pairs [list $temp $word]
            }
        }
    }
    foreach temp $check_temps {
        foreach word $check_words {
            lappend pairs [list $temp $word]
        }
    }

    # Run them, shared among the decks
    set decks {}
    set hands {}
    set index 0
    foreach hand [deal $pairs $jobs] {
        set name gen_$index
        set folder [file join $dir $name]
        file delete -force $folder
        file mkdir $folder
        lappend decks [write_deck model_gen.sp [file join $folder $name.sp] \
            [dict create HEADER $header NETLIST $netlist POINTS [gen_points [concat {*}$hand]]]]
        lappend hands $name $hand
        incr index
    }
    progress "generator: [llength $pairs] points in [llength $decks] decks"
    run_decks $decks
    set points {}
    foreach {name hand} $hands {
        lappend points {*}[read_gen_points [file join $dir $name $name.log] [concat {*}$hand]]
    }

    # Sort the points
    set nominal_points {}
    set word_points [dict create]
    set check_points {}
    foreach point $points {
        set temp [dict get $point temp]
        set word [dict get $point word]
        if {$word == $word_nominal && $temp in $gen_temps} {
            lappend nominal_points $point
        }
        if {$temp in $word_temps} {
            dict lappend word_points $temp $point
        }
        if {$temp in $check_temps && $word in $check_words} {
            lappend check_points $point
        }
    }

    # Fit the nominal word and the word terms
    set nominal [fit_nominal $nominal_points $temp_ref_c]
    set params [dict merge [dict create temp_ref_c $temp_ref_c word_nominal $word_nominal] \
        [dict get $nominal params]]
    foreach place {low mid high} temp $word_temps {
        dict set params word_temp_${place}_c $temp
        set terms [word_terms [dict get $word_points $temp] $word_nominal]
        for {set word 0} {$word < 32} {incr word} {
            dict set params word_lnrho_${place}_$word [dict get $terms lnrho_$word]
            dict set params word_lnit_${place}_$word [dict get $terms lnit_$word]
        }
        dict set params mirror_slow_slope_$place [dict get $terms slow_slope]
        dict set params mirror_fast_slope_$place [dict get $terms fast_slope]
    }

    # Check the model on points it was not fitted to
    set checks [point_misfits $params $check_points]
    set fitted [point_misfits $params $points]

    # Collect the generator's figures
    set reference [model_currents $params $temp_ref_c $word_nominal]
    set misfits [dict get $nominal misfits]
    set figures [dict create \
        gen_rho_ref [format %.5f [dict get $reference rho]] \
        gen_i1_ref_na [format %.4f [dict get $reference i1_na]] \
        gen_i2_ref_na [format %.4f [dict get $reference i2_na]] \
        mirror_slow_ratio [format %.5f [dict get $params mirror_slow_ratio]] \
        mirror_fast_ratio [format %.5f [dict get $params mirror_fast_ratio]] \
        slow_tail_ref_na [format %.4f [dict get $reference mirror1_na]] \
        fast_tail_ref_na [format %.4f [dict get $reference mirror2_na]] \
        nominal_ratio_misfit_pct [format %.4f [dict get $misfits ratio]] \
        nominal_current_misfit_pct [format %.4f [dict get $misfits current]] \
        nominal_mirror_slow_misfit_pct [format %.4f [dict get $misfits slow]] \
        nominal_mirror_fast_misfit_pct [format %.4f [dict get $misfits fast]] \
        ratio_misfit_pct [format %.4f [dict get $fitted rho]] \
        mirror_slow_misfit_pct [format %.4f [dict get $fitted mirror1_na]] \
        mirror_fast_misfit_pct [format %.4f [dict get $fitted mirror2_na]] \
        check_ratio_misfit_pct [format %.4f [dict get $checks rho]] \
        check_mirror_slow_misfit_pct [format %.4f [dict get $checks mirror1_na]] \
        check_mirror_fast_misfit_pct [format %.4f [dict get $checks mirror2_na]]]
    if {$part eq "generator"} {
        dict set figures parameter_runs_s [format %.0f [expr {([clock milliseconds] - $began) / 1000.0}]]
        return [dict create params $params figures $figures]
    }

    # Spread the ring points over the tail references that occur
    set ring_points [dict create]
    foreach {ring key side} {hod_ring8 mirror1_na slow hod_ring2 mirror2_na fast} {
        set currents [lmap point $points {dict get $point $key}]
        set low [tcl::mathfunc::min {*}$currents]
        set high [tcl::mathfunc::max {*}$currents]
        dict set ring_range $side [list $low $high]
        set list {}
        set index 0
        foreach temp $ring_temps {
            foreach current [ring_currents $low $high $ring_current_count $ring_margin] {
                lappend list [dict create index $index temp $temp current_na $current]
                incr index
            }
        }
        dict set ring_points $ring $list
    }

    # Write the ring decks
    # The eight-stage ring takes most of the time, so its points are dealt
    # among jobs - 1 decks beside the two-stage ring's one, by the time
    # steps that each point is planned to take, so that the decks end
    # together.
    set ring_decks {}
    set groups {}
    set count 0
    set slow_points [dict get $ring_points hod_ring8]
    set costs [lmap point $slow_points {
        set plan [ring_plan hod_ring8 [dict get $point current_na]]
        expr {[dict get $plan first_us] * 1e3 / [dict get $plan step_ns]}
    }]
    foreach hand [deal_balanced $slow_points $costs [expr {$jobs - 1}]] {
        if {[llength $hand] > 0} {
            lappend groups ring8_[incr count] hod_ring8 $hand
        }
    }
    lappend groups ring2 hod_ring2 [dict get $ring_points hod_ring2]
    set loads [dict create]
    foreach ring {hod_ring8 hod_ring2} {
        dict set loads $ring [ring_loads [file join $root spice hod_core.spice] $ring]
    }
    foreach {name ring list} $groups {
        set folder [file join $dir $name]
        file delete -force $folder
        file mkdir $folder
        set on_us [dict get $ring_setup $ring on_us]
        lappend ring_decks [write_deck model_ring.sp [file join $folder $name.sp] \
            [dict create HEADER $header NETLIST $netlist KIT_CELLS $::trimsearch::kit_file \
                TON ${on_us}u RING $ring POINTS [ring_points $folder $ring $list] \
                LOADS [dict get $loads $ring]]]
    }
    progress "rings: [llength $ring_temps] temperatures and $ring_current_count tail currents each"
    run_decks $ring_decks

    # Fit the rings about the tail references at the reference point
    set measured [dict create hod_ring8 {} hod_ring2 {}]
    foreach {name ring list} $groups {
        dict lappend measured $ring {*}[read_ring_points [file join $dir $name] $ring $list $vdd]
    }
    set ring_fits [dict create]
    set drift 0.0
    foreach {ring side key} {hod_ring8 slow mirror1_na hod_ring2 fast mirror2_na} {
        set tail_ref [dict get $reference $key]
        set fit [fit_ring [dict get $measured $ring] $tail_ref $temp_ref_c]
        dict set ring_fits $side $fit
        dict set params ${side}_ref_na $tail_ref
        foreach name {f_mhz f_tc_per_c f_tc2_per_c2 g g_tc_per_c g2} {
            dict set params ${side}_$name [dict get $fit $name]
        }
        foreach point [dict get $measured $ring] {
            set drift [expr {max($drift, [dict get $point drift_pct])}]
        }
    }

    # Collect the rings' figures
    set figures [dict merge $figures [dict create \
        slow_f_ref_mhz [format %.6f [dict get $ring_fits slow f_mhz]] \
        fast_f_ref_mhz [format %.6f [dict get $ring_fits fast f_mhz]] \
        slow_g [format %.4f [dict get $ring_fits slow g]] \
        fast_g [format %.4f [dict get $ring_fits fast g]] \
        slow_misfit_pct [format %.4f [dict get $ring_fits slow misfit_pct]] \
        fast_misfit_pct [format %.4f [dict get $ring_fits fast misfit_pct]] \
        ring_drift_pct [format %.4f $drift] \
        slow_tail_min_na [format %.4f [lindex [dict get $ring_range slow] 0]] \
        slow_tail_max_na [format %.4f [lindex [dict get $ring_range slow] 1]] \
        fast_tail_min_na [format %.4f [lindex [dict get $ring_range fast] 0]] \
        fast_tail_max_na [format %.4f [lindex [dict get $ring_range fast] 1]] \
        parameter_runs_s [format %.0f [expr {([clock milliseconds] - $began) / 1000.0}]]]]
    return [dict create params $params figures $figures]
}

# Write the parameter file

# One 'name value' line for each parameter, after comment lines that name
# the run that made it.
proc ::hodmodel::write_params {path params comments} {
    set channel [open $path w]
    foreach comment $comments {
        puts $channel "# $comment"
    }
    dict for {name value} $params {
        puts $channel [format "%s %.12g" $name $value]
    }
    close $channel
    return $path
}
