mikrosar converter, eight DC inputs either side of the second decision's thresholds
* ==============================================================================
* converter_steps.sp : conversions across the second decision's thresholds
* ==============================================================================

.include benches/converter_fixture.sp
.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=20p

* ------------------------------------------------------------------ inputs
* After the first decision the higher side's 240-unit group steps down, so
* the second decision compares the input with +/-0.234 V times the array's
* share of the top plate, 0.20 to 0.23 V. Four levels a side span that
* threshold. The later groups correct a wrong second decision, so a jump
* here is a plate error beyond that redundancy. Signs alternate so each
* conversion tracks from the far side of the range. Each input moves in the
* middle of the conversion before its own, while the samplers hold.
* The two levels below and the two above 0.215 V are 10.5 mV apart, not 10,
* so that their codes round differently. The rounding alone then moves a
* jump by under 0.85 LSB for gains of 1.06 to 1.11, where even steps reach
* 1 LSB.
.param d0 =  0.2000
.param d1 = -0.2000
.param d2 =  0.2105
.param d3 = -0.2105
.param d4 =  0.2200
.param d5 = -0.2200
.param d6 =  0.2305
.param d7 = -0.2305
.param edge = 1n
.param move0 = {11.3*period}
.param move1 = {25.3*period}
.param move2 = {39.3*period}
.param move3 = {53.3*period}
.param move4 = {67.3*period}
.param move5 = {81.3*period}
.param move6 = {95.3*period}

vinp  src_p  0  pwl(0 {vcm+d0/2}
+  {move0} {vcm+d0/2} {move0+edge} {vcm+d1/2}  {move1} {vcm+d1/2} {move1+edge} {vcm+d2/2}
+  {move2} {vcm+d2/2} {move2+edge} {vcm+d3/2}  {move3} {vcm+d3/2} {move3+edge} {vcm+d4/2}
+  {move4} {vcm+d4/2} {move4+edge} {vcm+d5/2}  {move5} {vcm+d5/2} {move5+edge} {vcm+d6/2}
+  {move6} {vcm+d6/2} {move6+edge} {vcm+d7/2})
vinn  src_n  0  pwl(0 {vcm-d0/2}
+  {move0} {vcm-d0/2} {move0+edge} {vcm-d1/2}  {move1} {vcm-d1/2} {move1+edge} {vcm-d2/2}
+  {move2} {vcm-d2/2} {move2+edge} {vcm-d3/2}  {move3} {vcm-d3/2} {move3+edge} {vcm-d4/2}
+  {move4} {vcm-d4/2} {move4+edge} {vcm-d5/2}  {move5} {vcm-d5/2} {move5+edge} {vcm-d6/2}
+  {move6} {vcm-d6/2} {move6+edge} {vcm-d7/2})

* Eight conversions; the run stops after the last code, before a ninth sample.
.tran 100p {115*period} 0 1n uic

* ngspice drops trtol to 1 whenever an XSPICE device is present, which cut
* the step to a quarter. xtrtol restores the default, because every bridge
* carries explicit delays; the eight codes at tt were unchanged by it.
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(src_p) v(src_n) v(xdut.smp) v(valid)
+    v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+    v(xdut.dacp9) v(xdut.dacn9) v(xdut.dacp8) v(xdut.dacn8)
+    v(vdd) i(vvdd) v(vref_src) i(vvref) i(vvddd)
run
wrdata converter.txt v(src_p) v(src_n) v(xdut.smp) v(valid)
+    v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+    v(xdut.dacp9) v(xdut.dacn9) v(xdut.dacp8) v(xdut.dacn8)
+    v(vdd) i(vvdd) v(vref_src) i(vvref) i(vvddd)
.endc

.end
