* Hodtherm ratio generator
* Threshold-difference current-ratio generator after "Design of CMOS based
* Temperature Sensor", chapter II.I, with each branch on a stack of k = 3
* diode-connected nfet_01v8, so that x = dVth/((n_p + k n_n) V_T) stays near
* 2.5 at 35 degC at every corner.

.subckt hod_gen VDD VSS VR X1 X2

* bias loop: subthreshold beta multiplier, I = n V_T ln(8) / R
xmn1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, long for low DIBL
xmn2 pg ng nr VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9 $ 8 units: ln(8) across R
xrb nr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3000 $ about 2.8 Mohm: about 30 nA a side
xmp1 ng pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long: loop current moves little with VDD
xmp2 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* I_T into VR
xmpt tsw pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a loop copy, about 15 nA
xmts VR su tsw VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ open once the kick ends: the kick's flood of I_T stays out of VR

* loop start-up: su high only while the loop is dead
* The supply ramp lifts su through its gate capacitor, and the weak hvt device
* holds it up while VR stays low. Once the loop runs, its copy pulls su down.
* VR alone can't tell a dead loop at ff, where a live VR sits near 0.8 V.
xmsc VDD su VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.14 pF: su follows the ramp
xmsp su VR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak: the loop copy below wins at ff with VR near 1 V
xmsn su ng VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9 $ eight loop copies end the kick as soon as the loop runs
xmsu pg su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick; long so its off leakage stays in fA

* stack charger
* The stacks hold about 3 pC, which I_T alone would need about 200 us to
* deliver. Four I_T copies charge VR, and half a copy charges X1 directly,
* because branch 1 gets little current from VR until X2 is up. Both stop once
* (I1 + I2)/2.5, sensed on the bottom diodes, passes the five-high I_T copy.
xcs1 cmp n1c VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=2 ad=11.6 as=23.2 pd=0.58 ps=81.16 $ two fingers of the bottom diode: I1/2.5
xcs2 cmp n2c VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=2 ad=11.6 as=23.2 pd=0.58 ps=81.16 $ I2/2.5
xcra cmp pg cr1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five I_T devices in series: the stop point
xcrb cr1 pg cr2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrc cr2 pg cr3 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrd cr3 pg cr4 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcre cr4 pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci1 cmpb cmp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xci2 cmpb cmp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xch1 chg pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ four I_T copies: about 60 nA into VR
xch2 VR cmpb chs VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch; hvt so that it leaks fA when off
xch3 chx pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half an I_T copy straight into X1, which VR alone starves
xch5 chs su chg VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ held off while the kick runs, which floods VR at ff
xch6 chy su chx VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xch4 X1 cmpb chy VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: its leak lands on I1

* branch 1: pfet_01v8, 11 base units of the svt trim unit, over three nfet_01v8 diodes
xm1 X1 X1 VR VR sky130_fd_pr__pfet_01v8 w=110 l=0.5 nf=11 ad=17.4 as=17.4 pd=13.48 ps=13.48 $ 11 svt units: the end trim steps stay under 4%
xn1a X1 X1 n1b VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=5 ad=34.8 as=34.8 pd=41.74 ps=41.74 $ W/L 400: low density for headroom at ss, 0 degC; wider is too slow to start
xn1b n1b n1b n1c VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=5 ad=34.8 as=34.8 pd=41.74 ps=41.74
xn1c n1c n1c VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=5 ad=34.8 as=34.8 pd=41.74 ps=41.74

* branch 2: pfet_01v8_lvt, 10 base units of the lvt trim unit, over three nfet_01v8 diodes
xm2 X2 X2 VR VR sky130_fd_pr__pfet_01v8_lvt w=12 l=4.8 nf=10 ad=1.74 as=2.09 pd=2.9 ps=5.88 $ 10 lvt units of hod_trim
xn2a X2 X2 n2b VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=5 ad=34.8 as=34.8 pd=41.74 ps=41.74 $ equal to branch 1
xn2b n2b n2b n2c VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=5 ad=34.8 as=34.8 pd=41.74 ps=41.74
xn2c n2c n2c VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=5 ad=34.8 as=34.8 pd=41.74 ps=41.74

.ends hod_gen
