comparator delay, 1 mV at 0.5 V common mode
* ==============================================================================
* comparator_delay.sp : comparator delay from clk port to SR latch
* ==============================================================================

.param vcm     = 0.5
.param preset  = 0.05
.param step    = 0.001
.param period  = 14.29n
.param tfirst  = 5n
.param tchange = 9n

* ------------------------------------------------------------------ supplies
vsupply   vdd   0  {vdd}
vdigital  vddd  0  {vdd}

* ------------------------------------------------------------------ inputs
* Decisions at tfirst + k * period: preset -50 mV, +1 mV timed,
* preset +50 mV, -1 mV timed. Each step lands while clk is low.
vin_p  src_p  0  pwl(
+ 0                          {vcm - preset/2}
+ {tfirst + tchange}         {vcm - preset/2}
+ {tfirst + tchange + 0.2n}  {vcm + step/2}
+ {tfirst + period + tchange}         {vcm + step/2}
+ {tfirst + period + tchange + 0.2n}  {vcm + preset/2}
+ {tfirst + 2*period + tchange}         {vcm + preset/2}
+ {tfirst + 2*period + tchange + 0.2n}  {vcm - step/2}
+ )
vin_n  src_n  0  pwl(
+ 0                          {vcm + preset/2}
+ {tfirst + tchange}         {vcm + preset/2}
+ {tfirst + tchange + 0.2n}  {vcm - step/2}
+ {tfirst + period + tchange}         {vcm - step/2}
+ {tfirst + period + tchange + 0.2n}  {vcm - preset/2}
+ {tfirst + 2*period + tchange}         {vcm - preset/2}
+ {tfirst + 2*period + tchange + 0.2n}  {vcm + step/2}
+ )

rin_p  src_p  inp  100
rin_n  src_n  inn  100

* array stand-in, about 1.1 pF a side
xarray_p  inp  0  cap_cmim  w=27.1u  l=27.1u  mm_ok=1
xarray_n  inn  0  cap_cmim  w=27.1u  l=27.1u  mm_ok=1

* ------------------------------------------------------------------ clock
vclock  clk_src  0  pulse(0 {vdd} {tfirst - 0.05n} 100p 100p {period/2 - 0.1n} {period})
rclock  clk_src  clk_in  50
xclock_buf  clk  clk_in  vddd  0  sg13g2_buf_4

* ------------------------------------------------------------------ comparator
xdut  inp  inn  clk  outp  outn  vdd  0  comparator

* sequencer boundary cells
xload_p  cmp_p  outp  vddd  0  sg13g2_buf_1
xload_n  cmp_n  outn  vddd  0  sg13g2_buf_1

* ------------------------------------------------------------------ run
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(outp) v(outn) v(vdd)
tran 5p 56n
wrdata comparator_delay.dat v(clk) v(outp) v(outn) v(vdd)
quit
.endc

.end
