# Model against transistors: attempts

The agreement row compares the codes of benches/converter.sp (the whole converter on transistors, extracted comparator, eight DC inputs, nominal devices) with the real-number model fed by the characterisation of the same corner, noise off. Each attempt below was run with `signoff sim signoff/mikrosar.toml model_agreement --corner CORNER --samples 0` on 2026-12-25.

## 1 Characterisation as built

The plates deck (benches/characterise_plates.sp) held the comparator in reset throughout. The codes of the two runs are given in the following table.

| Input (V) | tt, transistors | tt, model | ss_cold, transistors | ss_cold, model |
|---|---|---|---|---|
| +0.064 | 583 | 583 | 582 | 582 |
| -0.448 | 13 | 14 | 19 | 19 |
| +0.320 | 868 | 867 | 864 | 863 |
| -0.192 | 298 | 298 | 300 | 300 |
| +0.448 | 1010 | 1009 | 1005 | 1003 |
| -0.064 | 440 | 440 | 441 | 441 |
| +0.192 | 725 | 725 | 723 | 722 |
| -0.320 | 155 | 156 | 159 | 160 |

code_error_lsb was 1 at tt (met) and 2 at ss_cold (missed). The model's codes sit closer to mid-scale than the transistors' at both corners, so its gain is low by about 0.2 to 0.4 %.

Each term was compared with the transistor converter at ss_cold. The converter deck was rerun by hand with the top plates, comp_clk and the latch outputs saved, and each plate was read as every decision started, against the model's plate built from the same run's parameters and the transistors' own decisions.

- Held value at decision 0: within 0.09 mV of the model on both sides for all eight inputs, so the pedestal polynomial and droop are right.
- Bit steps: the step frames give the array's steps with the comparator in reset. A p step moves the n plate by at most 0.1 mV there, so cross-coupling through the comparator is small in reset.
- Comparator decisions: after decision 0 both plates fall by 0.3 to 0.8 mV more than the model says, the side that did not switch included, and by 0.1 to 0.3 mV more over the next two or three decisions, then hold. The plate at the lower level loses more when the input is large (+0.448 V: n plate 1.34 mV, p plate 0.97 mV by decision 9). The differential error at decision 9 grows with the input, +0.38 mV at +0.448 V and -0.33 mV at -0.448 V (about 0.08 % of gain), which flipped decision 7 of the +0.448 V conversion and cost 2 LSB.

The missing term is the charge that the comparator's input pair exchanges with the plates at each evaluation and reset while the plates move between decisions. The model has no term for it.

## 2 Comparator deciding in the sampler frames

The plates deck was changed to clock the comparator in every sampler frame as in a conversion (comp_clk from the inverted clock gated by a sequencer-like enable, through the kit's and2 and buf_4 cells) and to read the held level and droop from a line through decisions 3 to 9, carried back to the sampling edge. With static plates the first decision cost only 0.1 to 0.4 mV and later ones about 4 uV each, against 0.6 to 0.8 mV in the converter. The pedestal gain moved from 3.389 to 3.371 % at tt, and the codes did not change: code_error_lsb stayed 1 at tt and 2 at ss_cold. The run took about 90 CPU seconds more, so the change was taken out again.

The loss therefore needs the plates to move between decisions as they do in a conversion. A third attempt would drive the bits of each DC frame with the pattern that the converter gives for that level, so that the plates follow a conversion's path while the comparator decides, and read the held level from the late decisions. It has not been run.
