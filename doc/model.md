# mikrosar real-number model

The real-number model (model/mikrosar_model.sv) stands in for the converter in the radio's chip simulations. It instantiates the sequencer (rtl/sar_sequencer.sv) unchanged and replaces the samplers, the DAC arrays, their drivers and the comparator with equations whose coefficients come from block simulations at one corner. It runs in Icarus Verilog 13 (`iverilog -g2012`), which the project's runner uses, and it also builds and runs under Verilator 5.046 with `--binary --timing`. The package model/mikrosar_text.sv, which holds the text helpers of its file reader, is compiled ahead of it.

## 1 Operation

The model follows the converter's cycle. The sequencer's `sample`, `comp_clk`, `dac_p` and `dac_n` drive a behavioural front end:

1. At the falling edge of `sample`, each side holds its input plus the sampler's held error. The error is the pedestal polynomial of the input level, less the tracking delay polynomial times the input's slope at that instant, plus a kT/C draw.
2. The held plates droop at a rate that is a polynomial of the input level, applied over the time since sampling.
3. Each top plate falls by its side's measured step as a `dac_p` or `dac_n` bit rises, and returns when the bit falls.
4. At each rising edge of `comp_clk` (a falling edge of clk), the settling residue of the most recent step is added on the side that stepped, and both plates lose the charge that the comparator's input pair took from them since the last decision (the kickback, below). The comparator compares the top plates' difference against its offset, interpolated linearly in their common mode between 0.5 and 0.75 V, with a seeded Gaussian noise draw.
5. The result reaches `cmp` after the comparator's delay at that overdrive, interpolated in ln(input). A decision that is not ready before `comp_clk` falls is lost, and `cmp` keeps the value that the SR latch held, which the sequencer then captures.

The comparator noise is an estimate from .noise of the first stage over its integration time, because ngspice gives no device noise in a transient.

The kickback term follows the comparator's shared source node. In reset that node follows the higher top plate but cannot follow it down, so after every fall of the higher plate the next evaluation and reset take charge from both plates. The model keeps the highest plate of the previous decision and, at each decision, takes from each plate its coefficient times the fall of the highest plate since then. The plate that was the higher one at the previous decision uses its kick_lead coefficient and the other plate its kick_lag coefficient. The losses add up over a conversion and are cleared at the sampling instant. At ss_cold the characterisation gives about 2.3e-3 for the lag and 1.5e-3 for the lead coefficients (`signoff sim` of model_agreement, 2026-12-25, doc/model_attempts.md), so an input of 0.45 V leaves the trailing plate about 0.35 mV lower than the leading one by the last decision.

The input is taken as piecewise linear between its updates, as a real-number source on a time grid gives it. The held level is interpolated in the segment that holds the sampling instant, and the slope is that segment's. Updates further apart than the parameter SlopeWindow (10 ns) are steps, so a DC level has no slope. A source on a coarser grid must be resampled before it reaches the model.

## 2 Ports and options

The model's ports are listed in the following table.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| inp, inn | input | real | input levels (V), full scale 1.0 V peak-to-peak differential at 0.75 V common mode |
| clk | input | logic | 70 MHz conversion clock |
| rst_n | input | logic | reset, low active |
| code[9:0] | output | logic | offset-binary code, 512 at zero input |
| valid | output | logic | high for one cycle with each new code |

The plusargs are listed in the following table.

| Plusarg | Default | Meaning |
|---|---|---|
| +params=PATH | none | parameter file, required unless +ideal is given |
| +ideal | off | every error off: steps of vref 2^K/512 from vref = 0.5 V, no offset, noise, droop, settling, kickback or sampler error, 100 ps comparator delay |
| +noise=0 or 1 | 1 | draw the comparator noise and kT/C |
| +seed=N | 1 | seed of the noise draws |

Giving both +params and +ideal, or neither, stops the run.

## 3 Parameter file

The parameter file holds one name and one value a line, in SI units. Lines starting with `#` are comments, and the first names the generator, corner and sample. Every name below must be given exactly once. An unknown, missing, repeated or unreadable name stops the run with $fatal, and so do a non-positive step, reference or delay input, delay inputs out of order and cm_high at or below cm_low. Here x is the held input level on that side less 0.75 V.

The names are listed in the following table.

