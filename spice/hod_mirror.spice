* Hodtherm bias mirrors
* I1 and I2 are copied by a replica of their own stack: the top nfet takes its
* gate from X1 (or X2) and stands on two diodes of the branch's size, so the
* replica repeats the branch's body-effect chain and carries its current.
* VB1 carries 3 I1 and VB2 carries 4 I2 into W=2 L=4 diodes, whose copies
* form the ring tails. The ratio of the two sets the code scale, and their
* size the ring frequencies against the drawn rings' wiring.

.subckt hod_mirror VDD VSS X1 X2 VB1 VB2

* replica of branch 1 at a fifth of its width: I1/5
xr1t p1 X1 r1b VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one finger of the branch device: same density, a fifth of its gate load on X1
xr1b r1b r1b r1c VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr1c r1c r1c VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* replica of branch 2 at a fifth: I2/5
xr2t p2 X2 r2b VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr2b r2b r2b r2c VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr2c r2c r2c VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* turn up to VDD
xp1d p1 p1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit: the replica top keeps its VDS at 0 degC
xp1o VB1 p1 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=2 nf=15 ad=4.06 as=4.64 pd=4.06 ps=8.64 $ 15 units of the diode's finger: VB1 carries 3 I1
xp2d p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2o VB2 p2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=20 ad=5.8 as=6.38 pd=5.8 ps=9.28 $ 20 units of the diode's finger: VB2 carries 4 I2

* reference diodes: the ring tail unit
xd1 VB1 VB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit, IC under 0.05
xd2 VB2 VB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends hod_mirror
