# mikrosar datasheet

mikrosar is a 10-bit, 5 MS/s fully differential successive-approximation ADC for the I/Q baseband of a low-power radio receiver, in IHP SG13G2 on sg13_lv devices. The input is sampled on the top plates of two cap_cmim arrays through transmission gates. A double-tail dynamic comparator takes 11 decisions a conversion, and a SystemVerilog sequencer switches one group of bottom plates per decision from the 0.5 V reference to ground. One decision is redundant, so a wrong early decision is corrected by the later ones. Full scale is 1.0 V peak-to-peak differential at a 0.75 V common mode, so one LSB is 0.98 mV, and a conversion takes 14 cycles of a 70 MHz clock.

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
| inp, inn | analog input | differential input, 1.0 V peak-to-peak differential at 0.75 V common mode, through the sampler |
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

The first decision is made on the sampled input without switching, so the top plates' common mode starts at 0.75 V and falls to 0.5 V by the last decision whatever the code. An input beyond full scale gives code 0 or 1023, and the next conversion is unaffected. The comparator clock is comp_clk = ~clk & enable, and enable moves only while clk is high, so the gate cannot pass a glitch. The routed netlist keeps it a plain gate, and the flow holds its enable input to the high phase of clk with a setup and a hold check on the gate (section 10). Reset parks the cycle counter in cycle 0, so release never starts with the capture of a decision.

## 5 Electrical characteristics

Every figure in this section comes from one whole run of `bash .ci/run` on a clean clone of main on 2026-12-26 (commit 9bc77a6, with the machine's usual Python 3.11 and an empty HOME, referred to below as the sign-off run), which ran `signoff run` on both configurations. The comparator was simulated from its extracted layout (capacitance only) and every other block from its schematic, with the sequencer in Verilator through d_cosim and the routed slow-corner output delays in its bridges. signoff's own tables label every row of the converter's configuration "schematic" (listed in section 13). Model figures come from the real-number model in Icarus, fed by block characterisations that the same run made at that corner and mismatch sample. Mismatch rows use the kit's mismatch models with signoff's fixed seeds.

The rows of the specification are given in the following table. Where a row has mismatch samples, the worst sample is given.

| Parameter | Condition | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| Comparator delay | 1 mV at 0.5 V common mode | at most 2.5 ns (1.2 ns stretch at tt) | 1.72 ns | 2.42 ns | 2.34 ns | no row | extracted |
| Comparator offset sigma | 20 samples, 0.5 V / 0.75 V | at most 5 mV | 3.40 / 3.76 mV | 3.44 / 4.12 mV | 3.36 / 3.99 mV | 3.45 / 3.67 mV | extracted |
| INL of eight DC codes | best-fit line, nominal devices | at most 1 LSB | 0.40 LSB | no row | no row | no row | schematic, extracted comparator |
| INL of eight DC codes | best-fit line, 5 samples | at most 3 LSB | 0.49 LSB | 0.46 LSB | 0.43 LSB | 0.58 LSB | schematic, extracted comparator |
| Offset, untrimmed | 5 samples | reported | -4.6 to +2.4 LSB | -4.8 to +2.4 LSB | -5.3 to +2.0 LSB | -4.9 to +2.0 LSB | schematic, extracted comparator |
| Gain error, untrimmed | 5 samples | at most 7 % (own row) | 5.08 to 5.11 % | 4.32 to 4.41 % | 4.28 to 4.38 % | 5.91 to 6.05 % | schematic, extracted comparator |
| Own range, input at code 0 | best-fit line, 5 samples | reported | -477.0 to -470.5 mV | -480.3 to -473.5 mV | -480.3 to -473.4 mV | -472.4 to -466.4 mV | schematic, extracted comparator |
| Own range, input at code 1023 | best-fit line, 5 samples | reported | +472.5 to +479.0 mV | +475.8 to +482.4 mV | +476.6 to +483.3 mV | +468.7 to +475.3 mV | schematic, extracted comparator |
| Analog power | 5 MS/s, vdd, vref and vddd | at most 120 uW | 51.2 uW | | | | schematic, extracted comparator |
| SNDR | -0.5 dBFS of the own range, 2.433 MHz, 5 samples | at least 56 dB (58 dB stretch) | 58.34 dB | 57.61 dB | 59.09 dB | 59.02 dB | model |
| Model against transistors | eight DC codes, nominal devices, noise off | at most 1 LSB | 1 LSB | 1 LSB | 1 LSB | 1 LSB | model and schematic |

The analog power at 1.2 V and 27 C splits into 31.7 uW from vdd and vref and 19.5 uW from vddd, which feeds only the kit cells at the sequencer's boundary that charge the gates of the 20 DAC drivers, the comparator clock and the samplers. The drivers' gates grew with the 1.6 um array unit, so vddd carries 6.3 uW more than before the range work. The other corners were not held to a power row (41.1 uW at ss_hot, 36.7 to 36.9 uW at ss_cold and 66.6 to 66.7 uW at ff_cold, samples 1 and 5).

The INL row at every corner is met in all 20 runs. The own range is the input at which the best-fit line reaches code 0 and code 1023, and it stays above +/-466 mV at every corner and sample. At ff_cold the outer inputs of +/-0.448 V convert to codes 21 to 27 and 993 to 1000, at least 21 codes inside the ends, which leaves room for the comparator's offset. The gain error is the top-plate parasitic (3.2 to 3.9 % from the MSB step on the plate, in the model's characterisation of mismatch sample 1) and the sampler's charge-injection pedestal (0.9 to 2.0 % of gain, sampler row), within the 4 % and 3 % that the error budget allows. The array's unit, its drivers and the sampler's gate were chosen for it in three recorded attempts (doc/range_attempts.md). The converter's offset is that of the later decisions, taken near 0.5 V common mode, because decision 0's error is corrected (section 4).

