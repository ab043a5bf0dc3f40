# mikrosar real-number model

The real-number model (model/mikrosar_model.sv) stands in for the converter in the radio's chip simulations. It instantiates the sequencer (rtl/sar_sequencer.sv) unchanged and replaces the samplers, the DAC arrays, their drivers and the comparator with equations whose coefficients come from block simulations at one corner. It runs in Icarus Verilog 13 (`iverilog -g2012`), which the project's runner uses, and it also builds and runs under Verilator 5.046 with `--binary --timing`. The package model/mikrosar_text.sv, which holds the text helpers of its file reader, is compiled ahead of it.

## 1 Operation

The model follows the converter's cycle of 14 clock periods. The plates track for three periods, the input is sampled at the rising edge that starts cycle 3, and the comparator decides 11 times, on the falling edges of cycles 3 to 13. Decisions 0 to 9 each switch one group on the side whose plate was higher, in the order 240, 128, 64, 32, 16, 16, 8, 4, 2 and 1 units (b9 to b0), and decision 10 ends the conversion. The sequencer adds the decisions into the code, so a wrong decision 0 with the input within 31.5 LSB of its threshold, or a wrong decision 1 to 4 within 15.5 LSB of its residue's threshold, is corrected by the groups that follow.

The sequencer's `sample`, `comp_clk`, `dac_p` and `dac_n` drive a behavioural front end:

1. At the falling edge of `sample`, each side holds its input plus the sampler's held error. The error is the pedestal polynomial of the input level, less the tracking delay polynomial times the input's slope at that instant, plus a kT/C draw.
2. Each held plate droops at its still rate, a polynomial of the input level, until its side's first group step, and at its stepped rate, one value a side, from then on.
3. Each top plate falls by its side's measured step for the group as a `dac_p` or `dac_n` bit rises, and returns when the bit falls.
4. At each rising edge of `comp_clk` (a falling edge of clk), the settling residue of the most recent step is added on the side that stepped, and both plates lose the charge that the comparator's input pair took from them since the last decision (the kickback, below). The comparator compares the top plates' difference against its offset, with a seeded Gaussian noise draw. The offset and the rms noise are each interpolated linearly in the plates' common mode between their values at cm_low (0.5 V) and cm_high (0.75 V), and held at those values outside.
5. The result reaches `cmp` after the comparator's clock delay (clock_route + clock_buffer) and its delay at that overdrive, interpolated in ln(input). The sequencer captures `cmp` at the next rising edge of clk. A decision that is not ready by that edge is lost, and `cmp` keeps the value that the SR latch held.

The comparator noise is an estimate from .noise of the first stage over its integration time, because ngspice gives no device noise in a transient.

The model's sequencer raises `comp_clk` at the falling edge of clk, while on transistors the comparator's clock arrives later, through the sequencer's routed output and the boundary buffer (sg13g2_buf_4). The model therefore makes each result due clock_route + clock_buffer + the comparator's delay after its `comp_clk` edge, so a decision has half a period less clock_route + clock_buffer before the capture edge. clock_route is the routed rise delay of comp_clk at the slow corner, taken from cells/sequencer_timing.sp (written by `make flow`) and used unchanged at every corner. clock_buffer is read at the run's own corner and sample.

A plate held still near the top of the range sits above its input by the pedestal. It is then the source of its own signal pMOS and of the replica pMOS from the other side, both less than 0.1 V short of conduction at 1.08 V, and it loses charge at up to 3.3 mV/us at ff, 1.08 V, 125 C. Once the side's first group has stepped, the plate sits below its input, and its own gate leaks charge in from the input. The model switches from the still rate to the stepped rate at the first rising `dac_p` or `dac_n` bit of that side after the sampling instant.

