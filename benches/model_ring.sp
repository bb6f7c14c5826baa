* Hodtherm model ring runs
* One ring at each temperature and tail current that the model bench lists.
* The tail reference is a current into a unit like the mirror's reference
* diode, the ring is enabled through a kit buffer, and its outputs drive a
* restorer that drives a kit inverter, as in the macro, with the macro's
* estimated wire loads on the ring outputs and the clock. Each point writes a
* table that lib/hod_ring.tcl times. lib/hod_model_runs.tcl fills each
* placeholder.

.include @HEADER@
.include @NETLIST@
.include @KIT_CELLS@

.param ibias=4n t_on=@TON@

* supply and bias
vdd vdd 0 {vdd}
ibias vdd vb {ibias}
xref vb vb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable from a kit buffer
ven en_source 0 pwl(0 0 {t_on} 0 {t_on+1n} {vdd})
ren en_source en_drive 1k
xbuffer en_drive 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* ring, its restorer and the logic input behind it
xring vdd 0 vb en op on @RING@
xrestore vdd 0 op on clk hod_restore
xlogic clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_1

* the macro's wire loads on these nets, from spice/hod_core.spice
@LOADS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en op on clk
@POINTS@
.endc
.end
