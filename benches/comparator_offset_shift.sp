comparator offset shift between 0.75 V and 0.5 V common mode
* ==============================================================================
* comparator_offset_shift.sp : offset at 0.75 V less offset at 0.5 V
* ==============================================================================

* Both bisections run on one sample's draws, so the difference is that
* sample's own shift between the first and the later decisions.
.param vcm     = 0.75
.param vdiff   = 0
.param period  = 14.29n
.param tfirst  = 1n

* ------------------------------------------------------------------ supplies
vsupply   vdd   0  {vdd}
vdigital  vddd  0  {vdd}

* ------------------------------------------------------------------ inputs
vin_p  src_p  0  {vcm + vdiff/2}
vin_n  src_n  0  {vcm - vdiff/2}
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

* ------------------------------------------------------------------ bisections
* Each transient is one decision, read from the SR latch shortly before
* the clock falls. The sample's mismatch is kept across alterparam and reset.
.control
set num_threads=1
save v(outp) v(outn) v(vdd)
set offsets = ( )

* 0.75 V first, as the first decision of a conversion, then 0.5 V
foreach level_vcm 0.75 0.5
  alterparam vcm = $level_vcm
  set low_value  = -0.04
  set high_value = 0.04

  * decision at the lower end
  alterparam vdiff = $low_value
  reset
  tran 10p 7.5n
  let sense  = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
  let margin = v(vdd)[length(time) - 1] / 2
  set low_sense    = "$&sense"
  set margin_value = "$&margin"
  destroy

  * decision at the upper end
  alterparam vdiff = $high_value
  reset
  tran 10p 7.5n
  let sense = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
  set high_sense = "$&sense"
  destroy

  * both ends must give settled and opposite decisions
  let low_sense  = $low_sense
  let high_sense = $high_sense
  let margin     = $margin_value
  if (abs(low_sense) < margin) | (abs(high_sense) < margin) | (low_sense > 0) | (high_sense < 0)
    echo "error: no decision change between the ends of the search range at vcm = $level_vcm"
    quit 1
  end

  * bisection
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

  let offset = 1000 * ($low_value + $high_value) / 2
  set offset_value = "$&offset"
  set offsets = ( $offsets $offset_value )
end

let high_offset = $offsets[1]
let low_offset  = $offsets[2]
let shift       = high_offset - low_offset
echo "offset_high_mv = $&high_offset"
echo "offset_low_mv = $&low_offset"
echo "shift_mv = $&shift"
quit
.endc

.end
