* Hodtherm trim array bench
* The trim array alone: VR from the supply through a kit resistor, X1 and X2
* each on a stack of three nfet_01v8 diodes like the generator's branches.
* At each word beside a step that adds a group, it prints the current of
* both branches: the lvt branch (X2) must rise and the svt branch (X1) fall.
* The branches charge their stacks with nA at ss, so each word runs 400 us
* and is read again 100 us earlier to show that it has settled.

.param word=1
vdd vdd 0 pwl(0 0 10u {vdd})
xrvr vdd vr 0 sky130_fd_pr__res_high_po w=0.69 l=6.9
xtrim vdd 0 vr x1 x2 t0 t1 t2 t3 t4 hod_trim

* branch loads
xn1a x1 x1 n1b 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn1b n1b n1b n1c 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn1c n1c n1c 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2a x2 x2 n2b 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2b n2b n2b n2c 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2c n2c n2c 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* trim pins through a pin resistance
rt0 t0 b0 1k
rt1 t1 b1 1k
rt2 t2 b2 1k
rt3 t3 b3 1k
rt4 t4 b4 1k
vb0 b0 0 pwl(0 0 10u {vdd*(word%2)})
vb1b b1 0 pwl(0 0 10u {vdd*(floor(word/2)%2)})
vb2b b2 0 pwl(0 0 10u {vdd*(floor(word/4)%2)})
vb3 b3 0 pwl(0 0 10u {vdd*(floor(word/8)%2)})
vb4 b4 0 pwl(0 0 10u {vdd*(floor(word/16)%2)})

.save v(vr) v(x1) v(x2) @m.xn1c.msky130_fd_pr__nfet_01v8[id] @m.xn2c.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1

* words on both sides of each group's step
foreach w 1 2 3 4 7 8 15 16
  alterparam word = $w
  reset
  tran 1u 400u uic
  meas tran i1 avg @m.xn1c.msky130_fd_pr__nfet_01v8[id] from=380u to=400u
  meas tran i2 avg @m.xn2c.msky130_fd_pr__nfet_01v8[id] from=380u to=400u
  meas tran i1e avg @m.xn1c.msky130_fd_pr__nfet_01v8[id] from=280u to=300u
  meas tran i2e avg @m.xn2c.msky130_fd_pr__nfet_01v8[id] from=280u to=300u
  meas tran vr_end avg v(vr) from=380u to=400u
  echo "i1_word$w = $&i1"
  echo "i2_word$w = $&i2"
  echo "i1_early_word$w = $&i1e"
  echo "i2_early_word$w = $&i2e"
  echo "vr_word$w = $&vr_end"
end
.endc
.end
