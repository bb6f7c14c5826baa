* hod_ring8 oscillation frequency
* The ring alone at its nominal tail current: the bias is a current into a
* reference unit, as the mirror feeds it, the ring is enabled through a kit
* buffer, and its outputs drive a restorer that drives a kit inverter. The post
* script times the ring after its start-up.

.include spice/hod_restore.spice

.param ibias=4n t_on=5u

* supply and bias
vdd vdd 0 {vdd}
ibias vdd vb1 {ibias}
xref vb1 vb1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable from a kit buffer
ven en_source 0 pwl(0 0 {t_on} 0 {t_on+1n} {vdd})
ren en_source en_drive 1k
xbuffer en_drive 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* ring, its restorer and the logic input behind it
xring vdd 0 vb1 en op on hod_ring8
xrestore vdd 0 op on clk hod_restore
xlogic clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en op on clk
tran 50n 700u 0 100n
let en = v(en)
let op = v(op)
let on = v(on)
let clk = v(clk)
wrdata ring.txt en op on clk
.endc
.end
