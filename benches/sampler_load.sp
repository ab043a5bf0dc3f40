Sampler load on the top plate in hold
* ==============================================================================
* sampler_load.sp : capacitance the sampler adds to its top plate
* ==============================================================================

.param vcm = 0.75

* ------------------------------------------------------------------ supplies
vvdd   vdd   0  {vdd}
vvddd  vddd  0  {vdd}

* ------------------------------------------------------------------ sampler in hold
vsrc_p  src_p  0  {vcm}
vsrc_n  src_n  0  {vcm}
rsrc_p  src_p  inp  100
rsrc_n  src_n  inn  100
vsample sample_src  0  0
rsample sample_src  sample_in  50
xbuf_smp  smp  sample_in  vddd  0  sg13g2_buf_4
xsmp      inp  top  inn  smp  vdd  0  sampler

* The plate is held at the common mode by the probe, whose current at 1 MHz
* gives the capacitance of every device on it.
vprobe  top  0  dc {vcm} ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let plate_load_ff = -imag(i(vprobe)) / (2 * pi * 1e6) * 1e15
print plate_load_ff
quit
.endc

.end
