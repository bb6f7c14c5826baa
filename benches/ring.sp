* ring oscillators and restorers from idle

.param i2=30n i1=5n
.param t_on=20u t_off=140u
.csparam i2=i2 i1=i1

* supplies, one for each block
vring2 vdd_ring2 0 {vdd}
vring8 vdd_ring8 0 {vdd}
vrestore2 vdd_restore2 0 {vdd}
vrestore8 vdd_restore8 0 {vdd}
vlogic vdd_logic 0 {vdd}

* mirror stand-in: each bias is a current into the reference unit
ibias2 vdd_logic vb2 {i2}
xref2 vb2 vb2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias1 vdd_logic vb1 {i1}
xref1 vb1 vb1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable from a kit buffer
venable enable_source 0 pulse(0 {vdd} {t_on} 1n 1n {t_off-t_on} 1)
rsource enable_source enable_drive 1k
xbuffer enable_drive 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_1

* rings and restorers
xring2 vdd_ring2 0 vb2 en op2 on2 hod_ring2
xring8 vdd_ring8 0 vb1 en op8 on8 hod_ring8
xrestore2 vdd_restore2 0 op2 on2 clk_fast hod_restore
xrestore8 vdd_restore8 0 op8 on8 clk_slow hod_restore

* next stage and wire
xload2 clk_fast 0 0 vdd_logic vdd_logic load2 sky130_fd_sc_hd__inv_1
xload8 clk_slow 0 0 vdd_logic vdd_logic load8 sky130_fd_sc_hd__inv_1
cwire2 clk_fast 0 2f
cwire8 clk_slow 0 2f

.control
set num_threads=1
save en op2 on2 op8 on8 clk_fast clk_slow i(vring2) i(vring8) i(vrestore2) i(vrestore8) vdd_logic
tran 10n 160u 0 20n
let vh = 0.5 * v(vdd_logic)[0]
let n = length(time)
let t_end = time[n-1]

* find the enable edges
let t_en = -1
let t_dis = -1
meas tran t_en when v(en)=vh rise=1
meas tran t_dis when v(en)=vh fall=1
if t_en < 0 or t_dis < t_en
  echo "error: enable edges not found"
  quit 1
end

* count ring cycles and output edges after enable
let after = time[1,n-1] ge t_en
let late = time[1,n-1] ge (t_en + 30u)
let early = time[1,n-1] le t_dis
let d = (v(op2) - v(on2)) gt 0
let ring_cycles_fast = mean(d[1,n-1] * (1 - d[0,n-2]) * after) * (n - 1)
let c = v(clk_fast) gt vh
let rise_fast = c[1,n-1] * (1 - c[0,n-2])
let out_edges_fast = mean(rise_fast * after) * (n - 1)
let window_edges_fast = mean(rise_fast * late * early) * (n - 1)
let d = (v(op8) - v(on8)) gt 0
let ring_cycles_slow = mean(d[1,n-1] * (1 - d[0,n-2]) * after) * (n - 1)
let c = v(clk_slow) gt vh
let rise_slow = c[1,n-1] * (1 - c[0,n-2])
let out_edges_slow = mean(rise_slow * after) * (n - 1)
let window_edges_slow = mean(rise_slow * late * early) * (n - 1)
if window_edges_fast < 3 or window_edges_slow < 3
  echo "error: rings not running ($&window_edges_fast fast, $&window_edges_slow slow edges)"
  quit 1
end

* time whole periods in the window
let t_late = t_en + 30u
let t_fast1 = -1
let t_fast2 = -1
let t_slow1 = -1
let t_slow2 = -1
meas tran t_fast1 when v(clk_fast)=vh rise=1 td=$&t_late
meas tran t_fast2 when v(clk_fast)=vh rise=$&window_edges_fast td=$&t_late
meas tran t_slow1 when v(clk_slow)=vh rise=1 td=$&t_late
meas tran t_slow2 when v(clk_slow)=vh rise=$&window_edges_slow td=$&t_late
if t_fast1 < 0 or t_fast2 <= t_fast1 or t_slow1 < 0 or t_slow2 <= t_slow1
  echo "error: period edges not found"
  quit 1
end
let f_fast_hz = (window_edges_fast - 1) / (t_fast2 - t_fast1)
let f_slow_hz = (window_edges_slow - 1) / (t_slow2 - t_slow1)
let ratio = f_fast_hz / f_slow_hz / (i2 / i1)

