* Hodtherm trim array
* Complementary binary arrays. Bit k on puts 2^k lvt units beside M2 and takes
* 2^k svt units off M1, so R = (W/L)2/(W/L)1 = u (10 + w)/(11 + 31 - w) rises
* with the word w from both sides. An off unit has its gate on VDD, above its
* source VR, so it stays off at every corner. The selectors sit in wells at
* VDD and VSS, so that no junction of theirs faces VR forward.

.subckt hod_trim VDD VSS VR X1 X2 T0 T1 T2 T3 T4

* bit inverters
xip0 tn0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static pin, long for leakage
xin0 tn0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip1 tn1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin1 tn1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 tn2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin2 tn2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip3 tn3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin3 tn3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip4 tn4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin4 tn4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lvt gate selectors: on, a gate of X2; off, a gate of VDD
xlon0 gl0 T0 X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ transmission gate: X2 sits 0.6 to 1.2 V above VSS; long, because an off gate leaks from VDD into X2
xlop0 gl0 tn0 X2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloff0 gl0 T0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt and long: its leak into X2 stays in fA
xlon1 gl1 T1 X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop1 gl1 tn1 X2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloff1 gl1 T1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlon2 gl2 T2 X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop2 gl2 tn2 X2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloff2 gl2 T2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlon3 gl3 T3 X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop3 gl3 tn3 X2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloff3 gl3 T3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlon4 gl4 T4 X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop4 gl4 tn4 X2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloff4 gl4 T4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* svt gate selectors: the complement, with X1
xson0 gs0 tn0 X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsop0 gs0 T0 X1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsoff0 gs0 tn0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xson1 gs1 tn1 X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsop1 gs1 T1 X1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsoff1 gs1 tn1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xson2 gs2 tn2 X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsop2 gs2 T2 X1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsoff2 gs2 tn2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xson3 gs3 tn3 X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsop3 gs3 T3 X1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsoff3 gs3 tn3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xson4 gs4 tn4 X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsop4 gs4 T4 X1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsoff4 gs4 tn4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lvt groups beside M2
xl0 X2 gl0 VR VR sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4.8 nf=1 ad=0.348 as=0.348 pd=2.78 ps=2.78 $ unit 1.2/4.8, 5.8 um2: the 15/16 carry stays monotonic at 3 sigma
xl1 X2 gl1 VR VR sky130_fd_pr__pfet_01v8_lvt w=2.4 l=4.8 nf=2 ad=0.348 as=0.696 pd=0.58 ps=3.36
xl2 X2 gl2 VR VR sky130_fd_pr__pfet_01v8_lvt w=4.8 l=4.8 nf=4 ad=0.696 as=1.04 pd=1.16 ps=3.94
xl3 X2 gl3 VR VR sky130_fd_pr__pfet_01v8_lvt w=9.6 l=4.8 nf=8 ad=1.39 as=1.74 pd=2.32 ps=5.1
xl4 X2 gl4 VR VR sky130_fd_pr__pfet_01v8_lvt w=19.2 l=4.8 nf=16 ad=2.78 as=3.13 pd=4.64 ps=7.42

* svt groups beside M1
xs0 X1 gs0 VR VR sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ unit 10/0.5 of M1's geometry, 5 um2
xs1 X1 gs1 VR VR sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.2
xs2 X1 gs2 VR VR sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.7
xs3 X1 gs3 VR VR sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
xs4 X1 gs4 VR VR sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.2

.ends hod_trim
