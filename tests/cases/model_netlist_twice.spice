* hod_gen, extracted by Magic
.subckt hod_gen VDD VSS VR X1 X2
.ends
.subckt hod_gen VDD VSS VR X1 X2
.ends
