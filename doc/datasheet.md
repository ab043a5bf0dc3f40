# mikrosar datasheet

mikrosar is a 10-bit, 5 MS/s fully differential successive-approximation ADC for the I/Q baseband of a low-power radio receiver, in IHP SG13G2 on sg13_lv devices. The input is sampled on the top plates of two cap_cmim arrays through transmission gates. A double-tail dynamic comparator takes 11 decisions a conversion, and a SystemVerilog sequencer switches one group of bottom plates per decision from the 0.5 V reference to ground. One decision is redundant, so a wrong early decision is corrected by the later ones. The nominal full scale is 1.0 V peak-to-peak differential at a 0.75 V common mode, so one nominal LSB is 0.98 mV, and a conversion takes 14 cycles of a 70 MHz clock.

The comparator's first stage carries cross-coupled pMOS control transistors and nMOS switching transistors under its input pair. The node that discharges faster pulls its twin back to the supply, and the first stage then stops drawing current. A second-stage latch reset to ground, an NOR SR output latch and inverter clock buffers follow it. The comparator with its latch and buffers is the drawn core of the converter.

No block has feedback or a bias circuit, and no block draws static current, so no stability or start-up rows apply.

## 1 Block diagram

The signal path is shown below. Kit standard cells (sg13g2_stdcell) sit at every boundary between the sequencer and the analog blocks, so each analog input is driven by a real CMOS edge and the comparator output sees a real gate load.

```
               vref (0.5 V)                      vdd
                  |                               |
 inp --[sampler]--+--top_p--[dac_array]--[dac_driver x10]
                  |                                      [comparator] outp --> cmp
                  +-----------------------------------> inp          outn
 inn --[sampler]--+--top_n--[dac_array]--[dac_driver x10]              ^
                  |                                                    | comp_clk
                  +-----------------------------------> inn            |
        ^ sample              ^ dac_p[9:0], dac_n[9:0]                 |
        |                     |                                        |
 clk, rst_n ------------> [sar_sequencer] ------------------------------+--> code[9:0], valid
```

The blocks are listed in the following table.

| Block | Source | Content |
|---|---|---|
| comparator | cells/comparator.sp, drawn by layout/comparator.py | clock buffers, double-tail first stage with control and switching pairs, second-stage latch, NOR SR latch |
| sampler | cells/sampler.sp | transmission gate whose bodies follow the input while tracking, with an always-off replica from the other side's input |
| dac_array | cells/dac_array.sp, written by cells/dac_array.py | 512 cap_cmim units of 1.6 um square (4.10 fF) in groups of 240, 128, 64, 32, 16, 16, 8, 4, 2 and 1 units and one dummy, about 2.10 pF a side |
| dac_driver | cells/dac_driver.sp | inverter supplied from vref, one finger per four units of its group |
| mikrosar | cells/mikrosar.sp | the converter top, with the sequencer in d_cosim and its routed output delays (cells/sequencer_timing.sp) |
| sar_sequencer | rtl/sar_sequencer.sv | cycle counter, decision register, code adder and comparator clock gate |
| mikrosar_model | model/mikrosar_model.sv | real-number model with the sequencer inside (doc/model.md) |

## 2 Pins

The converter's pins are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| inp, inn | analog input | differential input at 0.75 V common mode, through the sampler. Nominal full scale 1.0 V peak-to-peak differential. The codes end inside it at every corner, at the own range of section 5 (+/-463 to +/-480 mV at the four locked corners, sign-off run, schematic with the extracted comparator), so an input between the own range and +/-500 mV converts to code 0 or 1023 |
| clk | input | conversion clock, 70 MHz, 14 cycles a conversion |
| rst_n | input | reset, active low, forces tracking with every driver low and parks the cycle counter in cycle 0 |
| code[9:0] | output | offset-binary code, 512 at zero input, 1023 the most positive |
| valid | output | high for one cycle when a new code is out |
| vdd | supply | analog supply, 1.08 to 1.32 V |
| vref | supply | reference, 0.5 V, source impedance 10 ohm in the benches |
| vddd | supply | supply of the sequencer's boundary cells, tied to vdd in the benches |
| vss | ground | |

## 3 Operating conditions

The converter is specified over the conditions in the following table. The sign-off corners take the ends of each range.

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| vdd | 1.08 V | 1.2 V | 1.32 V |
| Junction temperature | -40 C | 27 C | 125 C |
| vref | | 0.5 V | |
| Clock | | 70 MHz | |
| Sample rate | | 5 MS/s | |
| Input common mode at sampling | | 0.75 V | |

The four locked corners and the project's own are listed in the following table.

| Corner | Devices | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_hot | slow | 1.08 V | 125 C | worst case |
| ss_cold | slow | 1.08 V | -40 C | worst case |
| ff_cold | fast | 1.32 V | -40 C | best case |
| ff_hot_low (own) | fast | 1.08 V | 125 C | best case |

## 4 Conversion cycle

The clock period is 14.29 ns and a conversion takes 14 cycles. Every sequencer flip-flop uses the rising edge of clk. The comparator evaluates while clk is low and resets while clk is high, so decision k is taken on the falling edge of cycle 3 + k and captured on the next rising edge. The cycle is given in the following table.

