sampler and array characterisation, held error, droop, group steps, kickback and plate capacitance
* ==============================================================================
* characterise_plates.sp : held error, droop, group steps, kickback, plate capacitance
* ==============================================================================

.param period = 14.2857n
.param frame  = {14*period}
.param track  = {3*period}
.param edge   = 100p
.param start  = 2n
.param vcm    = 0.75
.param high   = 1.0
.param low    = 0.5
.param peak   = 0.965
.param trough = 0.535
.param slope  = 3.5e6
.param lead   = 20n
.param tail   = 1n
.param stop   = {start + 19*frame + track + 11*period}

* ------------------------------------------------------------------ supplies
vvdd   vdd       0  {vdd}
vvddd  vddd      0  {vdd}
vvref  vref_src  0  {vref}
rvref  vref_src  vref  10

* ------------------------------------------------------------------ inputs
* One conversion frame each, differential about vcm (frame 0 settles):
*   frames 1 to 7    DC levels, -0.24 to +0.24 V a side
*   frames 8 to 13   ramps of +-slope through -0.16, 0 and +0.16 V a side,
*                    lead before the sampling edge and tail after it
*   frames 14, 15    both inputs at high, then the p groups step (frame 14)
*                    and the n groups (frame 15) one clock apart
*   frames 16 to 19  one input at high and the other at low (16, 17), then
*                    at peak and trough (18, 19), and the high side's groups
*                    step with the comparator deciding between them, so that
*                    its plate stays the higher one throughout, as in a
*                    conversion of a large input. From peak only b9, b8 and
*                    b7 step, because b6 would take the plate below trough,
*                    and decisions 3 to 10 see the plate held
* The input only moves in the first ns of tracking, or along a ramp, so the
* hold is free of input feedthrough.
vsrc_p  src_p  0  pwl(
+ {0}                               {vcm}
+ {start + 1*frame + 2n}            {vcm}
+ {start + 1*frame + 2n + 0.5n}     {vcm - 0.24}
+ {start + 2*frame + 2n}            {vcm - 0.24}
+ {start + 2*frame + 2n + 0.5n}     {vcm + 0.24}
+ {start + 3*frame + 2n}            {vcm + 0.24}
+ {start + 3*frame + 2n + 0.5n}     {vcm - 0.16}
+ {start + 4*frame + 2n}            {vcm - 0.16}
+ {start + 4*frame + 2n + 0.5n}     {vcm + 0.16}
+ {start + 5*frame + 2n}            {vcm + 0.16}
+ {start + 5*frame + 2n + 0.5n}     {vcm - 0.08}
+ {start + 6*frame + 2n}            {vcm - 0.08}
+ {start + 6*frame + 2n + 0.5n}     {vcm + 0.08}
+ {start + 7*frame + 2n}            {vcm + 0.08}
+ {start + 7*frame + 2n + 0.5n}     {vcm}
+ {start + 8*frame + 2n}            {vcm}
+ {start + 8*frame + 2n + 0.5n}     {vcm - 0.16 - slope*lead}
+ {start + 8*frame + track - lead}  {vcm - 0.16 - slope*lead}
+ {start + 8*frame + track + tail}  {vcm - 0.16 + slope*tail}
+ {start + 9*frame + 2n}            {vcm - 0.16 + slope*tail}
+ {start + 9*frame + 2n + 0.5n}     {vcm - 0.16 + slope*lead}
+ {start + 9*frame + track - lead}  {vcm - 0.16 + slope*lead}
+ {start + 9*frame + track + tail}  {vcm - 0.16 - slope*tail}
+ {start + 10*frame + 2n}           {vcm - 0.16 - slope*tail}
+ {start + 10*frame + 2n + 0.5n}    {vcm - slope*lead}
+ {start + 10*frame + track - lead} {vcm - slope*lead}
+ {start + 10*frame + track + tail} {vcm + slope*tail}
+ {start + 11*frame + 2n}           {vcm + slope*tail}
+ {start + 11*frame + 2n + 0.5n}    {vcm + slope*lead}
+ {start + 11*frame + track - lead} {vcm + slope*lead}
+ {start + 11*frame + track + tail} {vcm - slope*tail}
+ {start + 12*frame + 2n}           {vcm - slope*tail}
+ {start + 12*frame + 2n + 0.5n}    {vcm + 0.16 - slope*lead}
+ {start + 12*frame + track - lead} {vcm + 0.16 - slope*lead}
+ {start + 12*frame + track + tail} {vcm + 0.16 + slope*tail}
+ {start + 13*frame + 2n}           {vcm + 0.16 + slope*tail}
+ {start + 13*frame + 2n + 0.5n}    {vcm + 0.16 + slope*lead}
+ {start + 13*frame + track - lead} {vcm + 0.16 + slope*lead}
+ {start + 13*frame + track + tail} {vcm + 0.16 - slope*tail}
+ {start + 14*frame + 2n}           {vcm + 0.16 - slope*tail}
+ {start + 14*frame + 2n + 0.5n}    {high}
+ {start + 17*frame + 2n}           {high}
+ {start + 17*frame + 2n + 0.5n}    {low}
+ {start + 18*frame + 2n}           {low}
+ {start + 18*frame + 2n + 0.5n}    {peak}
+ {start + 19*frame + 2n}           {peak}
+ {start + 19*frame + 2n + 0.5n}    {trough}
+ )
vsrc_n  src_n  0  pwl(
+ {0}                               {vcm}
+ {start + 1*frame + 2n}            {vcm}
+ {start + 1*frame + 2n + 0.5n}     {vcm + 0.24}
+ {start + 2*frame + 2n}            {vcm + 0.24}
+ {start + 2*frame + 2n + 0.5n}     {vcm - 0.24}
+ {start + 3*frame + 2n}            {vcm - 0.24}
+ {start + 3*frame + 2n + 0.5n}     {vcm + 0.16}
+ {start + 4*frame + 2n}            {vcm + 0.16}
+ {start + 4*frame + 2n + 0.5n}     {vcm - 0.16}
+ {start + 5*frame + 2n}            {vcm - 0.16}
+ {start + 5*frame + 2n + 0.5n}     {vcm + 0.08}
+ {start + 6*frame + 2n}            {vcm + 0.08}
+ {start + 6*frame + 2n + 0.5n}     {vcm - 0.08}
+ {start + 7*frame + 2n}            {vcm - 0.08}
+ {start + 7*frame + 2n + 0.5n}     {vcm}
+ {start + 8*frame + 2n}            {vcm}
+ {start + 8*frame + 2n + 0.5n}     {vcm + 0.16 + slope*lead}
+ {start + 8*frame + track - lead}  {vcm + 0.16 + slope*lead}
+ {start + 8*frame + track + tail}  {vcm + 0.16 - slope*tail}
+ {start + 9*frame + 2n}            {vcm + 0.16 - slope*tail}
+ {start + 9*frame + 2n + 0.5n}     {vcm + 0.16 - slope*lead}
+ {start + 9*frame + track - lead}  {vcm + 0.16 - slope*lead}
+ {start + 9*frame + track + tail}  {vcm + 0.16 + slope*tail}
+ {start + 10*frame + 2n}           {vcm + 0.16 + slope*tail}
+ {start + 10*frame + 2n + 0.5n}    {vcm + slope*lead}
+ {start + 10*frame + track - lead} {vcm + slope*lead}
+ {start + 10*frame + track + tail} {vcm - slope*tail}
+ {start + 11*frame + 2n}           {vcm - slope*tail}
+ {start + 11*frame + 2n + 0.5n}    {vcm - slope*lead}
+ {start + 11*frame + track - lead} {vcm - slope*lead}
+ {start + 11*frame + track + tail} {vcm + slope*tail}
+ {start + 12*frame + 2n}           {vcm + slope*tail}
+ {start + 12*frame + 2n + 0.5n}    {vcm - 0.16 + slope*lead}
+ {start + 12*frame + track - lead} {vcm - 0.16 + slope*lead}
+ {start + 12*frame + track + tail} {vcm - 0.16 - slope*tail}
+ {start + 13*frame + 2n}           {vcm - 0.16 - slope*tail}
+ {start + 13*frame + 2n + 0.5n}    {vcm - 0.16 - slope*lead}
+ {start + 13*frame + track - lead} {vcm - 0.16 - slope*lead}
+ {start + 13*frame + track + tail} {vcm - 0.16 + slope*tail}
+ {start + 14*frame + 2n}           {vcm - 0.16 + slope*tail}
+ {start + 14*frame + 2n + 0.5n}    {high}
+ {start + 16*frame + 2n}           {high}
+ {start + 16*frame + 2n + 0.5n}    {low}
+ {start + 17*frame + 2n}           {low}
+ {start + 17*frame + 2n + 0.5n}    {high}
+ {start + 18*frame + 2n}           {high}
+ {start + 18*frame + 2n + 0.5n}    {trough}
+ {start + 19*frame + 2n}           {trough}
+ {start + 19*frame + 2n + 0.5n}    {peak}
+ )