The project's own rows are given in the following table (same run).

| Parameter | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Top-plate error 6 ns after each group's step | at most 0.25 LSB | 0.0037 LSB | 0.0024 LSB | 0.0074 LSB | 0.0011 LSB | schematic |
| Top-plate error after three tracking cycles, from 511 units grounded | at most 0.25 LSB | 0.0061 LSB | 0.0009 LSB | 0.0010 LSB | 0.0247 LSB | schematic |
| Code jump at decision 5's thresholds | at most 1 LSB | 0.030 LSB | 0.085 LSB | 0.085 LSB | 0.255 LSB | schematic, extracted comparator |
| Gain error, untrimmed, 5 samples | at most 7 % | 5.11 % | 4.41 % | 4.38 % | 6.05 % | schematic, extracted comparator |
| Sampler THD, held samples, full-scale 2.42 MHz | at most -66 dBc | -70.6 dBc | -71.3 dBc | -71.3 dBc | -74.7 dBc | schematic, extracted comparator as load |
| Sampler THD, held samples, 5 samples | at most -66 dBc | no row | -70.7 dBc | no row | no row | schematic, extracted comparator as load |
| Comparator no slower than its twin | at least 0 ns | no row | -0.13 ns, missed | -0.17 ns, missed | no row | extracted, twin with the same wiring |
| Offset shift sigma, 0.75 V less 0.5 V, 20 samples | at most 1 mV | 1.44 mV, missed | 1.87 mV, missed | 1.94 mV, missed | 1.22 mV, missed | extracted |
| Model DNL, slow ramp, 5 samples | at most 1 LSB | 0.40 LSB | 0.45 to 0.60 LSB | 0.35 to 0.50 LSB | 0.35 to 0.40 LSB | model |
| Model codes never hit, slow ramp, 5 samples | none | 0 | 0 | 0 | 0 | model |
| Model INL, slow ramp, 5 samples (reported) | none | 0.46 to 0.73 LSB | 0.45 to 0.73 LSB | 0.34 to 0.52 LSB | 0.40 to 0.72 LSB | model |

