comparator against its conventional double-tail twin
* ==============================================================================
* comparator_twin.sp : comparator against its conventional double-tail twin
* ==============================================================================

.param vcm     = 0.5
.param preset  = 0.05
.param step    = 0.001
.param period  = 14.29n
.param tfirst  = 5n
.param tchange = 9n

* ------------------------------------------------------------------ supplies
* Each comparator has its own analog supply, so each draws its own energy.
vsupply   vdd       0  {vdd}
vtwin     vdd_twin  0  {vdd}
vdigital  vddd      0  {vdd}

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

* each comparator sees its own source resistance and array stand-in
rin_p       src_p  inp       100
rin_n       src_n  inn       100
rtwin_in_p  src_p  twin_inp  100
rtwin_in_n  src_n  twin_inn  100

xarray_p       inp       0  cap_cmim  w=27.1u  l=27.1u  mm_ok=1
xarray_n       inn       0  cap_cmim  w=27.1u  l=27.1u  mm_ok=1
xtwin_array_p  twin_inp  0  cap_cmim  w=27.1u  l=27.1u  mm_ok=1
xtwin_array_n  twin_inn  0  cap_cmim  w=27.1u  l=27.1u  mm_ok=1

* ------------------------------------------------------------------ clock
vclock  clk_src  0  pulse(0 {vdd} {tfirst - 0.05n} 100p 100p {period/2 - 0.1n} {period})
rclock       clk_src  clk_in       50
rtwin_clock  clk_src  twin_clk_in  50
xclock_buf       clk       clk_in       vddd  0  sg13g2_buf_4
xtwin_clock_buf  twin_clk  twin_clk_in  vddd  0  sg13g2_buf_4

* ------------------------------------------------------------------ comparators
xdut   inp       inn       clk       outp       outn       vdd       0  comparator
xtwin  twin_inp  twin_inn  twin_clk  twin_outp  twin_outn  vdd_twin  0  comparator_twin

* sequencer boundary cells
xload_p       cmp_p       outp       vddd  0  sg13g2_buf_1
xload_n       cmp_n       outn       vddd  0  sg13g2_buf_1
xtwin_load_p  twin_cmp_p  twin_outp  vddd  0  sg13g2_buf_1
xtwin_load_n  twin_cmp_n  twin_outn  vddd  0  sg13g2_buf_1

* ------------------------------------------------------------------ run
* The run ends after a fifth clock edge, so the energy is taken over the
* three whole cycles from the second edge.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(outp) v(outn) v(vdd) i(vsupply)
save v(twin_clk) v(twin_outp) v(twin_outn) v(vdd_twin) i(vtwin)
tran 5p 63n
wrdata comparator_twin.dat v(clk) v(outp) v(outn) v(vdd) i(vsupply) v(twin_clk) v(twin_outp) v(twin_outn) v(vdd_twin) i(vtwin)
quit
.endc

.end