rsrc_p  src_p  inp  100
rsrc_n  src_n  inn  100

* ------------------------------------------------------------------ sample drive
* Tracks for three clock periods of every 14, as the sequencer's sample does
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

* ------------------------------------------------------------------ group steps
* Group b of a side goes to ground 10 - b clock periods after that frame's
* sampling edge, as after decisions 0 to 9, and every plate returns to vref
* 11 periods after it, when tracking starts again. The p groups step in
* the even frames from 14 to 18, the n groups in the odd ones, and in
* frames 18 and 19 only b9 to b7.
.param stepp = {start + 14*frame + track}
.param stepn = {start + 15*frame + track}
.param leadp = {start + 16*frame + track}
.param leadn = {start + 17*frame + track}
.param peakp = {start + 18*frame + track}
.param peakn = {start + 19*frame + track}

vdp9  dp9_src  0  pwl(0 0
+ {stepp + 1*period} 0 {stepp + 1*period + edge} {vdd} {stepp + 11*period} {vdd} {stepp + 11*period + edge} 0
+ {leadp + 1*period} 0 {leadp + 1*period + edge} {vdd} {leadp + 11*period} {vdd} {leadp + 11*period + edge} 0
+ {peakp + 1*period} 0 {peakp + 1*period + edge} {vdd} {peakp + 11*period} {vdd} {peakp + 11*period + edge} 0)
vdp8  dp8_src  0  pwl(0 0
+ {stepp + 2*period} 0 {stepp + 2*period + edge} {vdd} {stepp + 11*period} {vdd} {stepp + 11*period + edge} 0
+ {leadp + 2*period} 0 {leadp + 2*period + edge} {vdd} {leadp + 11*period} {vdd} {leadp + 11*period + edge} 0
+ {peakp + 2*period} 0 {peakp + 2*period + edge} {vdd} {peakp + 11*period} {vdd} {peakp + 11*period + edge} 0)
vdp7  dp7_src  0  pwl(0 0
+ {stepp + 3*period} 0 {stepp + 3*period + edge} {vdd} {stepp + 11*period} {vdd} {stepp + 11*period + edge} 0
+ {leadp + 3*period} 0 {leadp + 3*period + edge} {vdd} {leadp + 11*period} {vdd} {leadp + 11*period + edge} 0
+ {peakp + 3*period} 0 {peakp + 3*period + edge} {vdd} {peakp + 11*period} {vdd} {peakp + 11*period + edge} 0)
vdp6  dp6_src  0  pwl(0 0
+ {stepp + 4*period} 0 {stepp + 4*period + edge} {vdd} {stepp + 11*period} {vdd} {stepp + 11*period + edge} 0
+ {leadp + 4*period} 0 {leadp + 4*period + edge} {vdd} {leadp + 11*period} {vdd} {leadp + 11*period + edge} 0)
vdp5  dp5_src  0  pwl(0 0
+ {stepp + 5*period} 0 {stepp + 5*period + edge} {vdd} {stepp + 11*period} {vdd} {stepp + 11*period + edge} 0
+ {leadp + 5*period} 0 {leadp + 5*period + edge} {vdd} {leadp + 11*period} {vdd} {leadp + 11*period + edge} 0)
vdp4  dp4_src  0  pwl(0 0
+ {stepp + 6*period} 0 {stepp + 6*period + edge} {vdd} {stepp + 11*period} {vdd} {stepp + 11*period + edge} 0
+ {leadp + 6*period} 0 {leadp + 6*period + edge} {vdd} {leadp + 11*period} {vdd} {leadp + 11*period + edge} 0)
vdp3  dp3_src  0  pwl(0 0
+ {stepp + 7*period} 0 {stepp + 7*period + edge} {vdd} {stepp + 11*period} {vdd} {stepp + 11*period + edge} 0
+ {leadp + 7*period} 0 {leadp + 7*period + edge} {vdd} {leadp + 11*period} {vdd} {leadp + 11*period + edge} 0)
vdp2  dp2_src  0  pwl(0 0
+ {stepp + 8*period} 0 {stepp + 8*period + edge} {vdd} {stepp + 11*period} {vdd} {stepp + 11*period + edge} 0
+ {leadp + 8*period} 0 {leadp + 8*period + edge} {vdd} {leadp + 11*period} {vdd} {leadp + 11*period + edge} 0)
vdp1  dp1_src  0  pwl(0 0
+ {stepp + 9*period} 0 {stepp + 9*period + edge} {vdd} {stepp + 11*period} {vdd} {stepp + 11*period + edge} 0
+ {leadp + 9*period} 0 {leadp + 9*period + edge} {vdd} {leadp + 11*period} {vdd} {leadp + 11*period + edge} 0)
vdp0  dp0_src  0  pwl(0 0
+ {stepp + 10*period} 0 {stepp + 10*period + edge} {vdd} {stepp + 11*period} {vdd} {stepp + 11*period + edge} 0
+ {leadp + 10*period} 0 {leadp + 10*period + edge} {vdd} {leadp + 11*period} {vdd} {leadp + 11*period + edge} 0)