The kickback term follows the comparator's shared source node. In reset that node follows the higher top plate but cannot follow it down, so after every fall of the higher plate the next evaluation and reset take charge from both plates. The model keeps the highest plate of the previous decision and, at each decision, takes from each plate its coefficient times the fall of the highest plate since then. The plate that was the higher one at the previous decision uses its kick_lead coefficient and the other plate its kick_lag coefficient. The losses add up over a conversion and are cleared at the sampling instant. At ss_cold the characterisation gives 2.35e-3 for the lag and 1.46e-3 to 1.57e-3 for the lead coefficients (model_agreement at ss_cold, Model against transistors: attempts, section 4), so an input of 0.45 V leaves the trailing plate about 0.4 mV lower than the leading one by the last decision.

The input is taken as piecewise linear between its updates, as a real-number source on a time grid gives it. The held level is interpolated in the segment that holds the sampling instant, and the slope is that segment's. Updates further apart than the parameter SlopeWindow (10 ns) are steps, so a DC level has no slope. A source on a coarser grid must be resampled before it reaches the model.

## 2 Ports and options

The model's ports are listed in the following table.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| inp, inn | input | real | input levels (V), nominal full scale 1.0 V peak-to-peak differential at 0.75 V common mode |
| clk | input | logic | 70 MHz conversion clock |
| rst_n | input | logic | reset, low active |
| code[9:0] | output | logic | offset-binary code, 512 at zero input |
| valid | output | logic | high for one cycle with each new code |

The plusargs are listed in the following table.

| Plusarg | Default | Meaning |
|---|---|---|
| +params=PATH | none | parameter file, required unless +ideal is given |
| +ideal | off | every error off: each group steps by vref times its units over 512 (1, 2, 4, 8, 16, 16, 32, 64, 128 and 240 units on b0 to b9) from vref = 0.5 V, with no offset, noise, droop, settling, kickback or sampler error and a 100 ps comparator delay |
| +noise=0 or 1 | 1 | draw the comparator noise and kT/C |
| +seed=N | 1 | seed of the noise draws |

Giving both +params and +ideal, or neither, stops the run. The sequencer's bench forces the model's variable `cmp`, the sequencer's comparator input, to give its decisions errors.

## 3 Parameter file

The parameter file holds one name and one value a line, in SI units. Lines starting with `#` are comments, and the first names the generator, corner and sample. Every name below must be given exactly once. An unknown, missing, repeated or unreadable name stops the run with $fatal, and so do a non-positive step, reference or delay input, a negative noise, delay inputs out of order and cm_high at or below cm_low. Here x is the held input level on that side less 0.75 V.

The names are listed in the following table.

| Name | Meaning |
|---|---|
| vref | reference voltage (V) |
| step_p_K, step_n_K (K = 0 to 9) | settled fall of that side's top plate (V) when group bK switches from vref to ground, with the top-plate parasitic |
| settle_p_K, settle_n_K | part of that step not yet done when the comparator fires (V, positive while the plate is still above its settled level) |
| held_p_0 to held_p_3, held_n_0 to held_n_3 | held error with a DC input, h0 + h1 x + h2 x^2 + h3 x^3 (V) |
| tau_p_0 to tau_p_2, tau_n_0 to tau_n_2 | tracking delay t0 + t1 x + t2 x^2 (s); the held error adds minus the delay times the input's slope |
| droop_p_0 to droop_p_2, droop_n_0 to droop_n_2 | still rate, the droop rate of a held plate before its side's first step, against x (V/s) |
| droop_step_p, droop_step_n | stepped rate, the droop rate of that side's plate from its first step on (V/s) |
| ktc_p, ktc_n | rms sampled noise of each side (V) |
| kick_lead_p, kick_lead_n | fall of that side's plate per volt of fall of the higher plate while that side was the higher one at the previous decision (V/V) |
| kick_lag_p, kick_lag_n | fall of that side's plate per volt of fall of the higher plate while the other side was the higher one (V/V) |
| cm_high, offset_high, noise_high | comparator offset (V) and input-referred rms noise (V, an estimate from .noise) at common mode cm_high |
| cm_low, offset_low, noise_low | the same at common mode cm_low |
| delay_input_K, delay_K (K = 0 to 3) | comparator delay (s) from its clk port to the SR latch output at input delay_input_K (V), rising |
| clock_route | rise delay of the routed comp_clk output from the falling edge of clk (s), slow corner |
| clock_buffer | rise delay of the comparator's clock buffer (s) |