| Cycles | sample | Comparator | Bottom plates |
|---|---|---|---|
| 0, 1, 2 | high, tracking for 42.9 ns | reset | all at vref |
| rising edge of 3 | falls, the sampling instant | reset | held |
| 3 to 13 | low | decision k = 0 to 10 on the falling edge of cycle 3 + k | after decision k (k up to 9) group k + 1 of the switching order switches to ground on the side whose top plate was higher |
| rising edge of 0 | rises | decision 10 captured | code and valid updated, every plate returns to vref |

The groups switch in the order 240, 128, 64, 32, 16, 16, 8, 4, 2 and 1 units (bit lines b9 to b0), 511 units in all, and one dummy unit is tied to vref. One unit switched on one side moves the differential input by one LSB. With d_k = 1 when decision k found the positive plate higher, the code is

    code = 2 (240 d0 + 128 d1 + 64 d2 + 32 d3 + 16 d4 + 16 d5 + 8 d6 + 4 d7 + 2 d8 + d9) + d10

which runs from 0 to 1023 and gives the same codes as a binary 10-bit converter for an ideal array. The sum never exceeds 511, so d10 is the code's LSB with no carry. The sequencer adds the weights in one cycle between the capture of decision 10 and the code register.

The binary MSB of 256 units is wired as the groups of 240 and 16 units, and the 16 switches again after the 16-unit group, so the later groups can undo a wrong early decision. The correction range of each decision is given in the following table.

| Decision | Group switched after it (units) | Corrected when wrong for a residue within |
|---|---|---|
| 0 | 240 | 31.5 LSB of its threshold |
| 1 to 4 | 128, 64, 32, 16 | 15.5 LSB of its threshold |
| 5 to 10 | 16, 8, 4, 2, 1, none | no correction |

Decision 0 is taken on the sampled input at 0.75 V common mode and decisions 5 to 10 between 0.516 and 0.5 V, so the comparator's offset at 0.75 V moves only the threshold of decision 0, which the redundancy absorbs, and the converter's offset is that of the later decisions. Errors that the first decisions alone see, such as a step still settling or kickback, are absorbed in the same way.

The first decision is made on the sampled input without switching, so the top plates' common mode starts at 0.75 V and falls to 0.5 V by the last decision whatever the code. An input beyond the own range (section 5) gives code 0 or 1023, and the next conversion is unaffected. The comparator clock is comp_clk = ~clk & enable, and enable moves only while clk is high, so the gate cannot pass a glitch. The routed netlist keeps it a plain gate, and the flow holds its enable input to the high phase of clk with a setup and a hold check on the gate (section 10). Reset parks the cycle counter in cycle 0, so release never starts with the capture of a decision.

## 5 Electrical characteristics

