* ==============================================================================
* sampler.sp : top-plate transmission gate with switched bodies
* ==============================================================================

.subckt sampler in out xin smp vdd vss

* ------------------------------------------------------------------ gate drive
* A strong inverter sharpens the pMOS turn-off. 3 um read 0.2 to 0.8 dB
* less THD than 1 um over the four corners.
xinv_n   smpb  smp   vss  vss  sg13_lv_nmos  w=3u    l=0.13u
xinv_p   smpb  smp   vdd  vdd  sg13_lv_pmos  w=6u    l=0.13u

* smpd falls after smpb has risen, so the well's hold switch never overlaps
* its track switches
xdel_n   smpd  smpb  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
xdel_p   smpd  smpb  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u

* ------------------------------------------------------------------ transmission gate
* Both bodies follow the input while tracking, so neither threshold moves
* with body effect. The nMOS sits in an isolated p-well (isolbox), because
* its channel charge with body effect set the pedestal's cubic term.
* Short channels give the conductance for the least channel charge, which
* is the pedestal's gain. Two fingers put the plate on the shared inner
* drain, so the plate sees half the drain junction. The nMOS length sets
* its threshold against the pMOS near mid-range at ss_cold, and the pMOS
* width trades ss_hot against fs at 1.08 V and -40 C.
xtg_n    out   smp   in   pwell  sg13_lv_nmos  w=5.2u  l=0.55u  ng=2
xtg_p    out   smpb  in   well   sg13_lv_pmos  w=16u   l=0.3u   ng=2

* ------------------------------------------------------------------ body switches
* n-well: to the input while tracking, to vdd in hold, so the drain junction
* never forward-biases while the plate sits above the moving input
xwell_n  well   smp   in   vss    sg13_lv_nmos  w=0.5u  l=0.13u
xwell_p  well   smpb  in   well   sg13_lv_pmos  w=1u    l=0.13u
xwell_h  well   smpd  vdd  vdd    sg13_lv_pmos  w=1u    l=0.13u

* p-well: to the input while tracking, to vss in hold. Its hold switch shares
* smpb with xpw_p, so both conduct briefly as smpb rises, and both are small.
xpw_n    pwell  smp   in   pwell  sg13_lv_nmos  w=0.5u  l=0.13u
xpw_p    pwell  smpb  in   well   sg13_lv_pmos  w=1u    l=0.13u
xpw_h    pwell  smpb  vss  vss    sg13_lv_nmos  w=0.5u  l=0.13u
xiso     pwell  vdd   vss  isolbox  w=10u  l=6u

* ------------------------------------------------------------------ off-state replica
* Same devices, always off, from the other side's input, so that hold
* leakage and clock feedthrough appear on both top plates alike. Their bodies
* sit at the rails, as the main gate's do in hold. A body at the other side's
* input would forward-bias the junction on this plate while tracking.
xoff_n   out   vss   xin  vss  sg13_lv_nmos  w=5.2u  l=0.55u  ng=2
xoff_p   out   vdd   xin  vdd  sg13_lv_pmos  w=16u   l=0.3u   ng=2

* ------------------------------------------------------------------ wire loads
* The n-well to substrate capacitance has no model in the kit's library and
* is estimated.
cw_smpb  smpb  vss  2f
cw_well  well  vss  20f

.ends sampler