vdn9  dn9_src  0  pwl(0 0
+ {stepn + 1*period} 0 {stepn + 1*period + edge} {vdd} {stepn + 11*period} {vdd} {stepn + 11*period + edge} 0
+ {leadn + 1*period} 0 {leadn + 1*period + edge} {vdd} {leadn + 11*period} {vdd} {leadn + 11*period + edge} 0
+ {peakn + 1*period} 0 {peakn + 1*period + edge} {vdd} {peakn + 11*period} {vdd} {peakn + 11*period + edge} 0)
vdn8  dn8_src  0  pwl(0 0
+ {stepn + 2*period} 0 {stepn + 2*period + edge} {vdd} {stepn + 11*period} {vdd} {stepn + 11*period + edge} 0
+ {leadn + 2*period} 0 {leadn + 2*period + edge} {vdd} {leadn + 11*period} {vdd} {leadn + 11*period + edge} 0
+ {peakn + 2*period} 0 {peakn + 2*period + edge} {vdd} {peakn + 11*period} {vdd} {peakn + 11*period + edge} 0)
vdn7  dn7_src  0  pwl(0 0
+ {stepn + 3*period} 0 {stepn + 3*period + edge} {vdd} {stepn + 11*period} {vdd} {stepn + 11*period + edge} 0
+ {leadn + 3*period} 0 {leadn + 3*period + edge} {vdd} {leadn + 11*period} {vdd} {leadn + 11*period + edge} 0
+ {peakn + 3*period} 0 {peakn + 3*period + edge} {vdd} {peakn + 11*period} {vdd} {peakn + 11*period + edge} 0)
vdn6  dn6_src  0  pwl(0 0
+ {stepn + 4*period} 0 {stepn + 4*period + edge} {vdd} {stepn + 11*period} {vdd} {stepn + 11*period + edge} 0
+ {leadn + 4*period} 0 {leadn + 4*period + edge} {vdd} {leadn + 11*period} {vdd} {leadn + 11*period + edge} 0)
vdn5  dn5_src  0  pwl(0 0
+ {stepn + 5*period} 0 {stepn + 5*period + edge} {vdd} {stepn + 11*period} {vdd} {stepn + 11*period + edge} 0
+ {leadn + 5*period} 0 {leadn + 5*period + edge} {vdd} {leadn + 11*period} {vdd} {leadn + 11*period + edge} 0)
vdn4  dn4_src  0  pwl(0 0
+ {stepn + 6*period} 0 {stepn + 6*period + edge} {vdd} {stepn + 11*period} {vdd} {stepn + 11*period + edge} 0
+ {leadn + 6*period} 0 {leadn + 6*period + edge} {vdd} {leadn + 11*period} {vdd} {leadn + 11*period + edge} 0)
vdn3  dn3_src  0  pwl(0 0
+ {stepn + 7*period} 0 {stepn + 7*period + edge} {vdd} {stepn + 11*period} {vdd} {stepn + 11*period + edge} 0
+ {leadn + 7*period} 0 {leadn + 7*period + edge} {vdd} {leadn + 11*period} {vdd} {leadn + 11*period + edge} 0)
vdn2  dn2_src  0  pwl(0 0
+ {stepn + 8*period} 0 {stepn + 8*period + edge} {vdd} {stepn + 11*period} {vdd} {stepn + 11*period + edge} 0
+ {leadn + 8*period} 0 {leadn + 8*period + edge} {vdd} {leadn + 11*period} {vdd} {leadn + 11*period + edge} 0)
vdn1  dn1_src  0  pwl(0 0
+ {stepn + 9*period} 0 {stepn + 9*period + edge} {vdd} {stepn + 11*period} {vdd} {stepn + 11*period + edge} 0
+ {leadn + 9*period} 0 {leadn + 9*period + edge} {vdd} {leadn + 11*period} {vdd} {leadn + 11*period + edge} 0)
vdn0  dn0_src  0  pwl(0 0
+ {stepn + 10*period} 0 {stepn + 10*period + edge} {vdd} {stepn + 11*period} {vdd} {stepn + 11*period + edge} 0
+ {leadn + 10*period} 0 {leadn + 10*period + edge} {vdd} {leadn + 11*period} {vdd} {leadn + 11*period + edge} 0)

