* hod_ring8 eight-stage differential ring

.subckt hod_ring8_stage VDD VSS VB EN CUTP CUTN HOLDP HOLDN INP INN OUTP OUTN

* tail unit and enable switch
xtaila tail VB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units of the bias diode: twice its current
xtailb tail VB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable com EN tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ in triode at nA, drop under 1 mV

* input pair
xinp OUTN INP com VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinn OUTP INN com VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load supply switches
xcutp supp CUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop under 1 mV at 100 nA
xcutn supn CUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* symmetric loads
* The stage equals the two-stage ring's. The cross pair, at 8x the diode W/L,
* is far stronger than the diodes, so that each node completes its swing at
* every corner.
xdiodep OUTP OUTP supp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the diode is weak
xcrossp OUTP OUTN supp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 8x the diode W/L
xdioden OUTN OUTN supn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrossn OUTN OUTP supn VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* idle holds
xholdp OUTP HOLDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdn OUTN HOLDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends hod_ring8_stage

.subckt hod_ring8 VDD VSS VB1 EN OP ON

* enable inverse
xenbp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stages, one crossed link
* Idle holds one node of every stage low with its loads cut from VDD, in the
* pattern of a ring whose last stage is about to switch. No pair then links a
* held node to a high one, and every start begins from this state.
x1 VDD VSS VB1 EN ENB VSS ENB VSS ON OP A1 B1 hod_ring8_stage
x2 VDD VSS VB1 EN ENB VSS ENB VSS A1 B1 A2 B2 hod_ring8_stage
x3 VDD VSS VB1 EN ENB VSS ENB VSS A2 B2 A3 B3 hod_ring8_stage
x4 VDD VSS VB1 EN ENB VSS ENB VSS A3 B3 A4 B4 hod_ring8_stage
x5 VDD VSS VB1 EN ENB VSS ENB VSS A4 B4 A5 B5 hod_ring8_stage
x6 VDD VSS VB1 EN ENB VSS ENB VSS A5 B5 A6 B6 hod_ring8_stage
x7 VDD VSS VB1 EN ENB VSS ENB VSS A6 B6 A7 B7 hod_ring8_stage
x8 VDD VSS VB1 EN VSS ENB VSS ENB A7 B7 OP ON hod_ring8_stage
.ends hod_ring8
