Hodtherm control gate-level bench

.include $ROOT/build/ctrl/hod_ctrl_gates.spice

* Supplies: the logic alone on vlogic
vlogic VLOGIC 0 {vdd}
vdd VDD 0 {vdd}

* Clocks at 2 MHz and 70 kHz, through 1 kOhm and a kit clock buffer
* The buffers stand in for the clock tree of the placed logic, so they are
* counted in its power. Source edges are 0.1 ns so that every flop switches
* right after a breakpoint, while the time step is still short.
vfast fast_source 0 pulse(0 {vdd} 130n 0.1n 0.1n 249.9n 500n)
rfast fast_source fast_pin 1k
xfast_buffer fast_pin 0 0 VLOGIC VLOGIC clk_fast sky130_fd_sc_hd__clkbuf_4
vslow slow_source 0 pulse(0 {vdd} 1.7u 0.1n 0.1n 7.1429u 14.286u)
rslow slow_source slow_pin 1k
xslow_buffer slow_pin 0 0 VLOGIC VLOGIC clk_slow sky130_fd_sc_hd__clkbuf_4

* Host pins: N = 8, start at 2 us
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 2u 0 2.005u {vdd})
rstart start_source start 1k
rnsel0 nsel0 0 1k
rnsel1 nsel1 0 1k
rnsel2 nsel2 0 1k

xdut VLOGIC 0 rst_n start nsel0 nsel1 nsel2 clk_fast clk_slow ring_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ code12 code13 ready ovf hod_ctrl_gates

* Load the outputs with kit cell inputs
xring_en_load ring_en 0 0 VDD VDD ring_en_load_out sky130_fd_sc_hd__inv_1
xready_load ready 0 0 VDD VDD ready_load_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(ready) v(ovf) v(ring_en) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
+ v(code13) v(VLOGIC) i(vlogic)
* Start each step at 10 ps
* A kit flop stepped over in one ns-long step lets its two latches race, so
* it counts on the wrong edge; TMAX of 100 ns keeps the quiet spans cheap.
tran 10p 260u 0 100n

* Time ready
let ready_us = -1
meas tran ready_time when v(ready)=0.8 rise=1
if ready_time > 0
  let ready_us = ready_time * 1e6
end

* Average logic power while converting
let power_uw = -1
let supply = v(VLOGIC)[0]
if ready_time > 0
  meas tran logic_current avg i(vlogic) from=2.005u to=ready_time
  let power_uw = -logic_current * supply * 1e6
end

* Time the rings' enable
let ring_en_us = -1
meas tran ring_on when v(ring_en)=0.8 rise=1
meas tran ring_off when v(ring_en)=0.8 fall=1
if ring_on > 0
  if ring_off > ring_on
    let ring_en_us = (ring_off - ring_on) * 1e6
  end
end

* Read the code at the end
* Levels against 0.8 V, under half the lowest supply
let last = length(time) - 1
let code = 0
let weight = 1
let bit = 0
while bit < 14
  let code = code + weight * (v(code$&bit)[last] gt 0.8)
  let weight = weight * 2
  let bit = bit + 1
end
let ready_level = v(ready)[last] gt 0.8
let ovf_level = v(ovf)[last] gt 0.8
let ring_en_level = v(ring_en)[last] gt 0.8
let expected = 8 * 2e6 / 70e3

echo "code = $&code"
echo "expected_code = $&expected"
echo "ready = $&ready_level"
echo "ovf = $&ovf_level"
echo "ring_en_after = $&ring_en_level"
echo "ready_us = $&ready_us"
echo "ring_en_us = $&ring_en_us"
echo "power_uw = $&power_uw"
.endc
.end