The comparator's `cmp` is high when the top plates' difference plus the noise draw is above the offset. tests/cases/model_params.txt is a hand-written example with ideal steps and no error.

The `model` and `model_agreement` benches write the file with measure/characterise.py, from three decks run at the bench's corner and mismatch sample through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and from cells/sequencer_timing.sp. A deck that fails, or a reading that cannot be taken, stops the bench. Every deck with a tracking window takes it from its parameter `track`, three clock periods. The decks are listed in the following table.

| Deck | Names | Runs |
|---|---|---|
| benches/characterise_comparator.sp | offset_high, offset_low, delay_input_K, delay_K | bisection of the offset at 0.75 and 0.5 V; eight decisions of +/-1, 3, 10 and 30 mV past the offset at 0.5 V, the slower polarity of each taken; one 1 mV decision at 0.75 V that follows a decision at 0.5 V by a tracking window and a period, as decision 0 follows decision 10 |
| benches/characterise_noise.sp | noise_high, noise_low | .noise of the first stage with its nodes held halfway through the integration of the 1 mV decision at 0.75 V and at 0.5 V, up to half the inverse integration time |
| benches/characterise_plates.sp | step, settle, held, tau, droop, droop_step, ktc, kick, clock_buffer | both samplers on their arrays with the drivers, the boundary cells and the comparator as load; 13 frames of DC levels and ramps, one frame a side in which the ten groups step with the comparator in reset, and two a side in which the groups step from the higher plate while the comparator takes 11 decisions, from 1.0 V over 0.5 V and from 0.965 V over 0.535 V |

Each step is the difference of two lines fitted through the plate before and after the driver edge, taken at the instant the driver input crosses half the supply. Each line's window ends 0.6 ns before the next driver input first leaves ground (a tenth of the supply), because a heavily loaded input rises slowly and the plate lifts with it before half supply (doc/failures/model_step_window.md). Each settling residue is read 6 ns after the edge. The held error and the still rate are read from a line through the plate from decision 0 to decision 10, and ktc is the square root of kT over the plate capacitance from an AC run.

The kickback coefficients and the stepped rate come from the kick frames, in which the side's plate stays the higher one while its groups step and the comparator decides as in a conversion of a large input. From 1.0 V all ten groups step. From 0.965 V only b9, b8 and b7 step, because b6 would take the plate below 0.535 V, and decisions 3 to 10 see the plate held. Each plate is read just before decisions 1 to 10. The stepping plate's fall in each period, less its group step, is fitted by least squares as kick_lead times the fall (none where no group steps and the plate rises) less a droop rate of that frame's own times the period. The falls run from a quarter volt to none while every period is the same, so the two terms separate. droop_step is the mean of the side's two rates, and one value serves every level, because a line through two levels near full scale does not hold down to mid-scale, where the plates step as well. The stepped rate holds the sampler's leakage and whatever drift the comparator gives a plate between decisions that the fall does not explain. The other plate's fall, less its still rate, gives kick_lag against the same falls.

clock_buffer is the mean delay from the input of the comparator's clock buffer to the comparator's clk port, both rising through half the supply, over the 44 comparator clocks of the plates deck. The buffer has the same cell and wire load as in the converter, but its input edge comes from a 100 ps source through 50 ohm instead of the routed net.

## 4 Testbench and runner

benches/model_tb.sv drives inp = 0.75 + v/2 and inn = 0.75 - v/2 and writes one line a conversion, the code and the differential input at its sampling instant, 11 cycles before valid. The clock has a half period of 7142.856 ps (70.00001 MHz), chosen so that the input grid stays locked to the clock edges. Reset parks the sequencer in cycle 0 and is released in the low phase before the rising edge that starts cycle 1, so the first sampling instant comes two rising edges later. The first two conversions are dropped, and the bench stops the run when a sampling instant is not where it expects it.

