mikrosar converter, eight DC inputs
* ==============================================================================
* converter.sp : whole converter on eight DC inputs
* ==============================================================================

.include benches/converter_fixture.sp
.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=20p

* ------------------------------------------------------------------ inputs
* The eight levels alternate in sign, so each conversion tracks from a far-off
* previous input. Each input moves in the middle of the conversion before its
* own, while the samplers hold.
.param d0 =  0.064
.param d1 = -0.448
.param d2 =  0.320
.param d3 = -0.192
.param d4 =  0.448
.param d5 = -0.064
.param d6 =  0.192
.param d7 = -0.320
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
+    v(vdd) i(vvdd) v(vref_src) i(vvref) i(vvddd)
run
wrdata converter.txt v(src_p) v(src_n) v(xdut.smp) v(valid)
+    v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+    v(vdd) i(vvdd) v(vref_src) i(vvref) i(vvddd)
.endc

.end