rdp9  dp9_src  dp9_in  50
rdp8  dp8_src  dp8_in  50
rdp7  dp7_src  dp7_in  50
rdp6  dp6_src  dp6_in  50
rdp5  dp5_src  dp5_in  50
rdp4  dp4_src  dp4_in  50
rdp3  dp3_src  dp3_in  50
rdp2  dp2_src  dp2_in  50
rdp1  dp1_src  dp1_in  50
rdp0  dp0_src  dp0_in  50

rdn9  dn9_src  dn9_in  50
rdn8  dn8_src  dn8_in  50
rdn7  dn7_src  dn7_in  50
rdn6  dn6_src  dn6_in  50
rdn5  dn5_src  dn5_in  50
rdn4  dn4_src  dn4_in  50
rdn3  dn3_src  dn3_in  50
rdn2  dn2_src  dn2_in  50
rdn1  dn1_src  dn1_in  50
rdn0  dn0_src  dn0_in  50

* the converter's interface cells
xbuf_dp9  dacp9  dp9_in  vddd  0  sg13g2_buf_4
xbuf_dp8  dacp8  dp8_in  vddd  0  sg13g2_buf_4
xbuf_dp7  dacp7  dp7_in  vddd  0  sg13g2_buf_2
xbuf_dp6  dacp6  dp6_in  vddd  0  sg13g2_buf_2
xbuf_dp5  dacp5  dp5_in  vddd  0  sg13g2_buf_1
xbuf_dp4  dacp4  dp4_in  vddd  0  sg13g2_buf_1
xbuf_dp3  dacp3  dp3_in  vddd  0  sg13g2_buf_1
xbuf_dp2  dacp2  dp2_in  vddd  0  sg13g2_buf_1
xbuf_dp1  dacp1  dp1_in  vddd  0  sg13g2_buf_1
xbuf_dp0  dacp0  dp0_in  vddd  0  sg13g2_buf_1