The stimuli are listed in the following table.

| Mode | Plusargs | Input |
|---|---|---|
| dc | +levels=FILE | one level a conversion, set half a conversion before its sampling instant |
| sine | +amplitude, +cycles, +length | coherent sine, updated every eighth of a clock period |
| ramp | +start, +stop, +conversions | linear ramp from the first kept sampling instant to the last, updated every half period |

With the eighth-period grid the linear interpolation lowers a 2.43 MHz tone by 1e-4 of its amplitude, which changes no SNDR figure.

measure/model_sim.py compiles the model with its testbench once (`compile_model`) and runs it (`run_dc`, `run_sine`, `run_ramp`, `own_range`). Each raises MeasurementError when vvp fails, prints $fatal or an error, or writes a wrong count of codes. `own_range` finds the first and last code transitions on a noiseless ramp over +/-0.75 V in 1 mV steps and refines each on a fine ramp to 5 uV, from two coarse steps below the coarse transition to one above, because a decision near an end can depend on the conversion before it and a slow ramp may cross up to a step away from the coarse one.

measure/histogram.py takes DNL and INL from a slow ramp by code density. The lowest and highest codes seen hold the overrange and are dropped, and a run with fewer than 16 hits a code on average over the rest fails. The INL is the running sum of the DNL, taken against the end-point line through the lower edge of the first counted code and the upper edge of the last. A counted code with no hit is a missing code, whose DNL reads exactly -1 LSB. `python3 -m measure.histogram FILE` prints `dnl_lsb` and `inl_lsb` as the largest magnitudes, and `missing_codes`.

measure/model.py is the `model` bench. It characterises the blocks, finds the model's own range, runs a coherent tone of 4096 conversions in bin 1993 (2.433 MHz) at -0.5 dBFS of that range with noise on, and a slow ramp of 20 conversions a code over the range for DNL, INL and missing codes, with noise on and the run's seed.

## 5 Sequencer benches

The sequencer's self-checking bench (benches/sequencer_bench.sv) runs the model with +ideal through a rising and a falling ramp over +/-0.56 V of 400 conversions each, 420 seeded random levels and 94 edge cases, with three resets among the random levels (during the decisions, as valid rises and just after a rising edge in tracking). Each code is compared with the ideal quantisation of the input at its sampling instant, floor(v/LSB) + 512 clipped to 0 to 1023, and with the code that the captured decisions give, 2 (240 d0 + 128 d1 + 64 d2 + 32 d3 + 16 d4 + 16 d5 + 8 d6 + 4 d7 + 2 d8 + d9) + d10. On every rising edge the bench checks one plate step for each of decisions 0 to 9, on group 9 - k and on the side of the decision (`dac_p` when `cmp` was 1, else `dac_n`), the return of every plate as valid rises, valid in cycle 0 once every 14 cycles, 11 comparator clocks a conversion in cycles 3 to 13 and `sample` high in cycles 0, 1 and 2. Under reset every driver must be low, `sample` high, `comp_clk` and valid low and the code 0. The bench's own cycle count restarts in cycle 0 at each reset, so a sequencer that parks in another cycle fails.

With every error off, the model's comparator never makes the wrong decisions that the redundancy corrects, so the bench makes them. It follows the residue of each conversion itself, in LSB (the input at the sampling instant less each group switched so far, positive when the p plate is higher). Once the model's comparator has decided, the bench forces the model's `cmp` to the wrong value and releases it just after the edge that captures it. The forced decisions are listed in the following table.

| Decision | Forced wrong when its residue is within | Code that must result |
|---|---|---|
| 0 | 31.5 LSB of its threshold | the ideal code |
| 1 to 4 | 15.5 LSB of its threshold | the ideal code |
| 5 | one edge case, input 323.25 LSB, residue 3.25 LSB | a wrong code (831 instead of 835) |

