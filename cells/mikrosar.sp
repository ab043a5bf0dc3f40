* ==============================================================================
* mikrosar.sp : converter top, analog blocks around the sequencer
* ==============================================================================

* The d_cosim model "sequencer" is defined by the bench, because its library
* path is the project root, which only the bench deck knows.
.subckt mikrosar inp inn clk rst_n
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ vdd vref vddd vss

* ------------------------------------------------------------------ logic inputs
xbuf_clk   clk_i    clk      vddd  vss  sg13g2_buf_2
xbuf_rst   rst_i    rst_n    vddd  vss  sg13g2_buf_1
xbuf_cmp   cmp_i    outp     vddd  vss  sg13g2_buf_1
* outn sees the same gate load as outp
xbuf_cmpn  cmpn_nc  outn     vddd  vss  sg13g2_buf_1

* ------------------------------------------------------------------ sequencer
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* Verilator maps the first node of each list to the top bit of its vector.
* The outputs are two vectors, result (valid, code) and drive (plates,
* comp_clk, sample), which d_cosim takes in the order of the generated
* outputs.h. The Makefile checks that order.
ain  [cmp_i rst_i clk_i] [cmp_d rst_d clk_d] to_digital
aseq [cmp_d rst_d clk_d]
+    [valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+     dacn9_r dacn8_r dacn7_r dacn6_r dacn5_r dacn4_r dacn3_r dacn2_r dacn1_r dacn0_r
+     dacp9_r dacp8_r dacp7_r dacp6_r dacp5_r dacp4_r dacp3_r dacp2_r dacp1_r dacp0_r
+     comp_clk_r sample_r] sequencer

* The outputs that reach the analog blocks carry the routed sequencer's own
* clock-to-output delays at the slow corner, from *_r to *_d.
.include cells/sequencer_timing.sp
aout [valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+     dacn9_d dacn8_d dacn7_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d
+     dacp9_d dacp8_d dacp7_d dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d
+     comp_clk_d sample_d]
+    [valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+     dacn9_l dacn8_l dacn7_l dacn6_l dacn5_l dacn4_l dacn3_l dacn2_l dacn1_l dacn0_l
+     dacp9_l dacp8_l dacp7_l dacp6_l dacp5_l dacp4_l dacp3_l dacp2_l dacp1_l dacp0_l
+     comp_clk_l sample_l] to_analog

* ------------------------------------------------------------------ logic outputs
xbuf_cclk  comp_clk  comp_clk_l  vddd  vss  sg13g2_buf_4
xbuf_smp   smp       sample_l    vddd  vss  sg13g2_buf_4

xbuf_dp9   dacp9  dacp9_l  vddd  vss  sg13g2_buf_4
xbuf_dp8   dacp8  dacp8_l  vddd  vss  sg13g2_buf_4
xbuf_dp7   dacp7  dacp7_l  vddd  vss  sg13g2_buf_2
xbuf_dp6   dacp6  dacp6_l  vddd  vss  sg13g2_buf_2
xbuf_dp5   dacp5  dacp5_l  vddd  vss  sg13g2_buf_1
xbuf_dp4   dacp4  dacp4_l  vddd  vss  sg13g2_buf_1
xbuf_dp3   dacp3  dacp3_l  vddd  vss  sg13g2_buf_1
xbuf_dp2   dacp2  dacp2_l  vddd  vss  sg13g2_buf_1
xbuf_dp1   dacp1  dacp1_l  vddd  vss  sg13g2_buf_1
xbuf_dp0   dacp0  dacp0_l  vddd  vss  sg13g2_buf_1

