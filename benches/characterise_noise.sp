comparator first-stage noise, input-referred, for the model's estimate
* ==============================================================================
* characterise_noise.sp : .noise of the first stage mid-integration
* ==============================================================================

* The first stage is dynamic, so its noise is taken at a frozen instant of
* the integration: clock high, inputs at the common mode and offset of the
* decisions it stands for, and both first-stage nodes held at their common
* level halfway through the integration of a 1 mV decision there. The deck
* runs twice, at 0.75 V for decision 0 and at 0.5 V for the late decisions.
* measure/characterise.py sets vcm, vdiff, hold and fstop (half the inverse
* integration time) from the delay and first-decision runs of
* characterise_comparator.sp. The held nodes' currents are the stage's
* output, as the second stage's reset devices see it.
.param vcm   = 0.5
.param vdiff = 0
.param hold  = 0.8
.param fstop = 1g

* ------------------------------------------------------------------ supplies
vsupply   vdd   0  {vdd}
vdigital  vddd  0  {vdd}

* ------------------------------------------------------------------ inputs
vin_p  src_p  0  dc {vcm + vdiff/2} ac 1
vin_n  src_n  0  {vcm - vdiff/2}
rin_p  src_p  inp  100
rin_n  src_n  inn  100

* ------------------------------------------------------------------ clock held in evaluation
vclock  clk_src  0  {vdd}
rclock  clk_src  clk_in  50
xclock_buf  clk  clk_in  vddd  0  sg13g2_buf_4

* ------------------------------------------------------------------ comparator
xdut  inp  inn  clk  outp  outn  vdd  0  comparator
xload_p  cmp_p  outp  vddd  0  sg13g2_buf_1
xload_n  cmp_n  outn  vddd  0  sg13g2_buf_1

* ------------------------------------------------------------------ first-stage nodes held
vhold_p  xdut.stage1_p  held  0
vhold_n  xdut.stage1_n  held  0
vheld    held  0  {hold}

* differential output current, 1 V per mA
hsense_p  sense  sense_mid  vhold_p  1k
hsense_n  sense_mid  0      vhold_n  -1k

* KLU gives wrong .noise results in this ngspice, so Sparse is used.
.options sparse

* ------------------------------------------------------------------ run
* The lower end, 1 kHz, is about the inverse length of the SNDR record, so
* flicker noise slower than a record is left to the offset.
.noise v(sense) vin_p dec 20 1k {fstop}

.control
set num_threads=1
op
let stage_current = -i(vhold_p) - i(vhold_n)
echo "stage_current = $&stage_current"
run
setplot noise2
echo "noise_total = $&inoise_total"
quit
.endc

.end