* find the first output edge after enable
let t_first_fast = -1
let t_first_slow = -1
meas tran t_first_fast when v(clk_fast)=vh fall=1 td=$&t_en
meas tran t_first_slow when v(clk_slow)=vh fall=1 td=$&t_en
if t_first_fast < t_en or t_first_slow < t_en
  echo "error: no output edge after enable"
  quit 1
end
let startup_fast_s = t_first_fast - t_en
let startup_slow_s = t_first_slow - t_en

* average currents: idle before enable, running over whole periods
let t_idle = t_en - 5u
let idle_ring2 = 1
let idle_ring8 = 1
let idle_restore2 = 1
let idle_restore8 = 1
meas tran idle_ring2 avg i(vring2) from=$&t_idle to=$&t_en
meas tran idle_ring8 avg i(vring8) from=$&t_idle to=$&t_en
meas tran idle_restore2 avg i(vrestore2) from=$&t_idle to=$&t_en
meas tran idle_restore8 avg i(vrestore8) from=$&t_idle to=$&t_en
let run_ring2 = 1
let run_ring8 = 1
let run_restore2 = 1
let run_restore8 = 1
meas tran run_ring2 avg i(vring2) from=$&t_fast1 to=$&t_fast2
meas tran run_ring8 avg i(vring8) from=$&t_slow1 to=$&t_slow2
meas tran run_restore2 avg i(vrestore2) from=$&t_fast1 to=$&t_fast2
meas tran run_restore8 avg i(vrestore8) from=$&t_slow1 to=$&t_slow2
if idle_ring2 > 0 or idle_ring8 > 0 or idle_restore2 > 0 or idle_restore8 > 0 or run_ring2 > 0 or run_ring8 > 0 or run_restore2 > 0 or run_restore8 > 0
  echo "error: a supply current was not measured"
  quit 1
end

* ring swing while running
let swing_fast_v = -1
let swing_slow_v = -1
meas tran swing_fast_v pp v(op2) from=$&t_fast1 to=$&t_fast2
meas tran swing_slow_v pp v(op8) from=$&t_slow1 to=$&t_slow2

* output level after stop: distance from the nearest rail
let v_stop_fast = v(clk_fast)[n-1]
let v_stop_slow = v(clk_slow)[n-1]
let vdd_v = v(vdd_logic)[0]
let stop_fast_v = v_stop_fast
if vdd_v - v_stop_fast < stop_fast_v
  let stop_fast_v = vdd_v - v_stop_fast
end
let stop_slow_v = v_stop_slow
if vdd_v - v_stop_slow < stop_slow_v
  let stop_slow_v = vdd_v - v_stop_slow
end

let lost_fast = abs(ring_cycles_fast - out_edges_fast)
let lost_slow = abs(ring_cycles_slow - out_edges_slow)
let idle_fast_na = -idle_ring2 * 1e9
let idle_slow_na = -idle_ring8 * 1e9
let idle_restore_na = -(idle_restore2 + idle_restore8) * 1e9
let run_fast_na = -run_ring2 * 1e9
let run_slow_na = -run_ring8 * 1e9
let restore_fast_na = -run_restore2 * 1e9
let restore_slow_na = -run_restore8 * 1e9
let power_ring2_uw = run_fast_na * vdd_v * 1e-3
let power_ring8_uw = run_slow_na * vdd_v * 1e-3
let power_restore_uw = (restore_fast_na + restore_slow_na) * vdd_v * 1e-3
let startup_fast_us = startup_fast_s * 1e6
let startup_slow_us = startup_slow_s * 1e6

echo "f_fast_hz = $&f_fast_hz"
echo "f_slow_hz = $&f_slow_hz"
echo "ratio = $&ratio"
echo "startup_fast_us = $&startup_fast_us"
echo "startup_slow_us = $&startup_slow_us"
echo "idle_fast_na = $&idle_fast_na"
echo "idle_slow_na = $&idle_slow_na"
echo "idle_restore_na = $&idle_restore_na"
echo "run_fast_na = $&run_fast_na"
echo "run_slow_na = $&run_slow_na"
echo "power_ring2_uw = $&power_ring2_uw"
echo "power_ring8_uw = $&power_ring8_uw"
echo "power_restore_uw = $&power_restore_uw"
echo "swing_fast_v = $&swing_fast_v"
echo "swing_slow_v = $&swing_slow_v"
echo "stop_fast_v = $&stop_fast_v"
echo "stop_slow_v = $&stop_slow_v"
echo "cycles_fast = $&ring_cycles_fast"
echo "cycles_slow = $&ring_cycles_slow"
echo "lost_fast = $&lost_fast"
echo "lost_slow = $&lost_slow"
.endc

.end