In the ramp and random conversions, each of decisions 0 to 4 whose residue lies in its window is forced wrong with a seeded probability of one half. The edge cases put the input on every threshold of decisions 0 to 4 (1, 2, 4, 8 and 16 thresholds) shifted exactly to both ends of the window and once to a seeded point inside it, and force that decision alone. Two corrected errors never occur in one conversion, because after a wrong decision the residue stays at least 16 LSB from the thresholds of the later decisions up to decision 4. The decision 5 miss is printed as expected_misses and is not a failure. A miss that leaves the code ideal is a failure, and so are a model decision that disagrees with the bench's residue away from a tie, an edge case outside its window, an edge case left unchecked and fewer than 10 forced errors at any of decisions 0 to 4.

The reset test (benches/sequencer_reset.sv) runs eight copies of the sequencer alone, each from unknown flip-flops. Four hold reset from the start and four assert it after a few unknown cycles. Each copy is released at its own phase of clk (at a rising edge, 1 ps after it, 5 % and 25 % of a period after it, 1 ps before and at the falling edge, in the low phase and 1 ps before the next rising edge), is reset again during the decisions and released at another phase. Each of the 33 output bits is checked for x or z at a quarter period after every clock edge and on every output change, under reset and through three conversions after each release. `cmp` follows a seeded pattern 1 ns after each comparator clock.

Both run as command benches of signoff/mikrosar.toml through `python3 -m measure.logic_bench NAME`, which compiles and runs the bench in the run folder and fails on any compile or run error or a missing figure. The planted faults are listed in the following table, with their failures from `signoff sim signoff/mikrosar.toml sequencer_bench` on a patched copy of the project (2026-12-26).

| Fault | Slip | sequencer_bench failures |
|---|---|---|
| tests/faults/sequencer_late_decision.patch | each decision stored a cycle late | 20619 |
| tests/faults/sequencer_adder_slip.patch | code taken as {d0, weighted[7:0], d10}, right whenever decision 0 is right | 68 |

The adder slip gives two failures for each forced decision 0 (the code against the ideal one and against the decisions) and none without forced errors. The figures of the three sequencer benches below come from `signoff sim signoff/mikrosar.toml sequencer_flow sequencer_bench sequencer_reset -j 2` on 2026-12-26 at tt. The bench and the reset test are logic in Icarus (the bench around the model with +ideal), and the flow is timed on the routed layout with the flow's own RC extraction. The CPU times, user and system, are those of `python3 -m measure.logic_bench NAME` and of `make flow`, run alone the same day.

| Figure | Value | CPU time |
|---|---|---|
| sequencer_bench failures, checked | 0, 1315 conversions | 2.7 s |
| sequencer_bench forced errors at decisions 0, 1, 2, 3, 4 | 34, 36, 77, 147, 273 | |
| sequencer_bench edge cases, expected_misses | 94, 1 | |
| sequencer_reset unknown_outputs, checked | 0, 142725 output bits | 1.4 s |
| sequencer_flow setup slack, slow and fast | 0.596 ns, 0.913 ns | 122 s |
| sequencer_flow hold slack, slow and fast | 0.402 ns, 0.169 ns | |
| sequencer_flow code adder setup and hold slack, slow | 12.60 ns, 0.438 ns | |
| sequencer_flow code adder setup and hold slack, fast | 13.58 ns, 0.184 ns | |
| sequencer_flow period, route violations | 14.2857 ns, 0 | |

## 6 Results

The figures in this section are figures of the model. Each run characterised the blocks at its own corner and mismatch sample, on the schematics with the extracted comparator, and fed the model with the result. The model figures come from `signoff sim signoff/mikrosar.toml model --corner CORNER --samples 5 -j 2`, which runs nominal devices and mismatch samples 1 to 5, and the agreement from `signoff sim signoff/mikrosar.toml model_agreement --corner CORNER --samples 0 -j 2`, all on 2026-12-26. ff_hot_low is the project's own corner at fast, 1.08 V and 125 C. The tables below come from the model as it was before the stepped droop and the comparator's clock delay, and the runs with them are given after them.

The model's SNDR (dB) is given in the following table, for a tone at -0.5 dBFS of each run's own range.

