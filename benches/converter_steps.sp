mikrosar converter, eight DC inputs either side of decision 5's thresholds
* ==============================================================================
* converter_steps.sp : conversions across decision 5's thresholds
* ==============================================================================

.include benches/converter_fixture.sp
.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=20p

* ------------------------------------------------------------------ inputs
* Decision 5 is the first with no redundancy behind it: the groups after it
* sum to 15 units against its 16, so a plate error there beyond the
* rounding shows as a jump in the codes. Its thresholds nearest mid-scale
* lie 32 codes either side, between decision 4's at 16 codes and decision
* 3's at 48, so that decisions 0 to 4 go the same way for every input of
* one side. Two levels a side lie below and two above each threshold for
* gains of 0.98 to 1.14 and offsets within 3 LSB. The levels of each pair
* are 0.5 mV apart, which keeps the rounding of the codes from moving a
* jump by more than 0.46 LSB over that range. Signs alternate so each
* conversion tracks from the other side, and each input moves in the
* middle of the conversion before its own, while the samplers hold.
.param d0 =  0.0225
.param d1 = -0.0225
.param d2 =  0.0360
.param d3 = -0.0360
.param d4 =  0.0230
.param d5 = -0.0230
.param d6 =  0.0365
.param d7 = -0.0365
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
+    v(xdut.dacp9) v(xdut.dacn9) v(xdut.dacp8) v(xdut.dacn8) v(xdut.dacp7) v(xdut.dacn7)
+    v(xdut.dacp6) v(xdut.dacn6) v(xdut.dacp5) v(xdut.dacn5) v(xdut.dacp4) v(xdut.dacn4)
+    v(vdd) i(vvdd) v(vref_src) i(vvref) i(vvddd)
run
wrdata converter.txt v(src_p) v(src_n) v(xdut.smp) v(valid)
+    v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+    v(xdut.dacp9) v(xdut.dacn9) v(xdut.dacp8) v(xdut.dacn8) v(xdut.dacp7) v(xdut.dacn7)
+    v(xdut.dacp6) v(xdut.dacn6) v(xdut.dacp5) v(xdut.dacn5) v(xdut.dacp4) v(xdut.dacn4)
+    v(vdd) i(vvdd) v(vref_src) i(vvref) i(vvddd)
.endc

.end
