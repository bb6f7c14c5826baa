# hod_ring8 layout

# Eight stages; the first seven hold their OUTP half, the last its OUTN half.
source [file join [file dirname [file normalize [info script]]] hod_ring_stage.tcl]
build_ring hod_ring8 VB1 {ENB ENB ENB ENB ENB ENB ENB VSS}
quit -noprompt
