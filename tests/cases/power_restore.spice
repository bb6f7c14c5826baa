* A restorer as the sign-off netlist writes it, for tests/tcl/power.test
.subckt hod_restore VDD VSS INP INN OUT
xsense mirror INP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 sharp slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 OUT sharp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436
+ pd=2.26 ps=2.26
xn2 VSS sharp OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire sharp VSS 1f
.ends hod_restore
.subckt other A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends other
