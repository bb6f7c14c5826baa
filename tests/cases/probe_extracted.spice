* probe test: extracted, fingers renumbered and one drawn the other way round
.subckt other VDD VSS A B
X0 A A B VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5
.ends other
.subckt cell VDD VSS A B
X0 B B VSS VSS sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=0.5
X1 B A A VSS sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=0.5
X2 VDD B VSS VSS sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=0.5
X3 A A B VSS sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58
+ w=40 l=0.5
X4 VSS B B VSS sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=0.5
X5 VDD A A VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=0.5
C0 A VSS 1e-15
.ends cell
