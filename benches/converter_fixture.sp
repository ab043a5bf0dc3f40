* ==============================================================================
* converter_fixture.sp : supplies, clock, reset and converter for benches
* ==============================================================================

.include cells/mikrosar.sp

.param period  = 14.2857n
.param release = {2.5*period}
.param vcm     = 0.75

* ------------------------------------------------------------------ supplies
vvdd   vdd       0  {vdd}
vvddd  vddd      0  {vdd}
vvref  vref_src  0  {vref}
rvref  vref_src  vref  10

* ------------------------------------------------------------------ clock and reset
* Rising clock edges at whole periods. Reset is released in a low phase and
* parks the sequencer in its first tracking cycle, so it samples at the edge
* of 5 periods and every 14 periods after, and captures decision 0 at 6.
vclk  clk_src  0  pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk  clk_src  clk  50
vrst  rst_src  0  pwl(0 0 {release} 0 {release+100p} {vdd})
rrst  rst_src  rst_n  50

* ------------------------------------------------------------------ inputs
rinp  src_p  inp  100
rinn  src_n  inn  100

* ------------------------------------------------------------------ converter
xdut  inp inn clk rst_n
+     code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+     vdd vref vddd 0  mikrosar

* The comparator's latches and its SR latch have no preferred state, and
* the open top plates and latches have no DC path, so the operating point
* failed for some mismatch samples with or without nodesets. The transient
* starts from these initial conditions instead (the decks' tran has uic),
* in the reset state that the sequencer forces anyway, and every node gets
* a 1 Tohm shunt (under 1 uV of droop a conversion).
.ic v(xdut.outp)={vdd} v(xdut.outn)=0
.ic v(xdut.xcmp.stage1_p)={vdd} v(xdut.xcmp.stage1_n)={vdd}
.ic v(xdut.xcmp.latch_p)=0 v(xdut.xcmp.latch_n)=0
.option rshunt=1e12
