* hod_restore ring level restorer

.subckt hod_restore VDD VSS INP INN OUT

* differential to single ended
* Each PMOS copies the ring's diode load at four times its W/L, so it carries
* about four times the ring's tail current while its input is low and nothing
* while it is high, so the block biases itself from the ring's levels.
xsense mirror INP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, to keep the ring node light
xsource slow INN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink slow mirror VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sharpen to full swing
xp1 sharp slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate, so the slow node swings fast
xn1 sharp slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 OUT sharp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 OUT sharp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load, drop once drawn
cwireslow slow VSS 1f
cwiresharp sharp VSS 1f
.ends hod_restore
