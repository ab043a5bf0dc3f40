sequencer in ngspice through d_cosim
* ==============================================================================
* sequencer_cosim.sp : d_cosim sequencer with bridges and a cmp pattern
* ==============================================================================

.param vdd = 1.2
.param tp  = 14.29n

* ------------------------------------------------------------------ stimulus

* Rising clock edges at n*tp. Reset is released at 2.75*tp with the counter
* parked in cycle 0, so the edge at 3*tp starts cycle 1 and the first
* sampling instant is the edge at 5*tp.
vclk   clk   0  pulse(0 {vdd} {-50p} 100p 100p {tp/2-100p} {tp})
vrst   rst_n 0  pwl(0 0 {2.75*tp} 0 {2.75*tp+100p} {vdd})

* cmp moves 1 ns after each falling edge, as a comparator would. Conversion 0
* gives decisions 01111101011 (code 523, decision 0 corrected by the later
* groups) and conversion 1 their complement 10000010100 (code 500).
vcmp   cmp   0  pwl(0 0
+  {6.5*tp+1n}  0      {6.5*tp+1.1n}  {vdd}
+  {11.5*tp+1n} {vdd}  {11.5*tp+1.1n} 0
+  {12.5*tp+1n} 0      {12.5*tp+1.1n} {vdd}
+  {13.5*tp+1n} {vdd}  {13.5*tp+1.1n} 0
+  {14.5*tp+1n} 0      {14.5*tp+1.1n} {vdd}
+  {20.5*tp+1n} {vdd}  {20.5*tp+1.1n} 0
+  {25.5*tp+1n} 0      {25.5*tp+1.1n} {vdd}
+  {26.5*tp+1n} {vdd}  {26.5*tp+1.1n} 0
+  {27.5*tp+1n} 0      {27.5*tp+1.1n} {vdd}
+  {28.5*tp+1n} {vdd}  {28.5*tp+1.1n} 0)

* ------------------------------------------------------------------ sequencer

* Every bridge and d_cosim gets an explicit delay, because XSPICE defaults to
* 1 ns. The shim maps the first node of each vector to its MSB and takes the
* vectors in the order of the generated outputs.h, result (valid, code)
* ahead of drive (plates, comp_clk, sample).
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
+                            rise_delay=20p fall_delay=20p
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                            t_rise=20p t_fall=20p
.model sequencer  d_cosim    simulation="$ROOT/build/cosim/sar_cosim.so"
+                            delay=20p

ain    [cmp rst_n clk] [cmp_d rst_n_d clk_d] to_digital

aseq   [cmp_d rst_n_d clk_d]
+      [valid_d
+       code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+       dacn9_d dacn8_d dacn7_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d
+       dacp9_d dacp8_d dacp7_d dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d
+       comp_clk_d sample_d] sequencer

aout   [valid_d
+       code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+       dacn9_d dacn8_d dacn7_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d
+       dacp9_d dacp8_d dacp7_d dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d
+       comp_clk_d sample_d]
+      [valid
+       code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+       dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+       dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+       comp_clk sample] to_analog

* ------------------------------------------------------------------ run

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 470n
wrdata sequencer_cosim.txt clk rst_n cmp sample comp_clk valid
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
.endc

.end
