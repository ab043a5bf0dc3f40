* ==============================================================================
* comparator_twin.sp : conventional double-tail comparator with SR latch
* ==============================================================================
* The comparator of cells/comparator.sp without its control pair and
* switching transistors, the input pair's sources on the first tail. Every
* other device and size is the comparator's own, so the two compare the
* technique alone.

.subckt comparator_twin inp inn clk outp outn vdd vss

* ------------------------------------------------------------------ clock buffers
xclk_an  ckb  clk  vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u
xclk_ap  ckb  clk  vdd  vdd  sg13_lv_pmos  w=1.4u  l=0.13u
xclk_bn  ck   ckb  vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u
xclk_bp  ck   ckb  vdd  vdd  sg13_lv_pmos  w=1.8u  l=0.13u

* ------------------------------------------------------------------ first stage
xtail1   tail1     ck   vss    vss  sg13_lv_nmos  w=2u    l=0.13u
xin_p    stage1_p  inp  tail1  vss  sg13_lv_nmos  w=21u   l=0.25u
xin_n    stage1_n  inn  tail1  vss  sg13_lv_nmos  w=21u   l=0.25u
xpre_p   stage1_p  ck   vdd    vdd  sg13_lv_pmos  w=7u    l=0.13u
xpre_n   stage1_n  ck   vdd    vdd  sg13_lv_pmos  w=7u    l=0.13u

* ------------------------------------------------------------------ second stage
xtail2   tail2     ckb       vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u
xrst_p   latch_p   stage1_p  vss      vss  sg13_lv_nmos  w=3u    l=0.3u
xrst_n   latch_n   stage1_n  vss      vss  sg13_lv_nmos  w=3u    l=0.3u
xkick_p  kd_p      stage1_n  latch_p  vss  sg13_lv_nmos  w=3u    l=0.13u
xkick_n  kd_n      stage1_p  latch_n  vss  sg13_lv_nmos  w=3u    l=0.13u
xlat_pp  latch_p   latch_n   tail2    vdd  sg13_lv_pmos  w=2u    l=0.3u
xlat_pn  latch_n   latch_p   tail2    vdd  sg13_lv_pmos  w=2u    l=0.3u
xlat_np  latch_p   latch_n   vss      vss  sg13_lv_nmos  w=2u    l=0.3u
xlat_nn  latch_n   latch_p   vss      vss  sg13_lv_nmos  w=2u    l=0.3u

* ------------------------------------------------------------------ SR latch
xsrp_p1  srp_mid   latch_n   vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u
xsrp_p2  outp      outn      srp_mid  vdd  sg13_lv_pmos  w=1.2u  l=0.13u
xsrp_n1  outp      latch_n   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u
xsrp_n2  outp      outn      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u
xsrn_p1  srn_mid   latch_p   vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u
xsrn_p2  outn      outp      srn_mid  vdd  sg13_lv_pmos  w=1.2u  l=0.13u
xsrn_n1  outn      latch_p   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u
xsrn_n2  outn      outp      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u

.ends comparator_twin
