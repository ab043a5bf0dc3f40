mikrosar converter, DC inputs 0.4 LSB apart across the first decision's threshold
* ==============================================================================
* converter_midscale.sp : codes across the first decision's threshold
* ==============================================================================

.include benches/converter_fixture.sp
.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=20p

* ------------------------------------------------------------------ inputs
* Every level is trial while ladder is 0, for the threshold search. With
* ladder at 1 the 21 levels run from centre - 4 to centre + 4 LSB in steps
* of 0.4 LSB, under half the converter's own LSB at any gain up to 1.25, so
* a missing code cannot hide between two inputs. The order walks 8 steps at
* a time, so that neighbouring inputs are never converted one after the
* other and a conversion that remembers the one before it breaks the order
* of the codes.
*
* Two conversions at -0.5 V and +0.5 V come first, codes 0 and 1023, and
* are not judged. After the search's resets the first two codes of one
* sample disagreed with the decisions that the same conversions put on the
* plates, while a run without the search converted them right, so no code
* is read before every code bit has toggled both ways.
.param lsb    = {1/1024}
.param trial  = 0
.param centre = 0
.param ladder = 0
.param warm   = 512
.param w0  = {(trial + ladder*(-warm - trial))*lsb}
.param w1  = {(trial + ladder*(warm - trial))*lsb}
.param d0  = {(trial + ladder*(centre + 0.0 - trial))*lsb}
.param d1  = {(trial + ladder*(centre + 3.2 - trial))*lsb}
.param d2  = {(trial + ladder*(centre - 2.0 - trial))*lsb}
.param d3  = {(trial + ladder*(centre + 1.2 - trial))*lsb}
.param d4  = {(trial + ladder*(centre - 4.0 - trial))*lsb}
.param d5  = {(trial + ladder*(centre - 0.8 - trial))*lsb}
.param d6  = {(trial + ladder*(centre + 2.4 - trial))*lsb}
.param d7  = {(trial + ladder*(centre - 2.8 - trial))*lsb}
.param d8  = {(trial + ladder*(centre + 0.4 - trial))*lsb}
.param d9  = {(trial + ladder*(centre + 3.6 - trial))*lsb}
.param d10 = {(trial + ladder*(centre - 1.6 - trial))*lsb}
.param d11 = {(trial + ladder*(centre + 1.6 - trial))*lsb}
.param d12 = {(trial + ladder*(centre - 3.6 - trial))*lsb}
.param d13 = {(trial + ladder*(centre - 0.4 - trial))*lsb}
.param d14 = {(trial + ladder*(centre + 2.8 - trial))*lsb}
.param d15 = {(trial + ladder*(centre - 2.4 - trial))*lsb}
.param d16 = {(trial + ladder*(centre + 0.8 - trial))*lsb}
.param d17 = {(trial + ladder*(centre + 4.0 - trial))*lsb}
.param d18 = {(trial + ladder*(centre - 1.2 - trial))*lsb}
.param d19 = {(trial + ladder*(centre + 2.0 - trial))*lsb}
.param d20 = {(trial + ladder*(centre - 3.2 - trial))*lsb}
.param edge = 1n
.param move0  = {11.3*period}
.param move1  = {25.3*period}
.param move2  = {39.3*period}
.param move3  = {53.3*period}
.param move4  = {67.3*period}
.param move5  = {81.3*period}
.param move6  = {95.3*period}
.param move7  = {109.3*period}
.param move8  = {123.3*period}
.param move9  = {137.3*period}
.param move10 = {151.3*period}
.param move11 = {165.3*period}
.param move12 = {179.3*period}
.param move13 = {193.3*period}
.param move14 = {207.3*period}
.param move15 = {221.3*period}
.param move16 = {235.3*period}
.param move17 = {249.3*period}
.param move18 = {263.3*period}
.param move19 = {277.3*period}
.param move20 = {291.3*period}
.param move21 = {305.3*period}

