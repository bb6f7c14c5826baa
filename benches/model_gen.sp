* Hodtherm model generator runs
* The generator with its trim array and the mirrors, from its operating
* point at each temperature and trim word that the model bench lists, with
* the supply and the trim pins steady. Each point echoes the branch currents
* on the bottom diodes and the currents of the two ring reference diodes,
* over the run's last 20 us and over its first 20 us.
* lib/hod_model_runs.tcl fills each placeholder.

.include @HEADER@
.include @NETLIST@

* The trim bench's gmin, for the same reason: the default puts 1 pA across
* every extracted device instance, against I1 of about 2 nA.
.option gmin=1e-15

.param word=14
vdd vdd 0 {vdd}
xgen vdd 0 vr x1 x2 hod_gen
xtrim vdd 0 vr x1 x2 t0 t1 t2 t3 t4 hod_trim
xmirror vdd 0 x1 x2 vb1 vb2 hod_mirror

* trim pins through a pin resistance
rt0 t0 b0 1k
rt1 t1 b1 1k
rt2 t2 b2 1k
rt3 t3 b3 1k
rt4 t4 b4 1k
vb0 b0 0 {vdd*(word%2)}
vb1b b1 0 {vdd*(floor(word/2)%2)}
vb2b b2 0 {vdd*(floor(word/4)%2)}
vb3 b3 0 {vdd*(floor(word/8)%2)}
vb4 b4 0 {vdd*(floor(word/16)%2)}

.save @SAVE(xgen.xn1c)@ @SAVE(xgen.xn2c)@ @SAVE(xmirror.xd1)@ @SAVE(xmirror.xd2)@

.control
set num_threads=1
@POINTS@
.endc
.end
