* hod_gen current ratio
* The generator with its trim array at the nominal word and the mirrors as
* load, as the core connects them, settled by a transient from a supply ramp.
* The branch currents are those of the bottom diodes, by schematic name.

.param word=14
vdd vdd 0 pwl(0 0 10u {vdd})
xgen vdd 0 vr x1 x2 hod_gen
xtrim vdd 0 vr x1 x2 t0 t1 t2 t3 t4 hod_trim
xmirror vdd 0 x1 x2 vb1 vb2 hod_mirror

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

.save v(vdd) v(vr) @SAVE(xgen.xn1c)@ @SAVE(xgen.xn2c)@

.control
set num_threads=1
tran 1u 300u uic
let branch1 = @ID(xgen.xn1c)@
let branch2 = @ID(xgen.xn2c)@
meas tran i1 avg branch1 from=280u to=300u
meas tran i2 avg branch2 from=280u to=300u
meas tran vr_end avg v(vr) from=280u to=300u
if i1 > 0
  let ratio = i2/i1
  let i1_na = i1*1e9
  let i2_na = i2*1e9
  echo "ratio = $&ratio"
  echo "i1_na = $&i1_na"
  echo "i2_na = $&i2_na"
else
  echo "gen_ratio: no current in branch 1 after settling"
end
.endc
.end
