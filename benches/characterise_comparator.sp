comparator characterisation, offset at two common modes and delay against input
* ==============================================================================
* characterise_comparator.sp : offset and delay for the model
* ==============================================================================

.param vcm     = 0.75
.param vdiff   = 0
.param timed   = 0
.param period  = 14.29n
.param tfirst  = 1n
.param tchange = 9n
.param preset  = 0.05

* ------------------------------------------------------------------ supplies
vsupply   vdd   0  {vdd}
vdigital  vddd  0  {vdd}

* ------------------------------------------------------------------ inputs
* The bisections hold timed at 0, so only the DC part acts. The delay run
* then sets vdiff to the offset at 0.5 V and timed to 1: one preset decision
* sets the latch with outn high, and each timed input is an overdrive past
* the offset whose sign flips the latch again.
.param in1 =  0.001
.param in2 = -0.001
.param in3 =  0.003
.param in4 = -0.003
.param in5 =  0.01
.param in6 = -0.01
.param in7 =  0.03
.param in8 = -0.03

vin_p   src_p  step_p  {vcm + vdiff/2}
vin_n   src_n  step_n  {vcm - vdiff/2}
vstep_p step_p  0  pwl(
+ 0                                  {-timed*preset/2}
+ {tfirst + 0*period + tchange}        {-timed*preset/2}
+ {tfirst + 0*period + tchange + 0.2n} {timed*in1/2}
+ {tfirst + 1*period + tchange}        {timed*in1/2}
+ {tfirst + 1*period + tchange + 0.2n} {timed*in2/2}
+ {tfirst + 2*period + tchange}        {timed*in2/2}
+ {tfirst + 2*period + tchange + 0.2n} {timed*in3/2}
+ {tfirst + 3*period + tchange}        {timed*in3/2}
+ {tfirst + 3*period + tchange + 0.2n} {timed*in4/2}
+ {tfirst + 4*period + tchange}        {timed*in4/2}
+ {tfirst + 4*period + tchange + 0.2n} {timed*in5/2}
+ {tfirst + 5*period + tchange}        {timed*in5/2}
+ {tfirst + 5*period + tchange + 0.2n} {timed*in6/2}
+ {tfirst + 6*period + tchange}        {timed*in6/2}
+ {tfirst + 6*period + tchange + 0.2n} {timed*in7/2}
+ {tfirst + 7*period + tchange}        {timed*in7/2}
+ {tfirst + 7*period + tchange + 0.2n} {timed*in8/2}
+ )
vstep_n step_n  0  pwl(
+ 0                                  {timed*preset/2}
+ {tfirst + 0*period + tchange}        {timed*preset/2}
+ {tfirst + 0*period + tchange + 0.2n} {-timed*in1/2}
+ {tfirst + 1*period + tchange}        {-timed*in1/2}
+ {tfirst + 1*period + tchange + 0.2n} {-timed*in2/2}
+ {tfirst + 2*period + tchange}        {-timed*in2/2}
+ {tfirst + 2*period + tchange + 0.2n} {-timed*in3/2}
+ {tfirst + 3*period + tchange}        {-timed*in3/2}
+ {tfirst + 3*period + tchange + 0.2n} {-timed*in4/2}
+ {tfirst + 4*period + tchange}        {-timed*in4/2}
+ {tfirst + 4*period + tchange + 0.2n} {-timed*in5/2}
+ {tfirst + 5*period + tchange}        {-timed*in5/2}
+ {tfirst + 5*period + tchange + 0.2n} {-timed*in6/2}
+ {tfirst + 6*period + tchange}        {-timed*in6/2}
+ {tfirst + 6*period + tchange + 0.2n} {-timed*in7/2}
+ {tfirst + 7*period + tchange}        {-timed*in7/2}
+ {tfirst + 7*period + tchange + 0.2n} {-timed*in8/2}
+ )

rin_p  src_p  inp  100
rin_n  src_n  inn  100

* array stand-in, about 1.1 pF a side
xarray_p  inp  0  cap_cmim  w=27.1u  l=27.1u  mm_ok=1
xarray_n  inn  0  cap_cmim  w=27.1u  l=27.1u  mm_ok=1

* ------------------------------------------------------------------ clock
vclock  clk_src  0  pulse(0 {vdd} {tfirst} 100p 100p {period/2 - 0.1n} {period})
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
* The last timed decision starts at tfirst + 8 periods (115.3 ns). At
* ss_cold a 10 ps step limit once stopped on 'timestep too small' while
* 8 ps and 5 ps ran through, so a run that stops short is repeated once
* with each of those limits.
tran 10p 121.5n
foreach limit 8p 5p
  if time[length(time) - 1] < 121e-9
    echo "note: the delay run stopped short, repeated with a $limit step limit"
    destroy
    tran $limit 121.5n
  end
end
wrdata characterise_comparator.txt v(clk) v(outp) v(outn) v(vdd) v(xdut.ck) v(xdut.stage1_p) v(xdut.stage1_n) v(xdut.latch_p) v(xdut.latch_n)
quit
.endc

.end