Three own rows are not in the table above. The offset sigma at ff_hot_low (ff, 1.08 V, 125 C) reads 3.52 mV at 0.5 V and 4.47 mV at 0.75 V over 20 samples, within 5 mV. The model's SNDR there is 56.63 to 57.05 dB over 5 samples, within its 56 dB row, since the comparator's kickback and the sampled kT/C are shared with twice the array (doc/failures/model_sndr_ff_hot_low.md). The model's SNDR on nominal devices at tt, the row that the planted sampler fault aims at, is 58.78 dB.

The code jump is the step in the codes where decision 5 goes high, beyond one straight line fitted through four DC codes on each side of its thresholds at +/-32 codes. Decision 5 is the first decision with no redundancy behind it, so a plate error there opens or closes codes. A copy of the design with one of b4's 16 units tied to vref read 2.01 LSB at tt. The offset shift still misses its row, but it no longer opens or closes codes: decision 0 sees the offset at 0.75 V and the redundancy corrects it, so the model's DNL stays within 0.60 LSB at the four locked corners with no missing code, where it reached 3.75 LSB at codes 511 and 512 before (doc/design_review.rst, findings 17 and 24). The transistor run across decision 0's threshold (section 8) shows the same.

## 6 Comparator

The comparator is a double-tail dynamic comparator. Its first stage adds cross-coupled pMOS control transistors and nMOS switching transistors under the input pair, so the node that discharges faster pulls its twin back to the supply and the first stage stops drawing current. A second-stage latch reset to ground, a NOR SR latch and inverter clock buffers follow it. It evaluates while its clk port is high, and outp is high when inp is above inn.

The comparator's figures at each corner are given in the following table (sign-off run, extracted). The delay past the offset and the noise come from the model's characterisation of the five mismatch samples, and the energy from the twin bench.

| Corner | Delay at 1 mV, nominal (ns) | Delay at 1 mV past the offset, 5 samples (ns) | Input-referred noise at 0.75 / 0.5 V, estimate (uV rms) | Energy a decision (fJ) |
|---|---|---|---|---|
| tt | 1.72 | 1.71 to 1.77 | 275 to 283 / 215 to 218 | not run |
| ss_hot | 2.42 | 2.38 to 2.52 | 357 to 370 / 285 to 290 | 425 |
| ss_cold | 2.34 | 2.28 to 2.54 | 226 to 233 / 166 to 171 | 364 |
| ff_cold | not run | 1.38 to 1.66 | 228 to 234 / 187 to 192 | not run |

The noise is an estimate from .noise of the first stage over its integration time, because ngspice gives no device noise in a transient. The first stage is held at the operating point it passes halfway through the integration of a 1 mV decision, and its input-referred density is integrated from 1 kHz to 1/(2 T_int), with T_int taken from the delay run at that common mode. The estimate at 0.75 V is the larger because the first stage integrates for a shorter time there (0.26 against 0.57 ns at tt), and the model takes both and interpolates between them like the offset. It exceeds the 200 uV that the error budget allows at 0.75 V at every corner, and at 0.5 V at tt and ss_hot. The delay at 1 mV past each sample's own offset exceeds 2.5 ns in some mismatch samples at ss_hot and ss_cold. The delay row is held with nominal devices, as the specification sets it.

The comparator is slower than its conventional twin, the same cell without the control pair and the switching transistors and with the same wiring (2.42 against 2.29 ns at ss_hot, 2.34 against 2.17 ns at ss_cold), and takes 425 against 296 fJ a decision at ss_hot. Sizes of the control and switching pairs that make it faster than the twin move its offset at 0.75 V to the 5 mV row or past it (doc/comparator_attempts.md). Its delay against input at three corners is plotted below (doc/comparator_delay.png).

![Comparator delay against input](comparator_delay.png)

## 7 Sampler

Each side samples through a transmission gate whose bodies follow the input while tracking and return to the rails in hold, the pMOS n-well directly and the nMOS in the kit's isolated p-well. The nMOS is 5.2/0.55 um and the pMOS 16/0.3 um, each in two fingers with the top plate on the shared inner drain, so that the gate carries little channel charge for its conductance and the plate sees half a drain junction (doc/range_attempts.md). An always-off replica from the other side's input sits on each top plate, so hold leakage and clock feedthrough appear on both plates alike.

