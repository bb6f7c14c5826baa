* Hodtherm bias mirrors
* I1 and I2 are copied by a replica of their own stack: the top nfet takes its
* gate from X1 (or X2) and stands on two diodes of the branch's size, so the
* replica reproduces the branch's body-effect chain and carries its current.
* VB1 carries 4 I1, VB2 carries 2 I2 and VBR carries I2, into W=2 L=4 diodes
* whose copies form the ring tails and the restorer bias. The fast ring so sees
* rho/2 times the slow ring's tail current, which keeps the N=256 code at
* 0 degC and ff inside 14 bits.

.subckt hod_mirror VDD VSS X1 X2 VB1 VB2 VBR

* replica of branch 1, twice: 2 I1
xr1ta p1 X1 r1b VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ branch size: same chain as X1
xr1tb p1 X1 r1b VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr1ba r1b r1b r1c VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr1bb r1b r1b r1c VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr1ca r1c r1c VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr1cb r1c r1c VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* replica of branch 2: I2
xr2t p2 X2 r2b VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr2b r2b r2b r2c VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr2c r2c r2c VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* turn up to VDD
xp1d p1 p1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ VSG about 0.6 V keeps the replica top saturated at 0 degC
xp1oa VB1 p1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two copies: VB1 carries 4 I1
xp1ob VB1 p1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2d p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2oa VB2 p2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two copies: VB2 carries 2 I2
xp2ob VB2 p2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2r VBR p2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference diodes: the ring and restorer tail unit
xd1 VB1 VB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit, IC under 0.05
xd2 VB2 VB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr VBR VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends hod_mirror