| Corner | Nominal | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|---|
| tt | 58.39 | 58.52 | 57.49 | 58.21 | 57.71 | 58.38 |
| ss_hot | 57.60 | 57.54 | 56.99 | 57.52 | 57.24 | 57.55 |
| ss_cold | 59.55 | 59.46 | 58.96 | 59.27 | 59.21 | 59.35 |
| ff_cold | 58.97 | 59.05 | 58.07 | 58.86 | 58.40 | 58.97 |
| ff_hot_low | 56.72 | 56.60 | 56.05 | 56.59 | 56.24 | 56.43 |

The DNL (LSB) of the slow ramp is given in the following table. No run has a missing code.

| Corner | Nominal | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|---|
| tt | 0.45 | 0.45 | 0.40 | 0.45 | 0.50 | 0.40 |
| ss_hot | 0.70 | 0.70 | 0.45 | 0.60 | 0.50 | 0.55 |
| ss_cold | 0.30 | 0.35 | 0.40 | 0.45 | 0.40 | 0.40 |
| ff_cold | 0.45 | 0.45 | 0.45 | 0.40 | 0.40 | 0.40 |
| ff_hot_low | 0.60 | 0.65 | 0.75 | 0.70 | 0.60 | 0.70 |

The INL (LSB) of the same ramp is given in the following table.

| Corner | Nominal | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|---|
| tt | 0.60 | 0.70 | 0.93 | 0.79 | 0.87 | 0.55 |
| ss_hot | 0.75 | 0.70 | 0.89 | 0.80 | 0.77 | 0.64 |
| ss_cold | 0.35 | 0.40 | 0.75 | 0.39 | 0.55 | 0.51 |
| ff_cold | 0.51 | 0.58 | 0.96 | 0.64 | 0.67 | 0.46 |
| ff_hot_low | 0.85 | 0.85 | 1.04 | 0.91 | 0.95 | 0.86 |

At ss_cold the comparator's offset at 0.75 V and at 0.5 V differ by up to 2.5 mV (sample 3), and the DNL stays at 0.45 LSB or less, because the redundant decisions correct what decisions 0 to 4 see of it. The DNL of a ramp with noise on is partly the spread of its hit counts at 20 hits a code. With noise off, the nominal ramps at ss_hot and ff_hot_low read 0.25 and 0.40 LSB, both at code 752, one 240-unit step above mid-scale. With noise on, six seeds read 0.40 to 0.70 LSB at ss_hot and 0.50 to 0.70 LSB at ff_hot_low, at codes that move with the seed, and the DNL over all codes has a standard deviation of 0.14 to 0.17 LSB (runs of measure/model_sim.py on the nominal parameter files of those corners). The figures above 0.5 LSB are therefore counting spread, not code width.

The lowest SNDR at every corner is sample 2's, with the third harmonic its largest distortion term (-64.7 dBc at tt), which follows the array's mismatch in that sample. The comparator's noise estimates, nominal devices, are given in the following table.

| Corner | noise_high (uV), 0.75 V | noise_low (uV), 0.5 V |
|---|---|---|
| tt | 279 | 216 |
| ss_hot | 363 | 287 |
| ss_cold | 230 | 169 |
| ff_cold | 231 | 193 |
| ff_hot_low | 425 | 342 |

The estimate at 0.75 V is the larger because the first stage integrates for 0.26 ns there against 0.57 ns at 0.5 V (tt), so its noise bandwidth is wider. With noise_low in place of noise_high, the same tone at ss_hot reads 57.76 dB instead of 57.60 dB on nominal devices and 57.05 dB instead of 56.99 dB in sample 2 (runs of measure/model_sim.py on those parameter files), so the higher noise of the early decisions costs at most 0.15 dB. At ff_hot_low the SNDR row was met by 0.05 dB in sample 2, with the comparator's noise setting it and the distortion at -64.9 to -70.1 dBc. The plates deck reads a still rate of -3.3 mV/us on the p plate held at 0.99 V at that corner (0.49 mV over 150 ns), and its quadratic fit gives -2.3 mV/us there. The tone reaches 0.965 V a side.

