* Hodtherm analog core
* Decks include this file; sign-off lists only the leaf blocks.

.subckt hod_core VDD VSS T0 T1 T2 T3 T4 EN CLK_FAST CLK_SLOW

* generator, trim and mirrors
xgen VDD VSS vr x1 x2 hod_gen
xtrim VDD VSS vr x1 x2 T0 T1 T2 T3 T4 hod_trim
xmirror VDD VSS x1 x2 vb1 vb2 hod_mirror

* rings
xfast VDD VSS vb2 EN fast_p fast_n hod_ring2
xslow VDD VSS vb1 EN slow_p slow_n hod_ring8

* restorers to logic
xrestore_fast VDD VSS fast_p fast_n CLK_FAST hod_restore
xrestore_slow VDD VSS slow_p slow_n CLK_SLOW hod_restore

* estimated wire load between blocks: hod_gen, hod_trim and the rings are
* drawn and extracted, but the wiring between blocks is not drawn yet
cw_vr vr VSS 5f
cw_x1 x1 VSS 10f
cw_x2 x2 VSS 10f
cw_vb1 vb1 VSS 10f
cw_vb2 vb2 VSS 10f
cw_fast_p fast_p VSS 3f
cw_fast_n fast_n VSS 3f
cw_slow_p slow_p VSS 3f
cw_slow_n slow_n VSS 3f
cw_en EN VSS 5f
cw_clk_fast CLK_FAST VSS 5f
cw_clk_slow CLK_SLOW VSS 5f

.ends hod_core
