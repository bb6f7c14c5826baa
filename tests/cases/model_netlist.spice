* The cells of bench model
* hod_gen, extracted by Magic
.subckt hod_gen VDD VSS VR X1 X2
.ends
* hod_mirror
.subckt hod_mirror VDD VSS X1 X2 VB1 VB2
.ends
