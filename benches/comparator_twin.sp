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

* ------------------------------------------------------------------ twin
* The comparator without its control pair and switching transistors, the
* input pair's sources on the first tail. Every other device is unchanged.
.subckt comparator_twin inp inn clk outp outn vdd vss
xclk_an  ckb  clk  vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u
xclk_ap  ckb  clk  vdd  vdd  sg13_lv_pmos  w=1.4u  l=0.13u
xclk_bn  ck   ckb  vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u
xclk_bp  ck   ckb  vdd  vdd  sg13_lv_pmos  w=1.8u  l=0.13u

xtail1   tail1     ck   vss    vss  sg13_lv_nmos  w=4u    l=0.13u
xin_p    stage1_p  inp  tail1  vss  sg13_lv_nmos  w=8u    l=0.5u
xin_n    stage1_n  inn  tail1  vss  sg13_lv_nmos  w=8u    l=0.5u
xpre_p   stage1_p  ck   vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
xpre_n   stage1_n  ck   vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u

xtail2   tail2     ckb       vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u
xrst_p   latch_p   stage1_p  vss      vss  sg13_lv_nmos  w=3u    l=0.3u
xrst_n   latch_n   stage1_n  vss      vss  sg13_lv_nmos  w=3u    l=0.3u
xkick_p  latch_p   stage1_n  latch_p  vss  sg13_lv_nmos  w=1.5u  l=0.13u
xkick_n  latch_n   stage1_p  latch_n  vss  sg13_lv_nmos  w=1.5u  l=0.13u
xlat_pp  latch_p   latch_n   tail2    vdd  sg13_lv_pmos  w=2u    l=0.3u
xlat_pn  latch_n   latch_p   tail2    vdd  sg13_lv_pmos  w=2u    l=0.3u
xlat_np  latch_p   latch_n   vss      vss  sg13_lv_nmos  w=2u    l=0.3u
xlat_nn  latch_n   latch_p   vss      vss  sg13_lv_nmos  w=2u    l=0.3u

xsrp_p1  srp_mid   latch_n   vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u
xsrp_p2  outp      outn      srp_mid  vdd  sg13_lv_pmos  w=1.2u  l=0.13u
xsrp_n1  outp      latch_n   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u
xsrp_n2  outp      outn      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u
xsrn_p1  srn_mid   latch_p   vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u
xsrn_p2  outn      outp      srn_mid  vdd  sg13_lv_pmos  w=1.2u  l=0.13u
xsrn_n1  outn      latch_p   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u
xsrn_n2  outn      outp      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u

* The twin is not drawn. It carries the wiring that extraction finds on the
* drawn comparator's nets of the same names, lumped to ground and averaged
* over each pair, so that both are compared with their wires. Its first tail takes the drawn source nets'
* share too, which its own layout would not need.
cw_inp    inp       vss  4.5f
cw_inn    inn       vss  4.5f
cw_ck     ck        vss  5.4f
cw_ckb    ckb       vss  10.4f
cw_tail1  tail1     vss  10.2f
cw_tail2  tail2     vss  4.6f
cw_s1p    stage1_p  vss  16.9f
cw_s1n    stage1_n  vss  16.9f
cw_latp   latch_p   vss  15.8f
cw_latn   latch_n   vss  15.8f
cw_outp   outp      vss  5.6f
cw_outn   outn      vss  5.6f
.ends comparator_twin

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