The sampler's figures at each corner are given in the following table. THD, pedestal gain and plate load come from the sampler rows of the sign-off run (nominal devices, three tracking cycles, extracted comparator as load), and the tracking delay, the held error and the droop from the model's characterisation of mismatch sample 1 in the same run.

| Corner | THD, held samples (dBc) | Pedestal gain, sampler bench (%) | Plate load (fF) | Tracking delay at 0.75 V (ps) | Pedestal at 0.75 V (mV) | Droop over 140 ns at 0.5 / 0.75 / 1.0 V (LSB) |
|---|---|---|---|---|---|---|
| tt | -70.6 | 1.44 | 24.6 | 1162 | 5.2 | +0.06 / -0.03 / +0.01 |
| ss_hot | -71.3 (-71.6 to -70.7 over 5 samples) | 0.98 | 25.5 | 1718 | 4.8 | +0.18 / +0.03 / +0.01 |
| ss_cold | -71.3 | 0.91 | 25.2 | 1676 | 4.5 | +0.04 / -0.03 / -0.00 |
| ff_cold | -74.7 | 1.98 | 23.8 | 717 | 5.5 | +0.05 / -0.03 / +0.00 |
| ff_hot_low | no row | no row | no row | 1019 | 6.7 | +0.27 / +0.01 / -0.17 |

The THD over the corners is plotted below (doc/sampler_thd.png). The plate load is that of one sampler in hold, its signal gate and its replica, 1.2 % of the array. The gate misses its -66 dBc line at fs, 1.08 V and -40 C (-63.4 dBc, doc/crossings.md), listed in section 13, because the balance of its two devices there trades against ss_hot (doc/range_attempts.md). At ff, 1.08 V and 125 C its hold droop is largest. With the plate held still, a hand run with DC inputs read 1.7 LSB at 1.0 V over 140 ns (doc/sampler_attempts.md), with the earlier gate on the 1.11 pF array, and the plates deck, whose levels reach 0.99 V a side, fits the 0.17 LSB above for the kept gate; the two were not reconciled. In a conversion the higher plate steps below its input one period after sampling and then rises at about the rate at which the other plate rises through its replica. From the plates deck's frames stepped that way with the comparator deciding, the droop of top_p less top_n by decision 10 is -0.03 to -0.05 LSB with 1.0 V a side and -0.00 to +0.01 LSB with 0.965 V (sign-off run, ff_hot_low, samples 1 to 5), against -0.43 LSB for the still rate over the whole conversion at 0.965 V (model bench of doc/range_attempts.md, nominal devices). The model carries it, and its SNDR row at that corner judges it (section 9).

![Sampler THD over the corners](sampler_thd.png)

## 8 Converter on transistors

The eight DC inputs of the converter bench lie at ±0.064, ±0.192, ±0.320 and ±0.448 V differential, alternating in sign so that each conversion tracks from a far-off input. Their codes at tt against the best-fit line are plotted below (doc/converter_codes.png, sign-off run, nominal devices).

![Eight codes against the best-fit line](converter_codes.png)

Outside CI, `make midscale` converts 21 DC inputs 0.4 LSB apart, from 4 LSB below to 4 LSB above each mismatch sample's own threshold of decision 0, which the same deck first finds by bisection, at ss_hot and ss_cold with 5 samples (doc/converter_midscale.md, `make midscale` on a clean clone of commit e1a8f8a, 2026-12-26, schematic with the extracted comparator). Two full-scale conversions come first and are not judged, so that every code bit has toggled before a code is read (doc/failures/midscale_stale_codes.md). The step is at most half the converter's own LSB, and the post fails on any missing code. The thresholds lay between -3.65 and +7.35 LSB, and all ten samples gave every code in order, with no step above 1 code.

## 9 Model

