* probe test: schematic
.subckt cell VDD VSS A B
xn1 A A B VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=2
xn2 B B VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=2
xs1 VDD B VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5
xp1 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends cell
