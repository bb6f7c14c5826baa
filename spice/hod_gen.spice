* Hodtherm ratio generator
* Threshold-difference current-ratio generator after "Design of CMOS based
* Temperature Sensor", chapter II.I, with each branch on a stack of k = 3
* diode-connected nfet_01v8. k = 3 keeps x = dVth/((n_p + k n_n) V_T) between
* about 2.1 (ss) and 3.0 (ff) at 35 degC; k = 2 gives x above 3.3 at ff, so it
* is not used. The cost is headroom: VR needs about 1.7 V at ss and 0 degC.

.subckt hod_gen VDD VSS VR X1 X2

* bias loop: subthreshold beta multiplier, I = n V_T ln(8) / R
xmn1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, long for low DIBL
xmn2a pg ng nr VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units: ln(8) across R
xmn2b pg ng nr VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c pg ng nr VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d pg ng nr VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2e pg ng nr VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2f pg ng nr VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2g pg ng nr VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2h pg ng nr VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb nr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3000 $ about 2.8 Mohm: about 30 nA a side
xmp1 ng pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long: loop current moves little with VDD
xmp2 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* I_T into VR
xmpt VR pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a loop copy, about 15 nA: VR stays under 1.47 V at tt

* start-up: su high only while VR is low, i.e. while the loop is dead
xmsp su VR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt: still off at ff with VDD-VR near 1.1 V
xmsn su ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loop copy holds su low once running
xmsu pg su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick; long so its off leakage stays in fA

* branch 1: pfet_01v8 over three nfet_01v8 diodes
xm1 X1 X1 VR VR sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ W/L 80 keeps VSG low; 20 um2 for A_VT
xn1a X1 X1 n1b VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ IC about 0.002
xn1b n1b n1b n1c VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn1c n1c n1c VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* branch 2: pfet_01v8_lvt (nine trim-sized units) over three nfet_01v8 diodes
xm2a X2 X2 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ unit of hod_trim; nine make the first trim step 3.3%
xm2b X2 X2 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xm2c X2 X2 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xm2d X2 X2 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xm2e X2 X2 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xm2f X2 X2 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xm2g X2 X2 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xm2h X2 X2 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xm2i X2 X2 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xn2a X2 X2 n2b VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ equal to branch 1
xn2b n2b n2b n2c VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2c n2c n2c VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends hod_gen
