# Device current probe tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hod_probe.tcl]
set cases [file join $root tests cases]
set schematic [file join $cases probe_schematic.spice]
set extracted [file join $cases probe_extracted.spice]

test probe-schematic-itself {a schematic device finds itself} -body {
    ::hodprobe::drain_current $schematic $schematic cell xdut.xn1
} -result {(@m.xdut.xn1.msky130_fd_pr__nfet_01v8[id])}

test probe-fingers-both-ways {every finger of either orientation adds, the other cell is skipped} -body {
    ::hodprobe::drain_current $schematic $extracted cell xdut.xn1
} -result {(@m.xdut.x1.msky130_fd_pr__nfet_01v8[id]+@m.xdut.x3.msky130_fd_pr__nfet_01v8[id])}

test probe-gate-tells-apart {a device on the same nets with another gate is not taken} -body {
    ::hodprobe::drain_current $schematic $extracted cell xdut.xn2
} -result {(@m.xdut.x0.msky130_fd_pr__nfet_01v8[id]+@m.xdut.x4.msky130_fd_pr__nfet_01v8[id])}

test probe-model-tells-apart {the lvt device is found by its own model} -body {
    ::hodprobe::drain_current $schematic $extracted cell xdut.xp1
} -result {(@m.xdut.x5.msky130_fd_pr__pfet_01v8_lvt[id])}

test probe-fill-deck {a deck's probes are filled, its other text kept} -body {
    ::hodprobe::fill_deck ".save @SAVE(xdut.xn1)@\nlet i = @ID(xdut.xs1)@\n" $extracted \
        [dict create xdut [list cell $schematic]]
} -result ".save @m.xdut.x1.msky130_fd_pr__nfet_01v8\[id\] @m.xdut.x3.msky130_fd_pr__nfet_01v8\[id\]\nlet i = (@m.xdut.x2.msky130_fd_pr__nfet_01v8\[id\])\n"

test probe-fill-levels {a probe through a level above the cell finds the cell's device} -body {
    ::hodprobe::fill_deck "let i = @ID(xdut.xinner.xn2)@" $extracted \
        [dict create xdut [list probe_top [file join $cases probe_levels probe_top.spice]]]
} -result "let i = (@m.xdut.xinner.x0.msky130_fd_pr__nfet_01v8\[id\]+@m.xdut.xinner.x4.msky130_fd_pr__nfet_01v8\[id\])"

test probe-fill-levels-unknown {a level that its parent lacks fails} -body {
    ::hodprobe::fill_deck "let i = @ID(xdut.xnone.xn2)@" $extracted \
        [dict create xdut [list probe_top [file join $cases probe_levels probe_top.spice]]]
} -returnCodes error -match glob -result {*probe_top in * has no instance xnone*}

test probe-missing-device {a device missing from the netlist fails} -setup {
    set path [file join /tmp hodtherm_probe_[pid].spice]
    set channel [open $path w]
    puts $channel ".subckt cell VDD VSS A B\nX0 B B VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5\n.ends cell"
    close $channel
} -body {
    ::hodprobe::drain_current $schematic $path cell xdut.xn1
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no device of * matches xn1*}

test probe-no-schematic-device {a name that the schematic lacks fails} -body {
    ::hodprobe::drain_current $schematic [file join $cases probe_schematic.spice] cell xdut.xq1
} -returnCodes error -match glob -result {*no device xq1*}

test probe-garbled {a netlist without the cell fails} -body {
    ::hodprobe::drain_current $schematic [file join $cases log_garbled.txt] cell xdut.xn1
} -returnCodes error -match glob -result {*no subcircuit cell*}

test probe-unknown-instance {a probe on an instance with no cell fails} -body {
    ::hodprobe::fill_deck "let i = @ID(xother.xn1)@" $extracted [dict create xdut [list cell $schematic]]
} -returnCodes error -match glob -result {*no cell is given*}

cleanupTests
