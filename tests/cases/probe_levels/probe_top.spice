* probe test: a level above the cell, as hod_core stands above hod_gen
.subckt probe_top VDD VSS
xwire VDD VSS a b other_cell
xinner VDD VSS a
+ b cell
.ends probe_top
