* ==============================================================================
* dac_driver.sp : bottom-plate inverter supplied from vref
* ==============================================================================

* One finger per four units of plate: fingers=60 on b9 (240 units) down to
* 1 on b2 (4 units), and 1 on b1 and b0.
.subckt dac_driver in out vref vss fingers=1

* ------------------------------------------------------------------ pull-down
* With full logic swing on the gate, 0.3 um a finger grounds the plate
* within about a nanosecond at ss_cold.
xdn   out  in  vss   vss   sg13_lv_nmos  w={fingers*0.57u}  l=0.13u  ng={fingers}

* ------------------------------------------------------------------ pull-up
* Only 0.5 V of gate drive, so at ss_cold this device runs below threshold
* and returns a kicked plate on its subthreshold current, for which a
* 0.3 um channel gives the most per width. 2 um a finger settles the MSB
* step to 0.001 LSB in 6 ns there, but lets the plates at vref yield to the
* comparator's kick at the start of each decision, which bent the codes at
* the second decision's threshold by 1.6 LSB. 4 um a finger leaves 0.3 LSB.
xup   out  in  vref  vref  sg13_lv_pmos  w={fingers*7.6u}  l=0.3u   ng={fingers}

.ends dac_driver