Every figure in this section comes from one whole run of `bash .ci/run` on a clean clone of main on 2026-12-26 (commit ccf7532, with the machine's usual Python 3.11 and an empty HOME, referred to below as the sign-off run), which ran `signoff run` on both configurations. The comparator was simulated from its extracted layout (capacitance only) and every other block from its schematic, with the sequencer in Verilator through d_cosim and the routed slow-corner output delays in its bridges. signoff's own tables label every row of the converter's configuration "schematic" (listed in section 13). Model figures come from the real-number model in Icarus, fed by block characterisations that the same run made at that corner and mismatch sample. Mismatch rows use the kit's mismatch models with signoff's fixed seeds.

The rows of the specification are given in the following table. Where a row has mismatch samples, the worst sample is given.

| Parameter | Condition | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Comparator delay | 1 mV at 0.5 V common mode | at most 2.5 ns (1.2 ns stretch at tt) | 1.357 ns | 1.930 ns | 1.995 ns | no row | extracted |
| Comparator offset sigma | extracted cell, 20 fixed samples, 0.5 V / 0.75 V; the specification names schematic mismatch, and larger sample sets read higher, close to 5 mV at ff_hot_low and 0.75 V | at most 5 mV | 1.75 / 2.14 mV | 1.81 / 2.85 mV | 1.69 / 2.36 mV | 1.77 / 1.94 mV | extracted |
| INL of eight DC codes | best-fit line, nominal devices | at most 1 LSB | 0.43 LSB | no row | no row | no row | schematic, extracted comparator |
| INL of eight DC codes | best-fit line, 5 samples | at most 3 LSB | 0.55 LSB | 0.45 LSB | 0.57 LSB | 0.69 LSB | schematic, extracted comparator |
| Offset, untrimmed | 5 samples | reported | -5.3 to +3.0 LSB | -5.3 to +2.3 LSB | -5.1 to +2.9 LSB | -4.8 to +3.3 LSB | schematic, extracted comparator |
| Gain error, untrimmed | 5 samples | at most 7 % (own row) | 5.79 to 5.85 % | 4.97 to 4.98 % | 4.94 to 4.97 % | 6.70 to 6.81 % | schematic, extracted comparator |
| Own range, input at code 0 | best-fit line, 5 samples | reported | -474.3 to -466.6 mV | -477.5 to -470.5 mV | -478.1 to -470.6 mV | -470.7 to -463.3 mV | schematic, extracted comparator |
| Own range, input at code 1023 | best-fit line, 5 samples | reported | +468.8 to +476.3 mV | +473.3 to +480.2 mV | +472.7 to +480.2 mV | +464.7 to +471.9 mV | schematic, extracted comparator |
| Analog power | 5 MS/s, vdd, vref and vddd | at most 120 uW | 51.1 uW | | | | schematic, extracted comparator |
| SNDR | -0.5 dBFS of the own range, 2.433 MHz, 5 samples | at least 56 dB (58 dB stretch) | 59.26 dB | 58.79 dB | 59.01 dB | 59.63 dB | model |
| Model against transistors | eight DC codes, nominal devices, noise off | at most 1 LSB | 1 LSB | 1 LSB | 1 LSB | 1 LSB | model and schematic |

The analog power at 1.2 V and 27 C splits into 31.9 uW from vdd and vref and 19.2 uW from vddd, which feeds only the kit cells at the sequencer's boundary that charge the gates of the 20 DAC drivers, the comparator clock and the samplers. The other corners were not held to a power row (41.2 to 41.5 uW at ss_hot, 38.2 to 38.5 uW at ss_cold and 66.0 to 67.1 uW at ff_cold, samples 1 to 5).

The INL row at every corner is met in all 20 runs. The own range is the input at which the best-fit line reaches code 0 and code 1023. It lies between +/-463 and +/-480 mV at the four locked corners in every sample, and the model's end transitions at ff_hot_low lie within +/-472 mV (section 9), so the codes end inside the nominal +/-500 mV at every corner. At ff_cold the outer inputs of +/-0.448 V convert to codes 17 to 25 and 996 to 1004, at least 17 codes inside the ends, which leaves room for the comparator's offset. The gain error is the top-plate parasitic (3.6 to 4.5 % from the MSB step on the plate, in the model's characterisation of mismatch sample 1) and the sampler's charge-injection pedestal (0.9 to 2.0 % of gain, sampler row). The parasitic exceeds the 4 % share that the error budget gives it at tt (4.0 %) and at ff_cold (4.5 %), since the comparator's input, widened for noise, adds about 10 fF to each plate (section 6), and the sum stays within the 7 % of the project's own row. The array's unit, its drivers and the sampler's gate were chosen for the gain error in three recorded attempts (doc/range_attempts.md), and the comparator's input pair against it in the sizing of doc/comparator_attempts.md, section 5.5. The converter's offset is that of the later decisions, taken near 0.5 V common mode, because decision 0's error is corrected (section 4).

The SNDR rows take a coherent 2.433 MHz tone at -0.5 dBFS of each run's own range, which the model bench finds first (doc/model.md). A sine at -0.5 dBFS of the nominal 1.0 V peak-to-peak, 472 mV peak, reaches beyond the own range at ff_cold in every sample (code 1023 at +464.7 to +471.9 mV, schematic with the extracted comparator) and beyond the model's highest code transition at ff_hot_low (+467.8 to +471.1 mV, model, section 9), so it clips at ff_cold and at ff_hot_low, and at ff_cold it fails the 56 dB row. The SNDR rows hold for a tone at -0.5 dBFS of the own range, not of the nominal full scale.

The project's own rows are given in the following table (same run).

| Parameter | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Top-plate error 6 ns after each group's step | at most 0.25 LSB | 0.0030 LSB | 0.0027 LSB | 0.0074 LSB | 0.0020 LSB | schematic |
| Top-plate error after three tracking cycles, from 511 units grounded | at most 0.25 LSB | 0.0060 LSB | 0.0004 LSB | 0.0009 LSB | 0.0231 LSB | schematic |
| Code jump at decision 5's thresholds | at most 1 LSB | 0.363 LSB | 0.030 LSB | 0.030 LSB | 0.259 LSB | schematic, extracted comparator |
| Gain error, untrimmed, 5 samples | at most 7 % | 5.85 % | 4.98 % | 4.97 % | 6.81 % | schematic, extracted comparator |
| Sampler THD, held samples, full-scale 2.42 MHz | at most -66 dBc | -71.0 dBc | -71.4 dBc | -71.1 dBc | -74.7 dBc | schematic, extracted comparator as load |
| Sampler THD, held samples, 5 samples | at most -66 dBc | no row | -70.8 dBc | no row | no row | schematic, extracted comparator as load |
| Comparator delay, drawn cell alone | at most 2.1 ns | 1.355 ns (1.2 ns stretch, missed) | 1.927 ns | 1.993 ns | no row | extracted |
| Comparator no slower than its twin | at least 0 ns | no row | -0.016 ns, missed | -0.128 ns, missed | no row | extracted, twin drawn by the same script |
| Offset shift sigma, 0.75 V less 0.5 V, 20 samples | at most 1 mV | 0.99 mV | 1.72 mV, missed | 1.40 mV, missed | 0.89 mV | extracted |
| Model DNL, slow ramp, 5 samples | at most 1 LSB | 0.35 to 0.60 LSB | 0.45 to 0.80 LSB | 0.35 to 0.55 LSB | 0.30 to 0.50 LSB | model |
| Model codes never hit, slow ramp, 5 samples | none | 0 | 0 | 0 | 0 | model |
| Model INL, slow ramp, 5 samples (reported) | none | 0.46 to 0.80 LSB | 0.57 to 0.86 LSB | 0.34 to 0.59 LSB | 0.35 to 0.76 LSB | model |

The drawn cell's delay row is judged by signoff/comparator.toml on the comparator alone, and the comparator's other rows by signoff/mikrosar.toml in the converter's configuration. Three own rows are not in the table above. The offset sigma at ff_hot_low (ff, 1.08 V, 125 C) reads 1.87 mV at 0.5 V and 2.95 mV at 0.75 V, within 5 mV, for the extracted cell over the 20 fixed samples, while the specification names schematic mismatch. One set of 20 draws serves every corner and both common modes, so all ten offset figures read low or high together, and larger sample sets read higher, close to the 5 mV row at ff_hot_low and 0.75 V. The row is met there with well under the 2 mV of margin that the 20 samples show. The model's SNDR there is 58.43 to 58.66 dB over 5 samples, within its 56 dB row. The model's SNDR on nominal devices at tt, the row that the planted sampler fault aims at, is 59.60 dB.

The code jump is the step in the codes where decision 5 goes high, beyond one straight line fitted through four DC codes on each side of its thresholds at +/-32 codes. Decision 5 is the first decision with no redundancy behind it, so a plate error there opens or closes codes. A copy of the design with one of b4's 16 units tied to vref read 2.01 LSB at tt (with the comparator of commit 9bc77a6). The offset shift still misses its row at the slow corners, but it no longer opens or closes codes: decision 0 sees the offset at 0.75 V and the redundancy corrects it, so the model's DNL stays within 0.80 LSB at the four locked corners with no missing code, where it reached 3.75 LSB at codes 511 and 512 before the redundant conversion (doc/design_review.rst, findings 17 and 24). The transistor run across decision 0's threshold (section 8) shows the same.

## 6 Comparator

The comparator is a double-tail dynamic comparator. Its first stage adds cross-coupled pMOS control transistors and nMOS switching transistors under the input pair, so the node that discharges faster pulls its twin back to the supply and the first stage stops drawing current. A second-stage latch reset to ground, a NOR SR latch and inverter clock buffers follow it. It evaluates while its clk port is high, and outp is high when inp is above inn. The input pair is 21/0.25 um, the first tail 2/0.13 um and the switching pair 16/0.2 um, sized on the extracted layout for the noise (doc/comparator_attempts.md, section 5).

The comparator's figures at each corner are given in the following table (sign-off run, extracted). The delay past the offset and the noise come from the model's characterisation of the five mismatch samples, and the energy from the twin bench.

| Corner | Delay at 1 mV, nominal (ns) | Delay at 1 mV past the offset, 5 samples (ns) | Input-referred noise at 0.75 / 0.5 V, estimate (uV rms) | Energy a decision (fJ) |
|---|---|---|---|---|
| tt | 1.357 | 1.36 to 1.43 | 180 to 183 / 152 to 153 | not run |
| ss_hot | 1.930 | 1.94 to 2.06 | 229 to 243 / 190 to 191 | 422.6 |
| ss_cold | 1.995 | 2.02 to 2.18 | 149 to 152 / 117 to 118 | 391.8 |
| ff_cold | 1.139 (layout run at 38538dd) | 1.14 to 1.21 | 151 to 160 / 125 to 129 | not run |
| ff_hot_low | not run | 1.36 to 1.41 | 272 to 287 / 218 to 220 | not run |

The noise is an estimate from .noise of the first stage over its integration time, because ngspice gives no device noise in a transient. The first stage is held at the operating point it passes halfway through the integration of a 1 mV decision, and its input-referred density is integrated from 1 kHz to 1/(2 T_int), with T_int taken from the delay run at that common mode. The estimate at 0.75 V is the larger because the first stage integrates for a shorter time there, and the model takes both and interpolates between them like the offset. At 0.5 V, where decisions 5 to 10 are taken, it is within the 200 uV that the sizing aimed at for the stretch SNDR at every locked corner, and at 0.75 V it exceeds 200 uV at ss_hot and ff_hot_low. Before the redrawing and the resizing it read 285 to 290 uV at ss_hot and 0.5 V. The delay at 1 mV past each sample's own offset reaches 2.18 ns at ss_cold, within 2.5 ns in every sample. The delay row is held with nominal devices, as the specification sets it.

The input capacitance of one input in reset is 25.1 to 27.3 fF at tt, ss_hot and ss_cold and 0.5 and 0.75 V common mode, against 15.4 to 16.2 fF for the extracted cell of commit 9bc77a6 (AC at 10 MHz with the other input held, on the extracted cells of the sign-off run's comparator configuration and of 9bc77a6, by hand, 2026-12-26). The wider input pair also takes more charge from the top plates at each decision. The model's kickback term reads 0.45 to 0.66 % of the leading plate's fall at the locked corners and 0.62 to 0.79 % for the other plate, against 0.07 to 0.12 % and 0.11 to 0.15 % with the input pair of 8/0.5 um (section 9). The model carries it and its SNDR rows judge it.

The comparator is slower than its conventional twin, the same cell drawn by the same script without the control pair and the switching transistors and extracted in the same way (1.930 against 1.914 ns at ss_hot, 1.995 against 1.867 ns at ss_cold), and takes 422.6 against 310.5 fJ a decision at ss_hot. Before the redrawing it trailed by 0.13 and 0.17 ns. Sizes of the control and switching pairs that make it faster than the twin move its offset at 0.75 V to the 5 mV row or past it (doc/comparator_attempts.md). Its delay against input at three corners is plotted below (doc/comparator_delay.png).

![Comparator delay against input](comparator_delay.png)

## 7 Sampler

Each side samples through a transmission gate whose bodies follow the input while tracking and return to the rails in hold, the pMOS n-well directly and the nMOS in the kit's isolated p-well. The nMOS is 5.2/0.55 um and the pMOS 16/0.3 um, each in two fingers with the top plate on the shared inner drain, so that the gate carries little channel charge for its conductance and the plate sees half a drain junction (doc/range_attempts.md). An always-off replica from the other side's input sits on each top plate, so hold leakage and clock feedthrough appear on both plates alike.

The sampler's figures at each corner are given in the following table. THD, pedestal gain and plate load come from the sampler rows of the sign-off run (nominal devices, three tracking cycles, extracted comparator as load), and the tracking delay, the held error and the droop from the model's characterisation of mismatch sample 1 in the same run.

| Corner | THD, held samples (dBc) | Pedestal gain, sampler bench (%) | Plate load (fF) | Tracking delay at 0.75 V (ps) | Pedestal at 0.75 V (mV) | Droop over 140 ns at 0.5 / 0.75 / 1.0 V (LSB) |
|---|---|---|---|---|---|---|
| tt | -71.0 | 1.43 | 24.6 | 1171 | 5.2 | +0.16 / -0.05 / +0.05 |
| ss_hot | -71.4 (-71.6 to -70.8 over 5 samples) | 0.97 | 25.5 | 1728 | 4.8 | +0.33 / +0.03 / -0.05 |
| ss_cold | -71.1 | 0.90 | 25.2 | 1689 | 4.5 | +0.14 / -0.03 / -0.03 |
| ff_cold | -74.7 | 1.96 | 23.8 | 721 | 5.4 | +0.15 / -0.05 / +0.05 |
| ff_hot_low | no row | no row | no row | 1032 | 6.6 | +0.44 / -0.02 / -0.13 |

The THD over the corners is plotted below (doc/sampler_thd.png). The plate load is that of one sampler in hold, its signal gate and its replica, 1.2 % of the array. The gate misses its -66 dBc line at fs, 1.08 V and -40 C (-63.5 dBc, doc/crossings.md), listed in section 13, because the balance of its two devices there trades against ss_hot (doc/range_attempts.md). At ff, 1.08 V and 125 C its hold droop is largest. The droop at 0.5 V a side is larger than in the earlier sign-off run at commit 9bc77a6 (+0.33 against +0.18 LSB at ss_hot). The comparator, which clocks in every period of the plates deck, is the only part of that deck that changed, and its kickback grew in the same run (section 6). With the plate held still, a hand run with DC inputs read 1.7 LSB at 1.0 V over 140 ns (doc/sampler_attempts.md), with the earlier gate on the 1.11 pF array, and the plates deck, whose levels reach 0.99 V a side, fits the 0.13 LSB above for the kept gate; the two were not reconciled. In a conversion the higher plate steps below its input one period after sampling and then rises at about the rate at which the other plate rises through its replica. From the plates deck's frames stepped that way with the comparator deciding, the droop of top_p less top_n by decision 10 is -0.011 to -0.015 LSB with 1.0 V a side and +0.067 to +0.072 LSB with 0.965 V (sign-off run, ff_hot_low, samples 1 to 5), against -0.44 to -0.47 LSB for the still rate over the whole conversion at 0.965 V (same runs). The model carries it, and its SNDR row at that corner judges it (section 9).

![Sampler THD over the corners](sampler_thd.png)

## 8 Converter on transistors

The eight DC inputs of the converter bench lie at ±0.064, ±0.192, ±0.320 and ±0.448 V differential, alternating in sign so that each conversion tracks from a far-off input. Their codes at tt against the best-fit line are plotted below (doc/converter_codes.png, sign-off run, nominal devices).

![Eight codes against the best-fit line](converter_codes.png)

Outside CI, `make midscale` converts 21 DC inputs 0.4 LSB apart, from 4 LSB below to 4 LSB above each mismatch sample's own threshold of decision 0, which the same deck first finds by bisection, at ss_hot and ss_cold with 5 samples (doc/converter_midscale.md, `make midscale` on a clean clone of commit ccf7532, 2026-12-26, schematic with the extracted comparator). Two full-scale conversions come first and are not judged, so that every code bit has toggled before a code is read (doc/failures/midscale_stale_codes.md). The step is at most half the converter's own LSB, and the post fails on any missing code. The thresholds lay between -0.65 and +5.95 LSB, and all ten samples gave every code in order, with no step above 1 code and no code taking more than three inputs. The run took 96.8 CPU minutes.

## 9 Model

The real-number model (model/mikrosar_model.sv, doc/model.md) serves the radio's chip simulations. It has the converter's ports, with the input as real values, and runs the sequencer of rtl/sar_sequencer.sv unchanged inside a behavioural front end. Its parameters come from three characterisation decks (benches/characterise_comparator.sp, characterise_noise.sp and characterise_plates.sp) that the `model` and `model_agreement` benches run at the corner and mismatch sample of each run, through the same header and netlist as every other bench, so the extracted comparator and the sample's mismatch reach them. The model steps the ten groups by the steps measured on the plates, takes 11 decisions, and drops a decision that the comparator has not made by the sequencer's capture edge. Each held plate droops at its still rate until its side's first step and at its stepped rate from then on. The comparator's clock is taken to arrive after clk falls by the routed comp_clk delay, 0.416 ns from the slow corner at every corner, plus its buffer's delay, which is 0.089 to 0.094 ns at ff_hot_low and 0.127 to 0.133 ns at ss_hot (sign-off run).

The model's parameters and figures at each corner are given in the following table, as the range over the five mismatch samples of the sign-off run.

| Parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot_low |
|---|---|---|---|---|---|
| Lowest code transition (mV differential) | -474.1 to -471.7 | -477.7 to -475.0 | -477.9 to -475.8 | -469.8 to -467.6 | -471.9 to -468.4 |
| Highest code transition (mV differential) | +470.9 to +473.3 | +474.2 to +477.0 | +474.6 to +476.8 | +466.7 to +469.0 | +467.8 to +471.1 |
| Gain error from the end transitions (%) | 5.59 to 5.62 | 4.82 to 4.84 | 4.76 to 4.78 | 6.55 to 6.58 | 6.21 to 6.23 |
| Comparator offset at 0.75 V (mV) | -3.11 to +1.47 | -4.47 to +2.05 | -3.15 to +1.31 | -2.52 to +1.39 | -4.98 to +2.60 |
| Comparator offset at 0.5 V (mV) | -1.54 to +0.80 | -1.78 to +0.96 | -1.66 to +0.53 | -1.54 to +0.72 | -1.90 to +1.39 |
| Comparator noise at 0.75 / 0.5 V, estimate (uV rms) | 180 to 183 / 152 to 153 | 229 to 243 / 190 to 191 | 149 to 152 / 117 to 118 | 151 to 160 / 125 to 129 | 272 to 287 / 218 to 220 |
| Sampled kT/C a side (uV rms) | 43.6 | 48.1 | 36.8 | 40.3 | 52.6 |
| Pedestal gain, p side (%) | 1.54 to 1.57 | 1.06 to 1.09 | 0.91 to 0.93 | 2.02 to 2.05 | 1.65 to 1.69 |
| Tracking delay at 0.75 V (ps) | 1171 to 1177 | 1728 to 1743 | 1689 to 1704 | 721 to 724 | 1032 to 1043 |
| Kickback, higher plate / other plate, p side (% of the fall) | 0.58 to 0.59 / 0.71 to 0.72 | 0.45 / 0.62 | 0.49 / 0.63 to 0.64 | 0.66 / 0.78 to 0.79 | 0.55 to 0.56 / 0.71 |
| Droop rate after the first step, p side (mV/us) | +0.48 to +0.56 | +1.19 to +1.27 | +0.25 to +0.32 | +0.42 to +0.50 | +2.72 to +2.78 |
| Droop by decision 10 at 1.0 / 0.965 V a side (LSB) | -0.004 to +0.008 / +0.031 to +0.042 | -0.159 to -0.147 / -0.083 to -0.072 | -0.088 to -0.072 / -0.044 to -0.032 | -0.007 to +0.004 / +0.026 to +0.037 | -0.015 to -0.011 / +0.067 to +0.072 |
| Comparator clock buffer delay (ns) | 0.089 to 0.093 | 0.127 to 0.133 | 0.130 to 0.137 | 0.068 to 0.070 | 0.089 to 0.094 |
| SNDR (dB) | 59.26 to 59.56 | 58.79 to 59.17 | 59.01 to 59.62 | 59.63 to 60.20 | 58.43 to 58.66 |
| THD (dBc) | -72.1 to -67.9 | -73.0 to -71.5 | -68.2 to -65.8 | -76.2 to -69.1 | -73.9 to -69.3 |
| DNL, code density (LSB) | 0.35 to 0.60 | 0.45 to 0.80 | 0.35 to 0.55 | 0.30 to 0.50 | 0.40 to 0.75 |
| INL, code density (LSB) | 0.46 to 0.80 | 0.57 to 0.86 | 0.34 to 0.59 | 0.35 to 0.76 | 0.51 to 0.78 |

The worst SNDR of the locked corners, 58.79 dB, is at ss_hot in sample 1, and the worst of all, 58.43 dB, at ff_hot_low in sample 2, where the comparator's noise estimate is highest. Both are above the figures before the comparator was redrawn and resized (57.61 and 56.63 dB at commit 9bc77a6), because its noise estimate fell by about a third, although its kickback grew (section 6). The comparator's clock reaches it 0.416 ns (routed, slow corner) plus the buffer delay above after clk falls. That run's spectrum and its DNL and INL over all codes are plotted below (doc/model_spectrum.png and doc/model_linearity.png). No code is missing in any of the 25 runs. The DNL of 7 of the 25 runs, sample 5 at every corner among them, is worst at decision 0's threshold near mid-scale (codes 510 to 513, 0.45 to 0.80 LSB), where the run at commit 9bc77a6 had no peak. The comparator's kickback takes more of the fall from the plate that did not step than from the one that did (0.62 against 0.45 % at ss_hot), so the two sides of decision 0's threshold, which step opposite plates, carry residues about 0.8 mV apart. The ramp of ss_hot sample 5 with noise off read 0.70 LSB at code 510 with the measured coefficients and 0.15 LSB at worst with the two set equal (model run by hand on that run's parameter file, doc/failures/model_dnl_kickback.md).

![Model spectrum at the worst corner](model_spectrum.png)

![Model DNL and INL at the worst corner](model_linearity.png)

The model agrees with the transistor converter within 1 LSB at each corner, with nominal devices and noise off, but with no margin. At every corner two to four of the eight inputs differ by 1 LSB, each with the model's code nearer mid-scale. The codes are given in the following table (model_agreement bench, sign-off run).

| Input (V) | tt, transistors / model | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| +0.064 | 581 / 581 | 580 / 580 | 580 / 580 | 581 / 581 |
| -0.448 | 26 / 27 | 30 / 30 | 30 / 31 | 22 / 23 |
| +0.320 | 858 / 858 | 856 / 855 | 855 / 855 | 861 / 861 |
| -0.192 | 303 / 304 | 305 / 305 | 305 / 306 | 302 / 302 |
| +0.448 | 997 / 996 | 993 / 992 | 993 / 992 | 1001 / 1000 |
| -0.064 | 442 / 442 | 443 / 443 | 443 / 443 | 442 / 442 |
| +0.192 | 720 / 719 | 718 / 718 | 718 / 718 | 721 / 721 |
| -0.320 | 165 / 165 | 167 / 168 | 168 / 168 | 162 / 162 |

The agreement needed a kickback term. In reset the comparator's input-pair sources follow the higher top plate but cannot follow it down, so every fall of the higher plate costs both plates charge at the next evaluation (doc/failures/model_kickback.md, doc/model_attempts.md).

## 10 Sequencer

The sequencer (rtl/sar_sequencer.sv) counts 14 cycles, holds the decisions in dac_p and dac_n, which drive the bottom plates, adds the group weights into the code and gates the comparator clock. It is run in the converter bench through d_cosim and Verilator, in its self-checking bench and its reset test in Icarus, and through the kit's stock OpenROAD flow on sg13g2_stdcell (flow/run.py). The cosim wrapper (rtl/sar_cosim.sv) packs the outputs into two vectors of 11 and 22 bits, because the shim that ngspice's vlnggen builds reads an output bit with a 32-bit shift and cannot read bit 32 of a wider vector (doc/failures/cosim_wide_vector.md).

The sequencer's rows are given in the following table (sign-off run).

| Row | Limit | Figure | Source |
|---|---|---|---|
| Self-checking bench around the model | no failure | 0 failures | logic, Icarus |
| Conversions checked by the bench | at least 1024 | 1315 | logic, Icarus |
| Unknown outputs after reset | none | 0 of 142725 output bits | logic, Icarus |
| Clock period timed by the flow | at most 14.29 ns | 14.29 ns | routed netlist |
| Worst setup slack, slow and fast, 5 % derate | at least 0 | 0.596 ns (slow), 0.913 ns (fast) | routed netlist |
| Worst hold slack, slow and fast, 5 % derate | at least 0 | 0.402 ns (slow), 0.169 ns (fast) | routed netlist |
| Router violations | none | 0 | routed layout |

The self-checking bench converts two ramps, 420 seeded random levels and 94 edge cases through the model with every error off, and checks each code against the ideal quantisation and against the code that the captured decisions give, one plate step per decision on the decided side, valid once every 14 cycles, 11 comparator clocks a conversion and the reset state. With every error off the comparator never makes the wrong decisions that the redundancy corrects, so the bench follows the residue itself and forces the model's comparator output wrong after it has decided. Decision 0 is forced wrong within 31.5 LSB of its threshold and decisions 1 to 4 within 15.5 LSB, at both ends of each window and at seeded points inside it, and each must still give the ideal code: 34, 36, 77, 147 and 273 conversions were forced at decisions 0 to 4 in the sign-off run, with no failure. One forced miss at decision 5 must change the code and is counted as the expected miss that it is (expected_misses = 1). The reset test starts eight copies of the sequencer from unknown flip-flops and releases reset at eight phases of clk.

The flow's constraints (flow/constraint.sdc) require every dac output and sample to reach its pin 6 ns before comp_clk rises, so the drivers keep 6 ns to settle, and time cmp from the rising edge of comp_clk with 2.42 ns, the extracted delay of the first drawing, which the redrawn comparator's 1.995 ns keeps as margin. The code adder lies between the decision register and the code register and has 12.60 ns of setup slack at the slow corner and 13.58 ns at the fast. The comparator clock stays a plain gate in the routed netlist. Its enable input is held to the high phase of clk by a setup and a hold check on the gate, with 6.54 and 0.46 ns of slack at slow and 6.89 and 0.19 ns at fast (sign-off run). The routed slow-corner clock-to-output delays are written by `make flow` into cells/sequencer_timing.sp, which the converter includes.

## 11 Layout

The comparator with its latch and clock buffers is drawn by layout/comparator.py from the kit's PCells and measures 18.40 um by 54.14 um (996.18 um2). Its right half is the mirror image of its left half with p and n exchanged, the first stage, the second stage, the SR latch and the clock buffers stand in rows of their own, the input, switching and control pairs are drawn ABBA BAAB, the reset and latch pairs as cross-coupled quads over two rows, and the nets of each pair run on tracks twisted at the centre line (doc/layout.md). The same script draws the conventional twin without the control and switching pairs (17.00 um by 48.74 um). signoff/comparator.toml holds both to zero DRC errors and an LVS match, and the comparator to the drawn cell's own delay row, at most 2.1 ns at ss_hot and ss_cold (1.927 and 1.993 ns in the sign-off run: PASS). The project's own script (layout/kit_rules.py, `make rules`) measures LU.b and the wide-metal spacing rules on both cells and finds no violation. No extracted device has a junction larger than one diffusion of its drawn finger, because the kickback neutralisers' drains now lie on nodes of their own (doc/failures/comparator_neutraliser_junction.md). The wiring on each first-stage node is 16.53 fF, on each latch node 8.92 fF and on each source node 7.1 fF, against aims of 6, 5 and 3 fF, and is listed in section 13. The samplers, arrays and drivers are not drawn, and carry estimated wire loads.

![Comparator layout](comparator_layout.png)

## 12 Verification

The sign-off run judged every row above at the four locked corners and at ff_hot_low, and each planted fault below was applied to a copy of the project and rerun on its row. The faults are listed in the following table.

| Fault | Slip | Caught by (sign-off run) |
|---|---|---|
| tests/faults/comparator_tail_length.patch | first-stage tail drawn long, in schematic and layout | comparator_delay, 4.03 ns at ss_hot |
| tests/faults/comparator_layout_source.patch | an input finger's source on the wrong net in the layout | LVS of signoff/comparator.toml |
| tests/faults/sequencer_late_decision.patch | each decision stored a cycle late | sequencer_bench_failures, 20619 failures |
| tests/faults/sequencer_adder_slip.patch | the adder keeps d0 as the top code bit and sums the other nine bits | sequencer_bench_failures, 68 failures |
| tests/faults/sampler_switch_width.patch | sampler pMOS drawn at 1.6 um instead of 16 um | sndr_nominal, 45.70 dB at tt |

The adder slip gives the ideal code for every conversion without a forced error, so only the forced wrong decisions of section 10 catch it. The sampler-width fault aims at the one-run SNDR row on nominal devices at tt instead of the 20 runs of the SNDR row, which it failed in all 20 (33.4 to 52.5 dB) in the whole run at d18e7cb (2026-12-26), with the earlier gate. A first circuit fault for the SNDR row, the sampler's pMOS n-well left on vdd, lowered the model's SNDR by 0.6 to 2.5 dB on nominal devices and fell below 56 dB in only one of five mismatch samples at ss_hot (`signoff sim` on a patched copy, 2026-12-25, before the kickback term was added). The sampler with both bodies switched tolerates that slip, so the pMOS width slip guards the row instead.

Each block's shortest bench was also run outside CI at the crossings that the operating range allows (slow and cold, fast and hot at 1.08 V, sf and fs at 1.08 V and -40 C, and passives against transistors), with the results in doc/crossings.md. Every delay and settling figure held there, and the sampler missed its line at fs, 1.08 V, -40 C. The comparator's and the settling bench's crossings were rerun with the redrawn comparator. The review of the plan, of the first cut, of the redundant conversion and of the redrawn comparator is kept in doc/design_review.rst, and every design failure met is described under doc/failures/.

The sign-off run took 40 min 25 s of wall time and 280.4 CPU minutes (278.9 user and 1.5 system, from `time`) on 8 cores, over the 35 minutes and 200 CPU minutes that the project allows itself. A second whole run on a clean clone of commit dc10af6, which adds documents only, ended with the same verdicts and a values.csv identical to the sign-off run's in 43 min 17 s and 299.7 CPU minutes (298.0 user and 1.6 system). The design's simulations did not grow: on this machine the converter deck of commit 9bc77a6 at ss_cold on nominal devices took 199 CPU seconds and that of commit ccf7532 201 (`signoff sim` side by side, 2026-12-26), where the same deck of 9bc77a6 had taken 109 CPU seconds on the machine of the earlier sign-off runs, which took 28 min 28 s and 186.9 CPU minutes. One offset bisection run at ss_hot took 18.8 CPU seconds with the extracted comparator of 9bc77a6 and 18.1 with the redrawn one, each on one thread (by hand, 2026-12-26). The rise therefore comes from the machine and not from the design.

## 13 Open items

signoff/pending lists every row that is not met, with its best figure and reason, and CI prints it. The items open after the sign-off run are listed in the following table.

| Item | Best figure | Reason |
|---|---|---|
| Comparator no slower than its twin (own row) | -0.016 ns at ss_hot, -0.128 ns at ss_cold | the control and switching pairs load the first-stage and source nodes, and faster sizes miss the 5 mV offset row at 0.75 V |
| Offset shift sigma (own row) | 1.72 mV at ss_hot, 1.40 mV at ss_cold (met at tt and ff_cold) | the switching pair saturates at 0.75 V; the redundancy keeps it out of the codes |
| Comparator delay at tt (stretch) | 1.357 ns against 1.2 ns | the wiring of the first-stage nodes and the input pair widened for noise |
| Wiring of the drawn comparator's nodes | 16.53, 8.92 and 7.1 fF against 6, 5 and 3 fF | about 0.25 fF for each of the 20 pins on a first-stage node, and the coupling of the twisted tracks |
| Sampler at fs, 1.08 V, -40 C | -63.5 dBc against -66 dBc | the balance of the gate's devices trades it against ss_hot |
| Model DNL peak at decision 0's threshold | 0.80 LSB at code 510 (within the 1 LSB row) | the comparator's kickback differs between the plate that stepped and the other |
| Transistor run across decision 0's threshold | every code present, largest step 1 code | a make target, not a CI row, for CI's time |
| CI's own budget | 40 min 25 s and 280.4 CPU minutes against 35 minutes and 200 (43 min 17 s and 299.7 in a second run) | this machine runs the same decks about 1.8 times as slowly as the machine of the earlier runs |
| signoff's labels | | tool: every row of the converter's configuration is labelled schematic, although the comparator and its twin are extracted |

The SNDR stretch of 58 dB is met at every corner and sample (58.79 dB worst, at ss_hot), where it read 57.61 dB before the comparator was redrawn and resized.