The model agrees with the transistors within 1 LSB (code_error_lsb = 1) at tt, ss_hot, ss_cold and ff_cold (Model against transistors: attempts, section 4). With the planted sampler fault applied to a copy of the tree, `signoff sim signoff/mikrosar.toml model --corner tt --samples 0 -j 2` read 45.87 dB against the 56 dB of sndr_nominal.

The runs with the stepped droop and the comparator's clock delay were made on 2026-12-26 at commit 3e24898 with `signoff sim signoff/mikrosar.toml model --corner CORNER --samples 5 -j 6`, and runs of the earlier model at fb83d21 the same day with the commands above. Their SNDR (dB) is given in the following table.

| Corner, commit | Nominal | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|---|
| ff_hot_low, fb83d21 | 56.72 | 56.60 | 56.05 | 56.59 | 56.24 | 56.43 |
| ff_hot_low, 3e24898 | 56.77 | 56.65 | 55.94 | 56.57 | 56.10 | 56.65 |
| ss_hot, fb83d21 | 57.60 | 57.54 | 56.99 | 57.52 | 57.24 | 57.55 |
| ss_hot, 3e24898 | 57.56 | 57.46 | 56.83 | 57.40 | 57.07 | 57.50 |

The DNL (LSB) of the same runs is given in the following table. None of them has a missing code.

| Corner, commit | Nominal | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|---|
| ff_hot_low, fb83d21 | 0.60 | 0.65 | 0.75 | 0.70 | 0.60 | 0.70 |
| ff_hot_low, 3e24898 | 0.55 | 0.55 | 0.45 | 0.65 | 0.50 | 0.55 |
| ss_hot, fb83d21 | 0.70 | 0.70 | 0.45 | 0.60 | 0.50 | 0.55 |
| ss_hot, 3e24898 | 0.60 | 0.50 | 0.40 | 0.55 | 0.50 | 0.50 |

The sndr_ff_hot_low row is missed in sample 2, at 55.94 dB, where its THD is -63.2 dBc (doc/failures/model_sndr_ff_hot_low.md). The earlier fit took the still rate of a plate at 1.0 V off the stepping plate of the kick frame, about -2.2 mV/us, where the plate in fact rises after its first step. The kickback coefficient then absorbed the difference, at 0.166 % of the fall in sample 2. Fitted beside a rate of its own, kick_lead reads 0.254 to 0.260 % at ff_hot_low and 0.167 to 0.171 % at ss_hot, and sample 2 at ff_hot_low falls from 56.05 to 55.94 dB with it.

The droop figures of the same runs are given in the following table. Each droop is top_p less top_n at decision 10 (LSB), from the fitted rates, with the p input at the level and the n input mirrored about 0.75 V, over nominal devices and samples 1 to 5.

| Figure | ff_hot_low | ss_hot |
|---|---|---|
| droop_step_p, droop_step_n (mV/us) | +2.24 to +2.30 | +1.03 to +1.04 |
| droop_1000mv_lsb, stepped | -0.086 to -0.108 | -0.113 to -0.115 |
| droop_965mv_lsb, stepped | -0.026 to -0.047 | -0.063 to -0.065 |
| droop_still_965mv_lsb, still rate throughout | -0.615 to -0.627 | -0.211 to -0.218 |
| clock_buffer (ns) | 0.092 to 0.097 | 0.130 to 0.137 |
| clock_route (ns), slow corner | 0.416 | 0.416 |

At ff_hot_low the rate of each frame was +2.76 to +2.82 mV/us from 1.0 V and +1.73 to +1.78 mV/us from 0.965 V, over both sides, nominal devices and the five samples. The agreement at ss_cold stays at code_error_lsb = 1 (`signoff sim signoff/mikrosar.toml model_agreement --corner ss_cold --samples 0`, 3e24898, 2026-12-26), with codes 582, 19, 863, 300, 1004, 441, 722 and 160 in the model against 582, 19, 864, 300, 1005, 441, 723 and 159 on transistors.

