* ==============================================================================
* dac_driver.sp : bottom-plate inverter supplied from vref
* ==============================================================================

* One finger per four units of plate: fingers=60 on b9 (240 units) down to
* 1 on b2 (4 units), and 1 on b1 and b0.
.subckt dac_driver in out vref vss fingers=1

* ------------------------------------------------------------------ pull-down
* Both widths follow the unit capacitor, 1.9 times those first sized on
* 2.17 fF units, so every time constant of the array stays as it was.
* With full logic swing on the gate, 0.57 um a finger grounds the plate
* within about a nanosecond at ss_cold.
xdn   out  in  vss   vss   sg13_lv_nmos  w={fingers*0.57u}  l=0.13u  ng={fingers}

* ------------------------------------------------------------------ pull-up
* Only 0.5 V of gate drive, so at ss_cold this device runs below threshold
* and returns a kicked plate on its subthreshold current, for which a
* 0.3 um channel gives the most per width. A narrower pull-up lets the
* plates at vref yield to the comparator's kick at the start of each
* decision, which bends the codes at the second decision's threshold.
xup   out  in  vref  vref  sg13_lv_pmos  w={fingers*7.6u}   l=0.3u   ng={fingers}

.ends dac_driver
