comparator characterisation, offset at two common modes, delay against input and first decision
* ==============================================================================
* characterise_comparator.sp : offset, delay and first decision for the model
* ==============================================================================

.param vcm     = 0.75
.param vdiff   = 0
.param timed   = 0
.param first   = 0
.param vlast   = 0.5
.param period  = 14.2857n
.param track   = {3*period}
.param tfirst  = 1n
.param tchange = 9n
.param preset  = 0.05

* The first-decision run spaces its two decisions by a tracking window and
* a period, as decision 10 of one conversion and decision 0 of the next.
.param spacing = {period + first*track}
.csparam stop_delay = {tfirst + 8*period + 6.2n}
.csparam stop_first = {tfirst + period + track + 6.2n}

* ------------------------------------------------------------------ supplies
vsupply   vdd   0  {vdd}
vdigital  vddd  0  {vdd}

* ------------------------------------------------------------------ inputs
* The bisections hold timed at 0, so only the DC part acts. The delay run
* then sets vdiff to the offset at 0.5 V and timed to 1: one preset decision
* sets the latch with outn high, and each timed input is an overdrive past
* the offset whose sign flips the latch again. The first-decision run takes
* the preset at vlast, the common mode of a conversion's last decision, and
* its one timed input (in1) at vcm after the tracking window.
.param in1 =  0.001
.param in2 = -0.001
.param in3 =  0.003
.param in4 = -0.003
.param in5 =  0.01
.param in6 = -0.01
.param in7 =  0.03
.param in8 = -0.03

vin_p     src_p    shift_p  {vcm + vdiff/2}
vin_n     src_n    shift_n  {vcm - vdiff/2}
vshift_p  shift_p  step_p   pwl(0 {first*(vlast - vcm)} {tfirst + tchange} {first*(vlast - vcm)} {tfirst + tchange + 0.2n} 0)
vshift_n  shift_n  step_n   pwl(0 {first*(vlast - vcm)} {tfirst + tchange} {first*(vlast - vcm)} {tfirst + tchange + 0.2n} 0)
vstep_p   step_p   0        pwl(
+ 0                                      {-timed*preset/2}
+ {tfirst + 0*spacing + tchange}         {-timed*preset/2}
+ {tfirst + 0*spacing + tchange + 0.2n}  {timed*in1/2}
+ {tfirst + 1*spacing + tchange}         {timed*in1/2}
+ {tfirst + 1*spacing + tchange + 0.2n}  {timed*in2/2}
+ {tfirst + 2*spacing + tchange}         {timed*in2/2}
+ {tfirst + 2*spacing + tchange + 0.2n}  {timed*in3/2}
+ {tfirst + 3*spacing + tchange}         {timed*in3/2}
+ {tfirst + 3*spacing + tchange + 0.2n}  {timed*in4/2}
+ {tfirst + 4*spacing + tchange}         {timed*in4/2}
+ {tfirst + 4*spacing + tchange + 0.2n}  {timed*in5/2}
+ {tfirst + 5*spacing + tchange}         {timed*in5/2}
+ {tfirst + 5*spacing + tchange + 0.2n}  {timed*in6/2}
+ {tfirst + 6*spacing + tchange}         {timed*in6/2}
+ {tfirst + 6*spacing + tchange + 0.2n}  {timed*in7/2}
+ {tfirst + 7*spacing + tchange}         {timed*in7/2}
+ {tfirst + 7*spacing + tchange + 0.2n}  {timed*in8/2}
+ )
vstep_n   step_n   0        pwl(
+ 0                                      {timed*preset/2}
+ {tfirst + 0*spacing + tchange}         {timed*preset/2}
+ {tfirst + 0*spacing + tchange + 0.2n}  {-timed*in1/2}
+ {tfirst + 1*spacing + tchange}         {-timed*in1/2}
+ {tfirst + 1*spacing + tchange + 0.2n}  {-timed*in2/2}
+ {tfirst + 2*spacing + tchange}         {-timed*in2/2}
+ {tfirst + 2*spacing + tchange + 0.2n}  {-timed*in3/2}
+ {tfirst + 3*spacing + tchange}         {-timed*in3/2}
+ {tfirst + 3*spacing + tchange + 0.2n}  {-timed*in4/2}
+ {tfirst + 4*spacing + tchange}         {-timed*in4/2}
+ {tfirst + 4*spacing + tchange + 0.2n}  {-timed*in5/2}
+ {tfirst + 5*spacing + tchange}         {-timed*in5/2}
+ {tfirst + 5*spacing + tchange + 0.2n}  {-timed*in6/2}
+ {tfirst + 6*spacing + tchange}         {-timed*in6/2}
+ {tfirst + 6*spacing + tchange + 0.2n}  {-timed*in7/2}
+ {tfirst + 7*spacing + tchange}         {-timed*in7/2}
+ {tfirst + 7*spacing + tchange + 0.2n}  {-timed*in8/2}
+ )

