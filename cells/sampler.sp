* ==============================================================================
* sampler.sp : top-plate transmission gate with off-state replica
* ==============================================================================

.subckt sampler in out xin smp vdd vss

* ------------------------------------------------------------------ gate drive
xinv_n   smpb  smp   vss  vss  sg13_lv_nmos  w=1u    l=0.13u
xinv_p   smpb  smp   vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u

* ------------------------------------------------------------------ transmission gate
* Half-micron channels lower both thresholds in this kit, which narrows the
* dead zone near 0.55 V at ss_cold. Widths hold the worst on-resistance
* near 3 kohm there while two gates stay near 26 fF on the top plate.
xtg_n    out   smp   in   vss  sg13_lv_nmos  w=4u    l=0.5u
xtg_p    out   smpb  in   vdd  sg13_lv_pmos  w=12u   l=0.5u

* ------------------------------------------------------------------ off-state replica
* Same devices, always off, from the other side's input, so that hold
* leakage and clock feedthrough appear on both top plates alike.
xoff_n   out   vss   xin  vss  sg13_lv_nmos  w=4u    l=0.5u
xoff_p   out   vdd   xin  vdd  sg13_lv_pmos  w=12u   l=0.5u

* ------------------------------------------------------------------ wire loads
cw_smpb  smpb  vss  2f

.ends sampler