| Name | Meaning |
|---|---|
| vref | reference voltage (V) |
| step_p_K, step_n_K (K = 0 to 8) | settled fall of that side's top plate (V) when bit K switches from vref to ground, with the top-plate parasitic |
| settle_p_K, settle_n_K | part of that step not yet done when the comparator fires (V, positive while the plate is still above its settled level) |
| held_p_0 to held_p_3, held_n_0 to held_n_3 | held error with a DC input, h0 + h1 x + h2 x^2 + h3 x^3 (V) |
| tau_p_0 to tau_p_2, tau_n_0 to tau_n_2 | tracking delay t0 + t1 x + t2 x^2 (s); the held error adds minus the delay times the input's slope |
| droop_p_0 to droop_p_2, droop_n_0 to droop_n_2 | droop rate of the held plate against x (V/s) |
| ktc_p, ktc_n | rms sampled noise of each side (V) |
| kick_lead_p, kick_lead_n | fall of that side's plate per volt of fall of the higher plate while that side was the higher one at the previous decision (V/V) |
| kick_lag_p, kick_lag_n | fall of that side's plate per volt of fall of the higher plate while the other side was the higher one (V/V) |
| cm_high, offset_high | comparator offset (V) at common mode cm_high |
| cm_low, offset_low | comparator offset (V) at common mode cm_low |
| noise_rms | comparator input-referred rms noise (V), an estimate from .noise |
| delay_input_K, delay_K (K = 0 to 3) | comparator delay (s) from its clk port to the SR latch output at input delay_input_K (V), rising |

The comparator's `cmp` is high when the top plates' difference plus the noise draw is above the offset. tests/cases/model_params.txt is a hand-written example with ideal steps and no error.

## 4 Testbench and runner

benches/model_tb.sv drives inp = 0.75 + v/2 and inn = 0.75 - v/2 and writes one line a conversion, the code and the differential input at its sampling instant. The clock has a half period of 7142.856 ps (70.00001 MHz), chosen so that the input grid stays locked to the clock edges. Reset is released in a low phase, and the first two conversions are dropped.

The stimuli are listed in the following table.

| Mode | Plusargs | Input |
|---|---|---|
| dc | +levels=FILE | one level a conversion, set half a conversion before its sampling instant |
| sine | +amplitude, +cycles, +length | coherent sine, updated every eighth of a clock period |
| ramp | +start, +stop, +conversions | linear ramp from the first kept sampling instant to the last, updated every half period |

With the eighth-period grid the linear interpolation lowers a 2.43 MHz tone by 1e-4 of its amplitude, which changes no SNDR figure.

measure/model_sim.py compiles the model with its testbench once (`compile_model`) and runs it (`run_dc`, `run_sine`, `run_ramp`, `own_range`). Each raises MeasurementError when vvp fails, prints $fatal or an error, or writes a wrong count of codes. `own_range` finds the first and last code transitions on a noiseless ramp over +/-0.75 V and refines each on a fine ramp to 5 uV.

measure/histogram.py takes DNL and INL from a slow ramp by code density. The lowest and highest codes seen hold the overrange and are dropped, and a run with fewer than 16 hits a code on average over the rest fails. The INL is the running sum of the DNL, taken against the end-point line through the lower edge of the first counted code and the upper edge of the last. `python3 -m measure.histogram FILE` prints `dnl_lsb` and `inl_lsb` as the largest magnitudes.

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

The figures below come from `signoff sim signoff/mikrosar.toml BENCH --corner tt --samples 0` and from Icarus runs of the testbench through the runner's commands, all on 2026-12-25. They are figures of the model and of the logic, with no transistor corner behind them, and the example file is the hand-written one, not a characterisation.

The results are given in the following table.

| Figure | Value | Run |
|---|---|---|
| sequencer_bench failures, checked | 0, 1220 | signoff sim, sequencer_bench, 1.7 CPU s |
| sequencer_reset unknown_outputs, checked | 0, 126821 output bits | signoff sim, sequencer_reset, 1.3 CPU s |
| sequencer_bench failures with the planted fault | 11879 | same command on a patched copy |
| SNDR, +ideal, 0.4995 V peak, 4096 conversions, bin 1993 | 61.99 dB | run_sine, 2.6 CPU s |
| SNDR, example file with noise, same tone | 60.02 dB | run_sine, 3.0 CPU s |
| DNL and INL, example file with noise, 20000-conversion ramp over +/-0.52 V | 0.41 LSB, 0.34 LSB | run_ramp, 8.7 CPU s |

## 7 Simulator limits

Icarus Verilog 13 shows three faults that the code works around. $isunknown of a concatenation gives wrong answers that depend on its width, so the benches test unknown bits by reduction XOR or bit by bit. Some comparisons of a byte with a one-letter string literal are misread, so the file readers compare ASCII codes. A case statement on a string and unpacked array parameters are not supported. Verilator's $sscanf returns -1 when a trailing conversion finds nothing, so the file readers count words themselves.