xbuf_dn9  dacn9  dn9_in  vddd  0  sg13g2_buf_4
xbuf_dn8  dacn8  dn8_in  vddd  0  sg13g2_buf_4
xbuf_dn7  dacn7  dn7_in  vddd  0  sg13g2_buf_2
xbuf_dn6  dacn6  dn6_in  vddd  0  sg13g2_buf_2
xbuf_dn5  dacn5  dn5_in  vddd  0  sg13g2_buf_1
xbuf_dn4  dacn4  dn4_in  vddd  0  sg13g2_buf_1
xbuf_dn3  dacn3  dn3_in  vddd  0  sg13g2_buf_1
xbuf_dn2  dacn2  dn2_in  vddd  0  sg13g2_buf_1
xbuf_dn1  dacn1  dn1_in  vddd  0  sg13g2_buf_1
xbuf_dn0  dacn0  dn0_in  vddd  0  sg13g2_buf_1

* ------------------------------------------------------------------ bottom-plate drivers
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
* Held in reset in frames 1 to 15, so that it loads the plates as it
* does between decisions. In frames 16 to 19 it decides 11 times in the
* low half of the clock, as in a conversion, so that the charge its input
* pair takes from the plates as they step is in their readings.
vcclk_p    cclk_src  cclk_1  pulse(0 {vdd} {leadp + 0.5*period} {edge} {edge} {period/2 - edge} {period} 11)
vcclk_n    cclk_1    cclk_2  pulse(0 {vdd} {leadn + 0.5*period} {edge} {edge} {period/2 - edge} {period} 11)
vcclk_hp   cclk_2    cclk_3  pulse(0 {vdd} {peakp + 0.5*period} {edge} {edge} {period/2 - edge} {period} 11)
vcclk_hn   cclk_3    0       pulse(0 {vdd} {peakn + 0.5*period} {edge} {edge} {period/2 - edge} {period} 11)
rcclk      cclk_src  cclk_in   50
xbuf_cclk  comp_clk  cclk_in  vddd  0  sg13g2_buf_4
xcmp       top_p  top_n  comp_clk  outp  outn  vdd  0  comparator
xbuf_cmp   cmp_p  outp  vddd  0  sg13g2_buf_1
xbuf_cmpn  cmp_n  outn  vddd  0  sg13g2_buf_1

