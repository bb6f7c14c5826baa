* A restorer whose output transistor reaches a net inside the cell
.subckt hod_restore VDD VSS INP INN OUT
xp2 OUT sharp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn2 OUT sharp tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends hod_restore