rin_p  src_p  inp  100
rin_n  src_n  inn  100

* array stand-in, about 1.1 pF a side
xarray_p  inp  0  cap_cmim  w=27.1u  l=27.1u  mm_ok=1
xarray_n  inn  0  cap_cmim  w=27.1u  l=27.1u  mm_ok=1

* ------------------------------------------------------------------ clock
vclock  clk_src  0  pulse(0 {vdd} {tfirst} 100p 100p {period/2 - 0.1n} {spacing})
rclock  clk_src  clk_in  50
xclock_buf  clk  clk_in  vddd  0  sg13g2_buf_4

* ------------------------------------------------------------------ comparator
xdut  inp  inn  clk  outp  outn  vdd  0  comparator

* sequencer boundary cells
xload_p  cmp_p  outp  vddd  0  sg13g2_buf_1
xload_n  cmp_n  outn  vddd  0  sg13g2_buf_1

* ------------------------------------------------------------------ runs
* Each bisection step is one decision read from the SR latch shortly before
* the clock falls. The sample's mismatch is kept across alterparam and reset.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(vdd)
set offsets = ( )

* offset at 0.75 V, then at 0.5 V
foreach level_vcm 0.75 0.5
  alterparam vcm = $level_vcm
  set low_value  = -0.04
  set high_value = 0.04

  alterparam vdiff = $low_value
  reset
  tran 10p 7.5n
  let sense  = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
  let margin = v(vdd)[length(time) - 1] / 2
  set low_sense    = "$&sense"
  set margin_value = "$&margin"
  destroy

  alterparam vdiff = $high_value
  reset
  tran 10p 7.5n
  let sense = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
  set high_sense = "$&sense"
  destroy

  let low_sense  = $low_sense
  let high_sense = $high_sense
  let margin     = $margin_value
  if (abs(low_sense) < margin) | (abs(high_sense) < margin) | (low_sense > 0) | (high_sense < 0)
    echo "error: no decision change between the ends of the search range at vcm = $level_vcm"
    quit 1
  end

  repeat 11
    let middle = ($low_value + $high_value) / 2
    set middle_value = "$&middle"
    alterparam vdiff = $middle_value
    reset
    tran 10p 7.5n
    let sense = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
    if abs(sense) < margin
      echo "error: no settled decision at vdiff = $middle_value, vcm = $level_vcm"
      quit 1
    end
    if sense > 0
      set high_value = "$middle_value"
    else
      set low_value = "$middle_value"
    end
    destroy
  end

  let offset = ($low_value + $high_value) / 2
  set offset_value = "$&offset"
  set offsets = ( $offsets $offset_value )
end

let high_offset = $offsets[1]
let low_offset  = $offsets[2]
echo "offset_high = $&high_offset"
echo "offset_low = $&low_offset"

* delay run at 0.5 V, inputs about the offset just found
alterparam vdiff = $offsets[2]
alterparam timed = 1
reset
save v(clk) v(outp) v(outn) v(vdd) v(xdut.ck) v(xdut.stage1_p) v(xdut.stage1_n) v(xdut.latch_p) v(xdut.latch_n)
* At ss_cold a 10 ps step limit once stopped on 'timestep too small'
* while 8 ps and 5 ps ran through, so a run that stops short is repeated
* once with each of those limits.
tran 10p $&stop_delay
foreach limit 8p 5p
  if time[length(time) - 1] < stop_delay - 0.1n
    echo "note: the delay run stopped short, repeated with a $limit step limit"
    destroy
    tran $limit $&stop_delay
  end
end
if time[length(time) - 1] < stop_delay - 0.1n
  echo "error: the delay run stopped short"
  quit 1
end
wrdata characterise_comparator.txt v(clk) v(outp) v(outn) v(vdd) v(xdut.ck) v(xdut.stage1_p) v(xdut.stage1_n) v(xdut.latch_p) v(xdut.latch_n)
destroy

* first decision at 0.75 V, inputs about the offset there
alterparam vcm = 0.75
alterparam vdiff = $offsets[1]
alterparam first = 1
reset
tran 10p $&stop_first
foreach limit 8p 5p
  if time[length(time) - 1] < stop_first - 0.1n
    echo "note: the first-decision run stopped short, repeated with a $limit step limit"
    destroy
    tran $limit $&stop_first
  end
end
if time[length(time) - 1] < stop_first - 0.1n
  echo "error: the first-decision run stopped short"
  quit 1
end
wrdata characterise_comparator_first.txt v(clk) v(outp) v(outn) v(vdd) v(xdut.ck) v(xdut.stage1_p) v(xdut.stage1_n) v(xdut.latch_p) v(xdut.latch_n)
quit
.endc

.end