The real-number model (model/mikrosar_model.sv, doc/model.md) serves the radio's chip simulations. It has the converter's ports, with the input as real values, and runs the sequencer of rtl/sar_sequencer.sv unchanged inside a behavioural front end. Its parameters come from three characterisation decks (benches/characterise_comparator.sp, characterise_noise.sp and characterise_plates.sp) that the `model` and `model_agreement` benches run at the corner and mismatch sample of each run, through the same header and netlist as every other bench, so the extracted comparator and the sample's mismatch reach them. The model steps the ten groups by the steps measured on the plates, takes 11 decisions, and drops a decision that the comparator has not made by the sequencer's capture edge. Each held plate droops at its still rate until its side's first step and at its stepped rate from then on. The comparator's clock is taken to arrive after clk falls by the routed comp_clk delay, 0.416 ns from the slow corner at every corner, plus its buffer's delay, which is 0.092 to 0.097 ns at ff_hot_low and 0.130 to 0.137 ns at ss_hot (model runs of 2026-12-26, commit 3e24898).

The model's parameters and figures at each corner are given in the following table, as the range over the five mismatch samples of the sign-off run.

| Parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot_low |
|---|---|---|---|---|---|
| Lowest code transition (mV differential) | -483.4 to -470.2 | -486.7 to -473.0 | -487.0 to -473.9 | -479.3 to -465.8 | -480.9 to -466.7 |
| Highest code transition (mV differential) | +467.2 to +480.3 | +470.2 to +483.8 | +470.6 to +483.5 | +463.5 to +476.8 | +464.7 to +478.8 |
| Gain error from the end transitions (%) | 4.98 to 5.00 | 4.30 to 4.31 | 4.23 to 4.25 | 5.85 to 5.88 | 5.54 to 5.56 |
| Comparator offset at 0.75 V (mV) | -7.87 to +6.82 | -8.14 to +8.07 | -7.95 to +6.78 | -7.68 to +6.86 | -8.57 to +9.00 |
| Comparator offset at 0.5 V (mV) | -8.18 to +5.06 | -8.30 to +5.37 | -8.30 to +4.79 | -8.03 to +5.61 | -8.18 to +6.04 |
| Comparator noise at 0.75 / 0.5 V, estimate (uV rms) | 275 to 283 / 215 to 218 | 357 to 370 / 285 to 290 | 226 to 233 / 165 to 171 | 228 to 234 / 187 to 192 | 417 to 434 / 339 to 347 |
| Sampled kT/C a side (uV rms) | 43.7 | 48.2 | 36.9 | 40.4 | 52.8 |
| Pedestal gain, p side (%) | 1.55 to 1.58 | 1.09 to 1.12 | 0.95 to 0.97 | 2.03 to 2.06 | 1.68 to 1.72 |
| Tracking delay at 0.75 V (ps) | 1162 to 1168 | 1718 to 1733 | 1676 to 1692 | 717 to 719 | 1019 to 1029 |
| Kickback, higher plate / other plate, p side (% of the fall) | 0.10 / 0.14 | 0.09 / 0.14 | 0.07 / 0.11 | 0.11 to 0.12 / 0.15 | 0.14 / 0.17 |
| Droop rate after the first step, p side (mV/us) | -0.08 to -0.07 | +0.73 to +0.74 | -0.15 to -0.14 | -0.12 to -0.10 | +1.98 to +2.02 |
| Droop by decision 10 at 1.0 / 0.965 V a side (LSB) | -0.037 to -0.033 / -0.021 to -0.018 | -0.057 to -0.056 / -0.030 to -0.029 | -0.039 to -0.034 / -0.026 to -0.023 | -0.039 to -0.035 / -0.024 to -0.020 | -0.051 to -0.034 / -0.002 to +0.013 |
| Comparator clock buffer delay (ns) | 0.091 to 0.096 | 0.130 to 0.137 | 0.133 to 0.140 | 0.069 to 0.072 | 0.092 to 0.097 |
| SNDR (dB) | 58.34 to 58.91 | 57.61 to 57.96 | 59.09 to 59.36 | 59.02 to 59.34 | 56.63 to 57.05 |
| THD (dBc) | -71.9 to -66.0 | -74.6 to -68.5 | -69.2 to -66.7 | -73.1 to -67.2 | -72.9 to -66.3 |
| DNL, code density (LSB) | 0.40 | 0.45 to 0.60 | 0.35 to 0.50 | 0.35 to 0.40 | 0.45 to 0.65 |
| INL, code density (LSB) | 0.46 to 0.73 | 0.45 to 0.73 | 0.34 to 0.52 | 0.40 to 0.72 | 0.59 to 0.73 |

