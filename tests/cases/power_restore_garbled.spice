* A restorer cut short: no transistor drives OUT
.subckt hod_restore VDD VSS INP INN OUT
xp1 sharp slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
