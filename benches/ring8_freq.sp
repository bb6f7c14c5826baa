* hod_ring8 oscillation frequency
* The ring alone at its nominal tail current: the bias is a current into a
* reference unit, as the mirror feeds it, the ring is enabled through a kit
* buffer, and its outputs drive a restorer that drives a kit inverter.

.include spice/hod_restore.spice

.param ibias=4n t_on=5u t_settle=100u t_stop=1200u cycles=8
.csparam vdd_v={vdd} t_on={t_on} t_settle={t_settle} t_stop={t_stop} cycles={cycles}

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
xrestore vdd 0 vbr op on clk hod_restore
xlogic clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save op on clk
tran 50n $&t_stop 0 100n
let d = v(op) - v(on)
let t_start = t_on + t_settle
let vh = vdd_v / 2

* time whole ring periods after start-up
let t1 = -1
let t2 = -1
meas tran t1 when d=0 rise=1 td=$&t_start
meas tran t2 when d=0 rise=$&cycles+1 td=$&t_start
if t1 < 0 or t2 <= t1
  echo "error: fewer than $&cycles ring periods after $&t_start s"
  quit 1
end
let f_mhz = cycles / (t2 - t1) / 1e6

* swing of each output and edges of the restored clock over the same periods
let swing_v = -1
let clk_pp = -1
meas tran swing_v pp v(op) from=$&t1 to=$&t2
meas tran clk_pp pp v(clk) from=$&t1 to=$&t2
if swing_v < 0 or clk_pp < 0
  echo "error: swing not measured"
  quit 1
end
let n = length(time)
let inside = (time ge t1) * (time lt t2)
let c = v(clk) gt vh
let clk_rises = mean(c[1,n-1] * (1 - c[0,n-2]) * inside[1,n-1]) * (n - 1)
if clk_pp < 0.9 * vdd_v or abs(clk_rises - cycles) > 0.5
  echo "error: the restored clock gave $&clk_rises edges over $&cycles ring periods"
  quit 1
end

echo "f_mhz = $&f_mhz"
echo "swing_v = $&swing_v"
echo "clk_edges = $&clk_rises"
.endc
.end