The worst SNDR of the locked corners, 57.61 dB, is at ss_hot in sample 2, and the worst of all, 56.63 dB, at ff_hot_low in sample 4, where the comparator's noise estimate is highest and the leading plate's kickback largest. Both are 0.7 to 0.8 dB above the figures before the range work, because the kickback and kT/C are shared with twice the array. The comparator's clock reaches it 0.416 ns (routed, slow corner) plus the buffer delay above after clk falls. That run's spectrum and its DNL and INL over all codes are plotted below (doc/model_spectrum.png and doc/model_linearity.png). No code is missing in any of the 25 runs, and the DNL has no peak at mid-scale.

![Model spectrum at the worst corner](model_spectrum.png)

![Model DNL and INL at the worst corner](model_linearity.png)

The model agrees with the transistor converter within 1 LSB at each corner, with nominal devices and noise off, but with no margin. At every corner two to five of the eight inputs differ by 1 LSB, mostly with the model's code nearer mid-scale. The codes are given in the following table (model_agreement bench, sign-off run).

| Input (V) | tt, transistors / model | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| +0.064 | 583 / 583 | 582 / 582 | 582 / 582 | 584 / 583 |
| -0.448 | 13 / 14 | 19 / 19 | 19 / 19 | 7 / 7 |
| +0.320 | 868 / 867 | 864 / 863 | 864 / 863 | 872 / 871 |
| -0.192 | 298 / 298 | 300 / 300 | 300 / 300 | 295 / 295 |
| +0.448 | 1010 / 1009 | 1005 / 1004 | 1005 / 1004 | 1016 / 1015 |
| -0.064 | 440 / 440 | 441 / 441 | 441 / 441 | 439 / 439 |
| +0.192 | 725 / 725 | 723 / 723 | 723 / 722 | 728 / 727 |
| -0.320 | 155 / 155 | 159 / 159 | 159 / 160 | 151 / 151 |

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

The flow's constraints (flow/constraint.sdc) require every dac output and sample to reach its pin 6 ns before comp_clk rises, so the drivers keep 6 ns to settle, and time cmp from the rising edge of comp_clk with the comparator's extracted 2.42 ns. The code adder lies between the decision register and the code register and has 12.60 ns of setup slack at the slow corner and 13.58 ns at the fast. The comparator clock stays a plain gate in the routed netlist. Its enable input is held to the high phase of clk by a setup and a hold check on the gate, with 6.54 and 0.46 ns of slack at slow and 6.89 and 0.19 ns at fast (sign-off run). The routed slow-corner clock-to-output delays are written by `make flow` into cells/sequencer_timing.sp, which the converter includes.

## 11 Layout

The comparator with its latch and clock buffers is drawn by layout/comparator.py from the kit's PCells and measures 20.85 um by 47.27 um. The input pair is a common-centroid quad with a dummy at each end, and the right half of the cell mirrors the left (doc/layout.md). signoff/comparator.toml holds it to zero DRC errors, an LVS match and its own delay row, 2.42 ns at ss_hot for the drawn comparator alone (sign-off run: PASS), and the project's own script (layout/kit_rules.py, `make rules`) measures LU.b and the wide-metal spacing rules on it and finds no violation. The extraction gives both kickback neutralisers a larger source junction than the drawing, and the second-stage pairs are drawn ABAB rather than common-centroid; both are listed in section 13. The samplers, arrays and drivers are not drawn, and carry estimated wire loads.

![Comparator layout](comparator_layout.png)

## 12 Verification

The sign-off run judged every row above at the four locked corners and at ff_hot_low, and each planted fault below was applied to a copy of the project and rerun on its row. The faults are listed in the following table.