vinp  src_p  0  pwl(0 {vcm+w0/2}
+  {move0} {vcm+w0/2} {move0+edge} {vcm+w1/2}  {move1} {vcm+w1/2} {move1+edge} {vcm+d0/2}
+  {move2} {vcm+d0/2} {move2+edge} {vcm+d1/2}  {move3} {vcm+d1/2} {move3+edge} {vcm+d2/2}
+  {move4} {vcm+d2/2} {move4+edge} {vcm+d3/2}  {move5} {vcm+d3/2} {move5+edge} {vcm+d4/2}
+  {move6} {vcm+d4/2} {move6+edge} {vcm+d5/2}  {move7} {vcm+d5/2} {move7+edge} {vcm+d6/2}
+  {move8} {vcm+d6/2} {move8+edge} {vcm+d7/2}  {move9} {vcm+d7/2} {move9+edge} {vcm+d8/2}
+  {move10} {vcm+d8/2} {move10+edge} {vcm+d9/2}  {move11} {vcm+d9/2} {move11+edge} {vcm+d10/2}
+  {move12} {vcm+d10/2} {move12+edge} {vcm+d11/2}  {move13} {vcm+d11/2} {move13+edge} {vcm+d12/2}
+  {move14} {vcm+d12/2} {move14+edge} {vcm+d13/2}  {move15} {vcm+d13/2} {move15+edge} {vcm+d14/2}
+  {move16} {vcm+d14/2} {move16+edge} {vcm+d15/2}  {move17} {vcm+d15/2} {move17+edge} {vcm+d16/2}
+  {move18} {vcm+d16/2} {move18+edge} {vcm+d17/2}  {move19} {vcm+d17/2} {move19+edge} {vcm+d18/2}
+  {move20} {vcm+d18/2} {move20+edge} {vcm+d19/2}  {move21} {vcm+d19/2} {move21+edge} {vcm+d20/2}
vinn  src_n  0  pwl(0 {vcm-w0/2}
+  {move0} {vcm-w0/2} {move0+edge} {vcm-w1/2}  {move1} {vcm-w1/2} {move1+edge} {vcm-d0/2}
+  {move2} {vcm-d0/2} {move2+edge} {vcm-d1/2}  {move3} {vcm-d1/2} {move3+edge} {vcm-d2/2}
+  {move4} {vcm-d2/2} {move4+edge} {vcm-d3/2}  {move5} {vcm-d3/2} {move5+edge} {vcm-d4/2}
+  {move6} {vcm-d4/2} {move6+edge} {vcm-d5/2}  {move7} {vcm-d5/2} {move7+edge} {vcm-d6/2}
+  {move8} {vcm-d6/2} {move8+edge} {vcm-d7/2}  {move9} {vcm-d7/2} {move9+edge} {vcm-d8/2}
+  {move10} {vcm-d8/2} {move10+edge} {vcm-d9/2}  {move11} {vcm-d9/2} {move11+edge} {vcm-d10/2}
+  {move12} {vcm-d10/2} {move12+edge} {vcm-d11/2}  {move13} {vcm-d11/2} {move13+edge} {vcm-d12/2}
+  {move14} {vcm-d12/2} {move14+edge} {vcm-d13/2}  {move15} {vcm-d13/2} {move15+edge} {vcm-d14/2}
+  {move16} {vcm-d14/2} {move16+edge} {vcm-d15/2}  {move17} {vcm-d15/2} {move17+edge} {vcm-d16/2}
+  {move18} {vcm-d16/2} {move18+edge} {vcm-d17/2}  {move19} {vcm-d17/2} {move19+edge} {vcm-d18/2}
+  {move20} {vcm-d18/2} {move20+edge} {vcm-d19/2}  {move21} {vcm-d19/2} {move21+edge} {vcm-d20/2}

* ------------------------------------------------------------------ run
* The search halves a window of +/-25.6 LSB nine times, to 0.1 LSB. Each
* step runs to 3 ns after the edge that captures decision 0 (6 periods,
* 88.71 ns) and reads which side's b9 driver input went high. The run keeps
* its mismatch across alterparam and reset, so the conversions see the same
* comparator as the search. The bridges carry explicit delays, so xtrtol
* restores the step control that XSPICE devices would cut to a quarter.
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames

let low = -25.6
let high = 25.6
let step = 0
echo "trial_lsb positive" > midscale_search.txt
while step < 9
  let middle = (low + high) / 2
  alterparam trial = $&middle
  reset
  save v(vdd) v(xdut.dacp9) v(xdut.dacn9)
  tran 100p 88.71n 0 1n uic
  let last = length(v(vdd)) - 1
  let half = v(vdd)[last] / 2
  let positive = v(xdut.dacp9)[last] gt half
  let negative = v(xdut.dacn9)[last] gt half
  if positive eq negative
    echo "decision 0 was not read at $&middle LSB"
    quit 1
  end
  echo "$&middle $&positive" >> midscale_search.txt
  if positive
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
  destroy all
end

let found = (low + high) / 2
alterparam centre = $&found
alterparam ladder = 1
reset

* 23 conversions; the run stops a period after the last code is loaded,
* at 14 periods a conversion plus 3 (325 periods). The plates, comparator
* outputs and driver inputs go to a file of their own, which the post does
* not read, so that a missing code can be traced to its decision.
save v(src_p) v(src_n) v(xdut.smp) v(valid)
+    v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+    v(vdd) i(vvdd) v(vref_src) i(vvref) i(vvddd)
+    v(xdut.top_p) v(xdut.top_n) v(xdut.comp_clk) v(xdut.outp) v(xdut.outn)
+    v(xdut.dacp9) v(xdut.dacp8) v(xdut.dacp7) v(xdut.dacp6) v(xdut.dacp5)
+    v(xdut.dacp4) v(xdut.dacp3) v(xdut.dacp2) v(xdut.dacp1) v(xdut.dacp0)
+    v(xdut.dacn9) v(xdut.dacn8) v(xdut.dacn7) v(xdut.dacn6) v(xdut.dacn5)
+    v(xdut.dacn4) v(xdut.dacn3) v(xdut.dacn2) v(xdut.dacn1) v(xdut.dacn0)
tran 100p 4642.9n 0 1n uic
wrdata midscale.txt v(src_p) v(src_n) v(xdut.smp) v(valid)
+    v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+    v(vdd) i(vvdd) v(vref_src) i(vvref) i(vvddd)
wrdata midscale_decisions.txt v(xdut.smp) v(xdut.top_p) v(xdut.top_n) v(xdut.comp_clk)
+    v(xdut.outp) v(xdut.outn)
+    v(xdut.dacp9) v(xdut.dacp8) v(xdut.dacp7) v(xdut.dacp6) v(xdut.dacp5)
+    v(xdut.dacp4) v(xdut.dacp3) v(xdut.dacp2) v(xdut.dacp1) v(xdut.dacp0)
+    v(xdut.dacn9) v(xdut.dacn8) v(xdut.dacn7) v(xdut.dacn6) v(xdut.dacn5)
+    v(xdut.dacn4) v(xdut.dacn3) v(xdut.dacn2) v(xdut.dacn1) v(xdut.dacn0)
.endc

.end
