* Hodtherm trim array
* 31 units of M2's own size, in binary groups of 1, 2, 4, 8 and 16. A unit
* on has its gate on X2 and adds to M2; a unit off has its gate on VR (VSG = 0)
* and leaks about 0.5% of an on unit. With nine units in M2 the first step is
* (10/9)^beta, about 3.3% for the measured beta of 0.31.

.subckt hod_trim VDD VSS VR X2 T0 T1 T2 T3 T4

* bit inverters
xip0 tn0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static pin, long for leakage
xin0 tn0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip1 tn1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static pin, long for leakage
xin1 tn1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 tn2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static pin, long for leakage
xin2 tn2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip3 tn3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static pin, long for leakage
xin3 tn3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip4 tn4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static pin, long for leakage
xin4 tn4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate selectors: lvt so that X2 (about 1.1 V) passes at ss and 0 degC
xson0 g0 tn0 X2 VR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 0 on: gate to X2
xsof0 g0 T0 VR VR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 0 off: gate to VR
xson1 g1 tn1 X2 VR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 1 on: gate to X2
xsof1 g1 T1 VR VR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 1 off: gate to VR
xson2 g2 tn2 X2 VR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 2 on: gate to X2
xsof2 g2 T2 VR VR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 2 off: gate to VR
xson3 g3 tn3 X2 VR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 3 on: gate to X2
xsof3 g3 T3 VR VR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 3 off: gate to VR
xson4 g4 tn4 X2 VR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 4 on: gate to X2
xsof4 g4 T4 VR VR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 4 off: gate to VR

* group 0: 1 unit(s)
xu0_1 X2 g0 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ unit: 5.8 um2 keeps the 15/16 carry monotonic at 3 sigma

* group 1: 2 unit(s)
xu1_1 X2 g1 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ unit: 5.8 um2 keeps the 15/16 carry monotonic at 3 sigma
xu1_2 X2 g1 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78

* group 2: 4 unit(s)
xu2_1 X2 g2 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ unit: 5.8 um2 keeps the 15/16 carry monotonic at 3 sigma
xu2_2 X2 g2 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu2_3 X2 g2 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu2_4 X2 g2 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78

* group 3: 8 unit(s)
xu3_1 X2 g3 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ unit: 5.8 um2 keeps the 15/16 carry monotonic at 3 sigma
xu3_2 X2 g3 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu3_3 X2 g3 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu3_4 X2 g3 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu3_5 X2 g3 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu3_6 X2 g3 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu3_7 X2 g3 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu3_8 X2 g3 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78

* group 4: 16 unit(s)
xu4_1 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ unit: 5.8 um2 keeps the 15/16 carry monotonic at 3 sigma
xu4_2 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu4_3 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu4_4 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu4_5 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu4_6 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu4_7 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu4_8 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu4_9 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu4_10 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu4_11 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu4_12 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu4_13 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu4_14 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu4_15 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78
xu4_16 X2 g4 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 ad=0.35 as=0.35 pd=2.78 ps=2.78

.ends hod_trim
