* ==============================================================================
* comparator.sp : double-tail dynamic comparator with SR latch
* ==============================================================================
* clk low: both first-stage nodes precharged to vdd, the latch held at ground
* by the reset nMOS, the SR latch keeps the last decision. clk high: the input
* pair discharges stage1_p/n at rates set by inp/inn; the second stage
* regenerates on the difference. The control pMOS and switching nMOS (the
* added transistors of the specification's double tail) let the faster node
* pull its twin back to vdd and cut the first stage's current once decided.
* Sizes are the schematic's; offset and delay figures are in the README.

.subckt comparator inp inn clk outp outn vdd vss

* ------------------------------------------------------------------ clock buffers
* ckb is the clock complement for the second-stage tail, ck the internal clock.
* Two stages present one small gate to the sequencer's clock cell; the second
* drives the first tail and both precharge gates.
xclk_an  ckb  clk  vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u
xclk_ap  ckb  clk  vdd  vdd  sg13_lv_pmos  w=1.4u  l=0.13u
xclk_bn  ck   ckb  vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u
xclk_bp  ck   ckb  vdd  vdd  sg13_lv_pmos  w=1.8u  l=0.13u

* ------------------------------------------------------------------ first stage
* Sized for noise, which falls with the integration capacitance on stage1_p/n
* and with the input pair's gm/I (recorded comparator attempts, section 5).

* tail: narrow, so the pair runs at low current density and integrates longer
xtail1   tail1     ck        vss  vss  sg13_lv_nmos  w=2u    l=0.13u

* switching transistors: wide and short for little series noise. At 0.13 um
* their mismatch in saturation gave 10 mV of offset sigma at 0.75 V, and at
* 20 um a 1 mV decision after a preset went the wrong way at ff_cold.
xsw_p    src_p     stage1_n  tail1  vss  sg13_lv_nmos  w=16u   l=0.2u
xsw_n    src_n     stage1_p  tail1  vss  sg13_lv_nmos  w=16u   l=0.2u

* input pair: wide for gm, which also wins back the delay of the narrow
* tail. The short channel keeps the gate area (5.25 um2) near the former
* 4 um2, since its channel charge is drawn from the floating top plates;
* the kickback on the plates still grew (doc/failures/model_dnl_kickback.md).
xin_p    stage1_p  inp       src_p  vss  sg13_lv_nmos  w=21u   l=0.25u
xin_n    stage1_n  inn       src_n  vss  sg13_lv_nmos  w=21u   l=0.25u

* precharge: wide for the clock's overlap charge, which starts the
* integration above vdd, and for drain capacitance on the first-stage nodes
xpre_p   stage1_p  ck        vdd  vdd  sg13_lv_pmos  w=7u    l=0.13u
xpre_n   stage1_n  ck        vdd  vdd  sg13_lv_pmos  w=7u    l=0.13u

* control pair: pulls the loser back to vdd. At 6u/0.4u (low threshold) both
* pMOS turned on with both nodes near 0.45 V and held them there for about
* 0.8 ns with 130 uA through both sides. 0.3 um raises the threshold and
* shortens the stall; 0.2 um was faster still but raised the offset at 0.75 V
* (doc/failures/comparator_control_stall.md).
xctl_p   stage1_p  stage1_n  vdd  vdd  sg13_lv_pmos  w=6u    l=0.3u
xctl_n   stage1_n  stage1_p  vdd  vdd  sg13_lv_pmos  w=6u    l=0.3u

* ------------------------------------------------------------------ second stage
* tail: switched by ckb, sized with the latch pMOS it feeds
xtail2   tail2     ckb       vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u

* reset to ground while the first-stage nodes are high; their imbalance is
* the second stage's input, so they are drawn at 0.9 um2 against mismatch
xrst_p   latch_p   stage1_p  vss  vss  sg13_lv_nmos  w=3u  l=0.3u
xrst_n   latch_n   stage1_n  vss  vss  sg13_lv_nmos  w=3u  l=0.3u

* kickback neutralisers: each carries the overlap capacitance of one reset
* device from the opposite latch node, so a second-stage decision no longer
* pushes the first stage apart. Only the source overlaps the latch node, so
* the width is the reset device's own. The drain is a node of its own: with
* drain and source on one net, extraction merges both diffusions into one
* junction that takes the latch node's whole Metal1.
xkick_p  kd_p      stage1_n  latch_p  vss  sg13_lv_nmos  w=3u    l=0.13u
xkick_n  kd_n      stage1_p  latch_n  vss  sg13_lv_nmos  w=3u    l=0.13u

* cross-coupled latch: 0.6 um2 each against mismatch (1.3 mV of offset at
* minimum size); regeneration stays within the delay budget at this size
xlat_pp  latch_p   latch_n   tail2  vdd  sg13_lv_pmos  w=2u  l=0.3u
xlat_pn  latch_n   latch_p   tail2  vdd  sg13_lv_pmos  w=2u  l=0.3u
xlat_np  latch_p   latch_n   vss    vss  sg13_lv_nmos  w=2u  l=0.3u
xlat_nn  latch_n   latch_p   vss    vss  sg13_lv_nmos  w=2u  l=0.3u

* ------------------------------------------------------------------ SR latch
* Holds the decision while the second stage resets; minimum-length NORs with
* pMOS 2.4x the nMOS for balanced edges into one standard-cell input.
* outp = nor(latch_n, outn)
xsrp_p1  srp_mid   latch_n   vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u
xsrp_p2  outp      outn      srp_mid  vdd  sg13_lv_pmos  w=1.2u  l=0.13u
xsrp_n1  outp      latch_n   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u
xsrp_n2  outp      outn      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u

* outn = nor(latch_p, outp)
xsrn_p1  srn_mid   latch_p   vdd      vdd  sg13_lv_pmos  w=1.2u  l=0.13u
xsrn_p2  outn      outp      srn_mid  vdd  sg13_lv_pmos  w=1.2u  l=0.13u
xsrn_n1  outn      latch_p   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u
xsrn_n2  outn      outp      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u

.ends comparator