xbuf_dn9   dacn9  dacn9_l  vddd  vss  sg13g2_buf_4
xbuf_dn8   dacn8  dacn8_l  vddd  vss  sg13g2_buf_4
xbuf_dn7   dacn7  dacn7_l  vddd  vss  sg13g2_buf_2
xbuf_dn6   dacn6  dacn6_l  vddd  vss  sg13g2_buf_2
xbuf_dn5   dacn5  dacn5_l  vddd  vss  sg13g2_buf_1
xbuf_dn4   dacn4  dacn4_l  vddd  vss  sg13g2_buf_1
xbuf_dn3   dacn3  dacn3_l  vddd  vss  sg13g2_buf_1
xbuf_dn2   dacn2  dacn2_l  vddd  vss  sg13g2_buf_1
xbuf_dn1   dacn1  dacn1_l  vddd  vss  sg13g2_buf_1
xbuf_dn0   dacn0  dacn0_l  vddd  vss  sg13g2_buf_1

* ------------------------------------------------------------------ samplers
xsmp_p  inp  top_p  inn  smp  vdd  vss  sampler
xsmp_n  inn  top_n  inp  smp  vdd  vss  sampler

* ------------------------------------------------------------------ capacitor arrays
xarr_p  top_p  botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0  vref  dac_array
xarr_n  top_n  botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0  vref  dac_array

* ------------------------------------------------------------------ bottom-plate drivers
* One finger per four units of the group, and one on the groups below four units.
* b9 has 60 fingers behind buf_4, which turns them in 0.6 to 1.1 ns at the
* slow corners. The 240-unit group then returns from ground to within
* 0.1 mV of vref 7.2 ns into the 42.9 ns of tracking at ss_cold, and its
* step is within 0.001 LSB 6 ns after its edge (dac_settling bench).
xdrv_p9  dacp9  botp9  vref  vss  dac_driver  fingers=60
xdrv_p8  dacp8  botp8  vref  vss  dac_driver  fingers=32
xdrv_p7  dacp7  botp7  vref  vss  dac_driver  fingers=16
xdrv_p6  dacp6  botp6  vref  vss  dac_driver  fingers=8
xdrv_p5  dacp5  botp5  vref  vss  dac_driver  fingers=4
xdrv_p4  dacp4  botp4  vref  vss  dac_driver  fingers=4
xdrv_p3  dacp3  botp3  vref  vss  dac_driver  fingers=2
xdrv_p2  dacp2  botp2  vref  vss  dac_driver  fingers=1
xdrv_p1  dacp1  botp1  vref  vss  dac_driver  fingers=1
xdrv_p0  dacp0  botp0  vref  vss  dac_driver  fingers=1

xdrv_n9  dacn9  botn9  vref  vss  dac_driver  fingers=60
xdrv_n8  dacn8  botn8  vref  vss  dac_driver  fingers=32
xdrv_n7  dacn7  botn7  vref  vss  dac_driver  fingers=16
xdrv_n6  dacn6  botn6  vref  vss  dac_driver  fingers=8
xdrv_n5  dacn5  botn5  vref  vss  dac_driver  fingers=4
xdrv_n4  dacn4  botn4  vref  vss  dac_driver  fingers=4
xdrv_n3  dacn3  botn3  vref  vss  dac_driver  fingers=2
xdrv_n2  dacn2  botn2  vref  vss  dac_driver  fingers=1
xdrv_n1  dacn1  botn1  vref  vss  dac_driver  fingers=1
xdrv_n0  dacn0  botn0  vref  vss  dac_driver  fingers=1

* ------------------------------------------------------------------ comparator
xcmp  top_p  top_n  comp_clk  outp  outn  vdd  vss  comparator

* ------------------------------------------------------------------ estimated wire loads
* Each top plate has about 29 fF of strips over its array at a 3.5 um unit
* pitch and 3 fF of exit route to the comparator. Clock nets span the
* comparator and the two samplers.
cw_top_p    top_p     vss  32f
cw_top_n    top_n     vss  32f
cw_cclk     comp_clk  vss  10f
cw_smp      smp       vss  15f
cw_outp     outp      vss  3f
cw_outn     outn      vss  3f

.ends mikrosar
