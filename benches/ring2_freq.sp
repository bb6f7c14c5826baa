* hod_ring2 oscillation frequency
* The ring alone at its nominal tail current: the bias is a current into a
* reference unit, as the mirror feeds it, the ring is enabled through a kit
* buffer, and its outputs drive a restorer that drives a kit inverter. The post
* script times the ring after its start-up.

.include spice/hod_restore.spice

.param ibias=32n t_on=2u

* supply and bias
vdd vdd 0 {vdd}
ibias vdd vb2 {ibias}
xref vb2 vb2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable from a kit buffer
ven en_source 0 pwl(0 0 {t_on} 0 {t_on+1n} {vdd})
ren en_source en_drive 1k
xbuffer en_drive 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* ring, its restorer and the logic input behind it
xring vdd 0 vb2 en op on hod_ring2
xrestore vdd 0 op on clk hod_restore
xlogic clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en op on clk
tran 5n 40u 0 10n
let en = v(en)
let op = v(op)
let on = v(on)
let clk = v(clk)
wrdata ring.txt en op on clk
.endc
.end
