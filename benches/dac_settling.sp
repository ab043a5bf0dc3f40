DAC settling, one side's sampler, array, drivers and boundary cells
* ==============================================================================
* dac_settling.sp : top-plate settling after each group's step
* ==============================================================================

.param period   = 14.2857n
.param track    = {3*period}
.param edge     = 100p
.param tprior   = 2n
.param tswitch  = 4n
.param treset   = 20n
.param tsample  = {treset + track}
.param spacing  = {period}
.param high     = 1.0
.param low      = 0.5

* ------------------------------------------------------------------ supplies
vvdd   vdd       0  {vdd}
vvddd  vddd      0  {vdd}
vvref  vref_src  0  {vref}
rvref  vref_src  vref  10

* ------------------------------------------------------------------ inputs
* This side at the top of the range, so every group steps down on it
vsrc_p  src_p  0  {high}
vsrc_n  src_n  0  {low}
rsrc_p  src_p  inp  100
rsrc_n  src_n  inn  100

* ------------------------------------------------------------------ sampling
* A prior sample is held from tprior. Tracking starts again at treset, the
* edge that also returns the plates to vref, and ends at tsample.
vsample  sample_src  0  pwl(
+ 0                 {vdd}
+ {tprior}          {vdd}
+ {tprior + edge}   0
+ {treset}          0
+ {treset + edge}   {vdd}
+ {tsample}         {vdd}
+ {tsample + edge}  0
+ )
rsample     sample_src  sample_in  50
xsample_buf smp         sample_in  vddd  0  sg13g2_buf_1
xsampler    inp  top  inn  smp  vdd  0  sampler

* comparator input (26.2 fF at 0.75 V in reset) and top-plate wiring (32 fF)
ctop  top  0  58f

* ------------------------------------------------------------------ array
xarray  top  b9  b8  b7  b6  b5  b4  b3  b2  b1  b0  vref  dac_array

* ------------------------------------------------------------------ group steps
* All ten groups (511 units) are grounded at tswitch, as after a conversion
* of a full-scale input, and return to vref at treset. Group b(9-k) then
* steps at tsample + (k + 1)*spacing, the edge that captures decision k.
vbit9  bit9_src  0  pwl(0 0 {tswitch} 0 {tswitch + edge} {vdd} {treset} {vdd} {treset + edge} 0
+ {tsample + 1*spacing} 0 {tsample + 1*spacing + edge} {vdd})
vbit8  bit8_src  0  pwl(0 0 {tswitch} 0 {tswitch + edge} {vdd} {treset} {vdd} {treset + edge} 0
+ {tsample + 2*spacing} 0 {tsample + 2*spacing + edge} {vdd})
vbit7  bit7_src  0  pwl(0 0 {tswitch} 0 {tswitch + edge} {vdd} {treset} {vdd} {treset + edge} 0
+ {tsample + 3*spacing} 0 {tsample + 3*spacing + edge} {vdd})
vbit6  bit6_src  0  pwl(0 0 {tswitch} 0 {tswitch + edge} {vdd} {treset} {vdd} {treset + edge} 0
+ {tsample + 4*spacing} 0 {tsample + 4*spacing + edge} {vdd})
vbit5  bit5_src  0  pwl(0 0 {tswitch} 0 {tswitch + edge} {vdd} {treset} {vdd} {treset + edge} 0
+ {tsample + 5*spacing} 0 {tsample + 5*spacing + edge} {vdd})
vbit4  bit4_src  0  pwl(0 0 {tswitch} 0 {tswitch + edge} {vdd} {treset} {vdd} {treset + edge} 0
+ {tsample + 6*spacing} 0 {tsample + 6*spacing + edge} {vdd})
vbit3  bit3_src  0  pwl(0 0 {tswitch} 0 {tswitch + edge} {vdd} {treset} {vdd} {treset + edge} 0
+ {tsample + 7*spacing} 0 {tsample + 7*spacing + edge} {vdd})
vbit2  bit2_src  0  pwl(0 0 {tswitch} 0 {tswitch + edge} {vdd} {treset} {vdd} {treset + edge} 0
+ {tsample + 8*spacing} 0 {tsample + 8*spacing + edge} {vdd})
vbit1  bit1_src  0  pwl(0 0 {tswitch} 0 {tswitch + edge} {vdd} {treset} {vdd} {treset + edge} 0
+ {tsample + 9*spacing} 0 {tsample + 9*spacing + edge} {vdd})
vbit0  bit0_src  0  pwl(0 0 {tswitch} 0 {tswitch + edge} {vdd} {treset} {vdd} {treset + edge} 0
+ {tsample + 10*spacing} 0 {tsample + 10*spacing + edge} {vdd})

rbit9  bit9_src  bit9_in  50
rbit8  bit8_src  bit8_in  50
rbit7  bit7_src  bit7_in  50
rbit6  bit6_src  bit6_in  50
rbit5  bit5_src  bit5_in  50
rbit4  bit4_src  bit4_in  50
rbit3  bit3_src  bit3_in  50
rbit2  bit2_src  bit2_in  50
rbit1  bit1_src  bit1_in  50
rbit0  bit0_src  bit0_in  50

* ------------------------------------------------------------------ boundary cells
* The converter's own cells on each group
xbit_buf9  d9  bit9_in  vddd  0  sg13g2_buf_4
xbit_buf8  d8  bit8_in  vddd  0  sg13g2_buf_4
xbit_buf7  d7  bit7_in  vddd  0  sg13g2_buf_2
xbit_buf6  d6  bit6_in  vddd  0  sg13g2_buf_2
xbit_buf5  d5  bit5_in  vddd  0  sg13g2_buf_1
xbit_buf4  d4  bit4_in  vddd  0  sg13g2_buf_1
xbit_buf3  d3  bit3_in  vddd  0  sg13g2_buf_1
xbit_buf2  d2  bit2_in  vddd  0  sg13g2_buf_1
xbit_buf1  d1  bit1_in  vddd  0  sg13g2_buf_1
xbit_buf0  d0  bit0_in  vddd  0  sg13g2_buf_1

* ------------------------------------------------------------------ drivers
xdrv9  d9  b9  vref  0  dac_driver  fingers=60
xdrv8  d8  b8  vref  0  dac_driver  fingers=32
xdrv7  d7  b7  vref  0  dac_driver  fingers=16
xdrv6  d6  b6  vref  0  dac_driver  fingers=8
xdrv5  d5  b5  vref  0  dac_driver  fingers=4
xdrv4  d4  b4  vref  0  dac_driver  fingers=4
xdrv3  d3  b3  vref  0  dac_driver  fingers=2
xdrv2  d2  b2  vref  0  dac_driver  fingers=1
xdrv1  d1  b1  vref  0  dac_driver  fingers=1
xdrv0  d0  b0  vref  0  dac_driver  fingers=1

* ------------------------------------------------------------------ run
* The second run spaces the steps 100 ns apart, so that each top-plate level
* it reaches is the settled value for the same step of the first run.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(top) v(vdd) v(vref_src) v(vref) v(sample_in) v(smp)
+    v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+    v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 10p 225n 0 50p
wrdata settling_timed.txt v(top) v(vdd) v(vref_src) v(vref) v(sample_in) v(smp)
+    v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+    v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
alterparam spacing=100n
reset
tran 10p 1140n 0 200p
wrdata settling_spaced.txt v(top) v(vdd) v(vref_src) v(vref) v(sample_in) v(smp)
+    v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+    v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
quit
.endc

.end
