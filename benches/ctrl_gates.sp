Hodtherm control gate-level bench

.include $ROOT/build/ctrl/hod_ctrl_gates.spice

* Supplies: the logic alone on vlogic
vlogic VLOGIC 0 {vdd}
vdd VDD 0 {vdd}

* Clocks at 2 MHz and 70 kHz, through 1 kOhm
vfast fast_source 0 pulse(0 {vdd} 130n 5n 5n 245n 500n)
rfast fast_source clk_fast 1k
vslow slow_source 0 pulse(0 {vdd} 1.7u 50n 50n 7.093u 14.286u)
rslow slow_source clk_slow 1k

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
* Use gear: under trap the supply current rings from point to point, and
* its average moves by 20% with the step
option method=gear
save v(ready) v(ovf) v(ring_en) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
+ v(code13) i(vlogic)
tran 100n 260u

* Time ready
let ready_us = -1
meas tran ready_time when v(ready)=0.8 rise=1
if ready_time > 0
  let ready_us = ready_time * 1e6
end

* Average logic power while converting
let power_uw = -1
let supply = v(vlogic)[0]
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