* ------------------------------------------------------------------ estimated wire loads
cw_top_p    top_p     0  32f
cw_top_n    top_n     0  32f
cw_cclk     comp_clk  0  10f
cw_outp     outp      0  3f
cw_outn     outn      0  3f

* ------------------------------------------------------------------ capacitance probes
* Open (1e15 ohm) during the transient; the AC run closes them to read each
* plate's capacitance at 1 MHz with the other plate held.
vprobe_p  probe_p  0  dc {vcm} ac 0
vprobe_n  probe_n  0  dc {vcm} ac 0
rprobe_p  top_p  probe_p  1e15
rprobe_n  top_n  probe_n  1e15

* The SR latch has no preferred state, so the run starts from these
* conditions (uic) in the state the comparator holds in reset.
.ic v(outp)={vdd} v(outn)=0
.ic v(xcmp.stage1_p)={vdd} v(xcmp.stage1_n)={vdd}
.ic v(xcmp.latch_p)=0 v(xcmp.latch_n)=0
.option rshunt=1e12

* ------------------------------------------------------------------ runs
.tran 0.5n {stop} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(src_p) v(src_n) v(top_p) v(top_n) v(sample_in) v(smp) v(vdd) v(comp_clk) v(cclk_in)
+    v(dacp9) v(dacp8) v(dacp7) v(dacp6) v(dacp5) v(dacp4) v(dacp3) v(dacp2) v(dacp1) v(dacp0)
+    v(dacn9) v(dacn8) v(dacn7) v(dacn6) v(dacn5) v(dacn4) v(dacn3) v(dacn2) v(dacn1) v(dacn0)
run
wrdata characterise_plates.txt v(src_p) v(src_n) v(top_p) v(top_n) v(sample_in) v(smp) v(vdd) v(comp_clk) v(cclk_in)
+    v(dacp9) v(dacp8) v(dacp7) v(dacp6) v(dacp5) v(dacp4) v(dacp3) v(dacp2) v(dacp1) v(dacp0)
+    v(dacn9) v(dacn8) v(dacn7) v(dacn6) v(dacn5) v(dacn4) v(dacn3) v(dacn2) v(dacn1) v(dacn0)

save i(vprobe_p) i(vprobe_n)
alter rprobe_p resistance = 1m
alter rprobe_n resistance = 1m
alter vprobe_p acmag = 1
ac lin 1 1meg 1meg
let capacitance = -imag(i(vprobe_p)) / (2 * pi * 1e6)
echo "plate_capacitance_p = $&capacitance"
alter vprobe_p acmag = 0
alter vprobe_n acmag = 1
ac lin 1 1meg 1meg
let capacitance = -imag(i(vprobe_n)) / (2 * pi * 1e6)
echo "plate_capacitance_n = $&capacitance"
quit
.endc

.end
