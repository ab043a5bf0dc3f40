Sampler distortion, both samplers on their arrays, held samples of a sine
* ==============================================================================
* sampler.sp : held samples of a full-scale sine at 5 MS/s
* ==============================================================================

.param period    = 14.2857n
.param frame     = {14*period}
.param track     = {3*period}
.param edge      = 100p
.param start     = 2n
.param vcm       = 0.75
.param amplitude = 0.25
.param cycles    = 31
.param record    = 64
.param settle    = 3
.param fin       = {cycles/(record*frame)}
.param stop      = {start + (settle + record - 1)*frame + track + 0.5*period + 1n}

* ------------------------------------------------------------------ supplies
vvdd   vdd       0  {vdd}
vvddd  vddd      0  {vdd}
vvref  vref_src  0  {vref}
rvref  vref_src  vref  10

* ------------------------------------------------------------------ input
* 31 cycles in 64 conversions, 2.4219 MHz, 1.0 V peak-to-peak differential
vsrc_p  src_p  0  sin({vcm} {amplitude} {fin})
vsrc_n  src_n  0  sin({vcm} {-amplitude} {fin})
rsrc_p  src_p  inp  100
rsrc_n  src_n  inn  100

* ------------------------------------------------------------------ sample drive
* Tracks for three clock periods of every 14, as the sequencer's sample does.
* The falling edge of smp is the sampling instant.
vsample     sample_src  0  pulse(0 {vdd} {start} {edge} {edge} {track - edge} {frame})
rsample     sample_src  sample_in  50
xbuf_smp    smp         sample_in  vddd  0  sg13g2_buf_4
cw_smp      smp         0  15f

* ------------------------------------------------------------------ samplers
xsmp_p  inp  top_p  inn  smp  vdd  0  sampler
xsmp_n  inn  top_n  inp  smp  vdd  0  sampler

* ------------------------------------------------------------------ capacitor arrays
xarr_p  top_p  botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0  vref  dac_array
xarr_n  top_n  botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0  vref  dac_array

* ------------------------------------------------------------------ bottom plates at vref
* Driver inputs held low by the same interface cells as in the converter
xbuf_dp9  dacp9  0  vddd  0  sg13g2_buf_4
xbuf_dp8  dacp8  0  vddd  0  sg13g2_buf_4
xbuf_dp7  dacp7  0  vddd  0  sg13g2_buf_2
xbuf_dp6  dacp6  0  vddd  0  sg13g2_buf_2
xbuf_dp5  dacp5  0  vddd  0  sg13g2_buf_1
xbuf_dp4  dacp4  0  vddd  0  sg13g2_buf_1
xbuf_dp3  dacp3  0  vddd  0  sg13g2_buf_1
xbuf_dp2  dacp2  0  vddd  0  sg13g2_buf_1
xbuf_dp1  dacp1  0  vddd  0  sg13g2_buf_1
xbuf_dp0  dacp0  0  vddd  0  sg13g2_buf_1

xbuf_dn9  dacn9  0  vddd  0  sg13g2_buf_4
xbuf_dn8  dacn8  0  vddd  0  sg13g2_buf_4
xbuf_dn7  dacn7  0  vddd  0  sg13g2_buf_2
xbuf_dn6  dacn6  0  vddd  0  sg13g2_buf_2
xbuf_dn5  dacn5  0  vddd  0  sg13g2_buf_1
xbuf_dn4  dacn4  0  vddd  0  sg13g2_buf_1
xbuf_dn3  dacn3  0  vddd  0  sg13g2_buf_1
xbuf_dn2  dacn2  0  vddd  0  sg13g2_buf_1
xbuf_dn1  dacn1  0  vddd  0  sg13g2_buf_1
xbuf_dn0  dacn0  0  vddd  0  sg13g2_buf_1

xdrv_p9  dacp9  botp9  vref  0  dac_driver  fingers=60
xdrv_p8  dacp8  botp8  vref  0  dac_driver  fingers=32
xdrv_p7  dacp7  botp7  vref  0  dac_driver  fingers=16
xdrv_p6  dacp6  botp6  vref  0  dac_driver  fingers=8
xdrv_p5  dacp5  botp5  vref  0  dac_driver  fingers=4
xdrv_p4  dacp4  botp4  vref  0  dac_driver  fingers=4
xdrv_p3  dacp3  botp3  vref  0  dac_driver  fingers=2
xdrv_p2  dacp2  botp2  vref  0  dac_driver  fingers=1
xdrv_p1  dacp1  botp1  vref  0  dac_driver  fingers=1
xdrv_p0  dacp0  botp0  vref  0  dac_driver  fingers=1

xdrv_n9  dacn9  botn9  vref  0  dac_driver  fingers=60
xdrv_n8  dacn8  botn8  vref  0  dac_driver  fingers=32
xdrv_n7  dacn7  botn7  vref  0  dac_driver  fingers=16
xdrv_n6  dacn6  botn6  vref  0  dac_driver  fingers=8
xdrv_n5  dacn5  botn5  vref  0  dac_driver  fingers=4
xdrv_n4  dacn4  botn4  vref  0  dac_driver  fingers=4
xdrv_n3  dacn3  botn3  vref  0  dac_driver  fingers=2
xdrv_n2  dacn2  botn2  vref  0  dac_driver  fingers=1
xdrv_n1  dacn1  botn1  vref  0  dac_driver  fingers=1
xdrv_n0  dacn0  botn0  vref  0  dac_driver  fingers=1

* ------------------------------------------------------------------ comparator
* Clock held low, so the comparator stays in reset and loads the plates as
* it does while the samplers track and open
xbuf_cclk  comp_clk  0  vddd  0  sg13g2_buf_4
xcmp       top_p  top_n  comp_clk  outp  outn  vdd  0  comparator
xbuf_cmp   cmp_p  outp  vddd  0  sg13g2_buf_1
xbuf_cmpn  cmp_n  outn  vddd  0  sg13g2_buf_1

* ------------------------------------------------------------------ estimated wire loads
cw_top_p    top_p     0  32f
cw_top_n    top_n     0  32f
cw_cclk     comp_clk  0  10f
cw_outp     outp      0  3f
cw_outn     outn      0  3f

* The SR latch has no preferred state, so the run starts from these
* conditions (uic) in the state the comparator holds in reset.
.ic v(outp)={vdd} v(outn)=0
.ic v(xcmp.stage1_p)={vdd} v(xcmp.stage1_n)={vdd}
.ic v(xcmp.latch_p)=0 v(xcmp.latch_n)=0
.option rshunt=1e12

* ------------------------------------------------------------------ run
.tran 2n {stop} uic

* No step is forced below 2 ns, because the sine moves slowly and the sample
* edges are breakpoints. THD read within 0.01 dB of a run limited to 0.2 ns
* at tt, and 0.05 dB off with a 10 ns limit.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(src_p) v(src_n) v(top_p) v(top_n) v(smp) v(sample_in) v(vdd)
run
wrdata sampler.txt v(src_p) v(src_n) v(top_p) v(top_n) v(smp) v(sample_in) v(vdd)
quit
.endc

.end