In the whole sign-off run at 3922e35 (2026-12-26), the model with the stepped droop and the clock delay read an SNDR of 57.39 to 58.35 dB at tt, 56.83 to 57.50 dB at ss_hot, 58.91 to 59.50 dB at ss_cold, 57.97 to 59.04 dB at ff_cold and 55.94 to 56.65 dB at ff_hot_low over samples 1 to 5, a DNL of 0.40 to 0.65 LSB and no missing code, and agreed with the transistors within 1 LSB at all four locked corners (datasheet, section 9).

The CPU time of one run is given in the following table, with two runs sharing the machine's cores. The model figure is the mean of the six runs of each corner, and the agreement run includes the converter on transistors.

| Corner | model run (CPU s) | model_agreement run (CPU s) |
|---|---|---|
| tt | 166 | 335 |
| ss_hot | 163 | 331 |
| ss_cold | 170 | 349 |
| ff_cold | 175 | 338 |
| ff_hot_low | 150 | not run |

At tt a model run spent 44 s in the comparator deck, 1 s in the two noise runs, 83 s in the plates deck and 30 s in Icarus. In the whole sign-off run at c519e5f (clean clone, 2026-12-26, eight runs at a time) the 26 model runs took 101 s each on average and the 4 agreement runs 202 s, by the file times of their run folders, and a model run at tt alone (`signoff sim signoff/mikrosar.toml model --corner tt --samples 0 -j 1`, same machine) spent 31 s in the comparator deck, 1 s in the noise runs, 52 s in the plates deck and 22 s in Icarus. The plates deck of nine groups took 78 s in a hand run on the same machine beside 85 s for the deck of ten groups. The two kick frames at 0.965 V lengthen the plates deck from 18 to 20 frames.

The hand-written example file (tests/cases/model_params.txt) gives 61.99 dB with +ideal and 59.95 dB with its own noise for a 0.4995 V tone, and 0.41 LSB of DNL and 0.27 LSB of INL over a 20000-conversion ramp across +/-0.52 V (runs of measure/model_sim.py, 2026-12-26).

## 7 Simulator limits

Icarus Verilog 13 shows three faults that the code works around. $isunknown of a concatenation gives wrong answers that depend on its width, so the benches test unknown bits by reduction XOR or bit by bit. Some comparisons of a byte with a one-letter string literal are misread, so the file readers compare ASCII codes. A case statement on a string and unpacked array parameters are not supported. Verilator's $sscanf returns -1 when a trailing conversion finds nothing, so the file readers count words themselves.

### 6.1 With the range work

The range work moved the array to a 1.6 um unit (2.10 pF a side) and the sampler to a short-channel gate in two fingers (doc/range_attempts.md). The whole sign-off run at 9bc77a6 (2026-12-26, schematic with the extracted comparator) then read the model's SNDR (dB) given in the following table. The nominal run at tt read 58.78 dB.

| Corner | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|
| tt | 58.91 | 58.34 | 58.65 | 58.41 | 58.78 |
| ss_hot | 57.91 | 57.61 | 57.96 | 57.85 | 57.95 |
| ss_cold | 59.09 | 59.12 | 59.31 | 59.19 | 59.36 |
| ff_cold | 59.32 | 59.02 | 59.23 | 59.05 | 59.34 |
| ff_hot_low | 57.05 | 56.68 | 57.04 | 56.63 | 56.90 |

Against the run at 3922e35 the worst sample gains 0.7 to 1.1 dB at every corner but ss_cold, where it gains 0.2 dB. The kickback coefficients halved (0.07 to 0.14 % of the fall for the higher plate, against 0.14 to 0.26 %), and the sampled kT/C fell from 50 to 72 uV to 37 to 53 uV a side, because both are shared with twice the plate capacitance. The comparator's noise estimate is unchanged, and it now holds the stretch at ss_hot alone. The other parameters of this run are in the datasheet, section 9.

