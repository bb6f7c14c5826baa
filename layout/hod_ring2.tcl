# hod_ring2 layout

# Two stages; the first holds its OUTP half, the second its OUTN half.
source [file join [file dirname [file normalize [info script]]] hod_ring_stage.tcl]
build_ring hod_ring2 VB2 {ENB VSS}
quit -noprompt