| Fault | Slip | Caught by (sign-off run) |
|---|---|---|
| tests/faults/comparator_tail_length.patch | first-stage tail drawn long, in schematic and layout | comparator_delay, 4.33 ns at ss_hot |
| tests/faults/comparator_layout_source.patch | an input finger's source on the wrong net in the layout | LVS of signoff/comparator.toml |
| tests/faults/sequencer_late_decision.patch | each decision stored a cycle late | sequencer_bench_failures, 20619 failures |
| tests/faults/sequencer_adder_slip.patch | the adder keeps d0 as the top code bit and sums the other nine bits | sequencer_bench_failures, 68 failures |
| tests/faults/sampler_switch_width.patch | sampler pMOS drawn at 1.6 um instead of 16 um | sndr_nominal, 45.59 dB at tt |

The adder slip gives the ideal code for every conversion without a forced error, so only the forced wrong decisions of section 10 catch it. The sampler-width fault aims at the one-run SNDR row on nominal devices at tt instead of the 20 runs of the SNDR row, which it failed in all 20 (33.4 to 52.5 dB) in the whole run at d18e7cb (2026-12-26), with the earlier gate. A first circuit fault for the SNDR row, the sampler's pMOS n-well left on vdd, lowered the model's SNDR by 0.6 to 2.5 dB on nominal devices and fell below 56 dB in only one of five mismatch samples at ss_hot (`signoff sim` on a patched copy, 2026-12-25, before the kickback term was added). The sampler with both bodies switched tolerates that slip, so the pMOS width slip guards the row instead.

Each block's shortest bench was also run outside CI at the crossings that the operating range allows (slow and cold, fast and hot at 1.08 V, sf and fs at 1.08 V and -40 C, and passives against transistors), with the results in doc/crossings.md. Every delay and settling figure held there, and the sampler missed its line at fs, 1.08 V, -40 C. The review of the plan, of the first cut and of the redundant conversion is kept in doc/design_review.rst, and every design failure met is described under doc/failures/.

The sign-off run took 28 min 28 s of wall time and 186.9 CPU minutes (185.7 user and 1.2 system, from `time`) on 8 cores, of which the planted faults of the converter's configuration took 88 s of wall time. Before the range work it took 25 min 10 s and 171.7 CPU minutes (commit 3922e35). A second whole run of `bash .ci/run` on a clean clone of commit e2d893c, which adds documents and the mid-scale deck's two full-scale conversions, with the distribution's own Python 3.13 and an empty HOME, ended with the same verdicts and a values.csv identical to the sign-off run's in 25 min 14 s and 174.7 CPU minutes (173.7 user and 1.0 system). A converter transient at ss_cold on nominal devices took 99 CPU seconds before the range work (commit 5eb7d20) and 109 after it (commit 9bc77a6), the two run side by side on the same machine, so the larger array and the wider sampler cost about a tenth more simulation time in every converter run, and the sampler's new mismatch row adds five sampler runs.

## 13 Open items

signoff/pending lists every row that is not met, with its best figure and reason, and CI prints it. The items open after the sign-off run are listed in the following table.

| Item | Best figure | Reason |
|---|---|---|
| Comparator no slower than its twin (own row) | -0.13 ns | faster sizes miss the 5 mV offset row at 0.75 V |
| Offset shift sigma (own row) | 1.22 mV | the switching pair saturates at 0.75 V; the redundancy keeps it out of the codes |
| Comparator delay at tt (stretch) | 1.72 ns against 1.2 ns | the extracted wiring adds about 0.5 ns |
| SNDR (stretch) | 57.61 dB against 58 dB | comparator noise at ss_hot |
| Sampler at fs, 1.08 V, -40 C | -63.4 dBc against -66 dBc | the balance of the gate's devices trades it against ss_hot |
| Neutraliser junction in the extraction | 7.93 um2 against 0.51 um2 drawn | the layout is not yet redrawn |
| Second-stage pairs drawn ABAB | | not yet redrawn common-centroid |
| Transistor run across decision 0's threshold | every code present, largest step 1 code | a make target, not a CI row, for CI's time |
| signoff's labels | | tool: every row of the converter's configuration is labelled schematic, although the comparator is extracted |
