# Model against transistors: attempts

The agreement row compares the codes of benches/converter.sp (the whole converter on transistors, extracted comparator, eight DC inputs, nominal devices) with the real-number model fed by the characterisation of the same corner, noise off. Each run below was made with `signoff sim signoff/mikrosar.toml model_agreement --corner CORNER --samples 0`, the first three on 2026-12-25 with nine groups and ten decisions and the fourth on 2026-12-26.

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

## 3 Kickback from the fall of the higher plate

The mechanism was first checked on a waveform. The converter deck of the ss_cold run of attempt 1 was rerun by hand with the top plates, comp_clk, the dac drives and the comparator's two input-pair sources saved. In reset the two sources sit within 0.3 mV of each other, because the switching pair joins them to the tail node, and stay 0.20 to 0.33 V below the higher top plate. Every evaluation pulls them to ground, and the reset that follows lifts them only as far as the higher plate then allows, so after every fall of the higher plate they sit lower at the next decision. When the plate that stepped ends below the other, they stop at the other plate's level.

Each plate's loss between two decisions, beyond the bit steps measured in reset, was then fitted over the 72 intervals of the eight conversions. The fits are compared in the following table.

| Loss taken proportional to | Coefficients | Residual rms (uV) | Worst residual (uV) |
|---|---|---|---|
| fall of the higher plate, one coefficient for the plate that was higher and one for the other | 1.73e-3, 2.31e-3 | 49 | 166 |
| the steps switched, one coefficient for the own plate and one for the other plate | 1.42e-3, 1.89e-3 | 70 | 308 |
| both of the above | | 49 | 169 |

Each fit also carries a loss common to both plates at the first decision (0.13 to 0.15 mV), which is the first evaluation after tracking seen in attempt 2. The loss therefore follows the fall of the higher plate, not the bit that switched, so the model takes it that way instead of a cross term for each bit. The first decision's loss is common to both plates and was left out of the model.

The model keeps the highest plate of the previous decision. At each decision both plates lose a coefficient times the fall of the highest plate since then, kick_lead for the plate that was the higher one and kick_lag for the other (doc/model.md, section 3). The plates deck gained two frames. In frame 16 the p input is at 1.0 V and the n input at 0.5 V, and the p bits step as after decisions 0 to 8 while the comparator, clocked through the kit's buf_4, takes the ten decisions of a conversion, so the p plate stays the higher one throughout. Frame 17 is the mirror image for the n side, and the comparator stays in reset in every other frame. Both plates are read 50 ps before each rising edge of comp_clk. The stepping plate's fall beyond its step (from frames 14 and 15, in reset) and the other plate's fall, each corrected for droop, are fitted against the stepping plate's fall over decisions 1 to 9. The step, settle, held error and droop values are unchanged, because frames 1 to 15 are.

The coefficients found are given in the following table (`signoff sim signoff/mikrosar.toml model_agreement --corner CORNER --samples 0`, 2026-12-25).

| Corner | kick_lead_p | kick_lead_n | kick_lag_p | kick_lag_n |
|---|---|---|---|---|
| tt | 1.99e-3 | 2.11e-3 | 2.74e-3 | 2.70e-3 |
| ss_cold | 1.41e-3 | 1.50e-3 | 2.29e-3 | 2.27e-3 |
| ss_hot | 1.47e-3 | 1.61e-3 | 2.64e-3 | 2.61e-3 |
| ff_cold | 2.17e-3 | 2.30e-3 | 2.87e-3 | 2.82e-3 |

With the ss_cold coefficients, the model's plate difference built from the hand run's own decisions and decision-0 plates stays within 0.11 mV of the transistors' at every decision of the eight conversions, against 0.38 mV without the term.

The codes of the same runs are given in the following table.

| Input (V) | tt, transistors | tt, model | ss_cold, transistors | ss_cold, model | ss_hot, transistors | ss_hot, model | ff_cold, transistors | ff_cold, model |
|---|---|---|---|---|---|---|---|---|
| +0.064 | 583 | 583 | 582 | 582 | 582 | 582 | 584 | 583 |
| -0.448 | 13 | 14 | 19 | 19 | 19 | 19 | 7 | 7 |
| +0.320 | 868 | 867 | 864 | 863 | 864 | 863 | 872 | 871 |
| -0.192 | 298 | 298 | 300 | 300 | 300 | 300 | 295 | 295 |
| +0.448 | 1010 | 1009 | 1005 | 1004 | 1005 | 1004 | 1016 | 1015 |
| -0.064 | 440 | 440 | 441 | 441 | 441 | 441 | 439 | 439 |
| +0.192 | 725 | 725 | 723 | 722 | 723 | 723 | 728 | 727 |
| -0.320 | 155 | 156 | 159 | 160 | 159 | 159 | 151 | 151 |

code_error_lsb was 1 at each of the four corners, so the row is met there. It is met with no margin, because at every corner two to five inputs still differ by 1 LSB, mostly with the model's code nearer mid-scale.

The plates deck took 46.6 CPU s at ss_cold against 30.6 s before (hand runs of the rendered deck). One agreement run took 175 to 185 CPU s over the four corners, against 161 s at ss_cold before. The model bench at ss_cold took 93.2 CPU s with another run on the machine and gave sndr_db = 59.54 (`signoff sim signoff/mikrosar.toml model --corner ss_cold --samples 0`, 2026-12-25, model).

## 4 Ten groups and 11 decisions

The converter and the model were brought to the redundant conversion: the 256-unit group split into 240 and 16 units, 11 decisions, three tracking periods and the code formed by addition. The plates deck steps the ten groups and takes 11 decisions in its kick frames, every deck with a tracking window takes it from one parameter of three periods, and the comparator's noise is characterised at 0.75 V after a first decision as well as at 0.5 V. The kickback term and its fit are unchanged, apart from the fit running over decisions 1 to 10.

The codes are given in the following table (`signoff sim signoff/mikrosar.toml model_agreement --corner CORNER --samples 0 -j 2`, 2026-12-26, transistors with the extracted comparator against the model).

| Input (V) | tt, transistors | tt, model | ss_cold, transistors | ss_cold, model | ss_hot, transistors | ss_hot, model | ff_cold, transistors | ff_cold, model |
|---|---|---|---|---|---|---|---|---|
| +0.064 | 583 | 583 | 582 | 582 | 582 | 582 | 584 | 583 |
| -0.448 | 13 | 14 | 19 | 19 | 19 | 19 | 7 | 7 |
| +0.320 | 868 | 867 | 864 | 863 | 864 | 863 | 872 | 871 |
| -0.192 | 298 | 298 | 300 | 300 | 300 | 300 | 295 | 295 |
| +0.448 | 1010 | 1009 | 1005 | 1004 | 1005 | 1004 | 1016 | 1015 |
| -0.064 | 440 | 440 | 441 | 441 | 441 | 441 | 439 | 439 |
| +0.192 | 725 | 725 | 723 | 722 | 723 | 723 | 728 | 727 |
| -0.320 | 155 | 156 | 159 | 160 | 159 | 159 | 151 | 151 |

code_error_lsb was 1 at each of the four corners, so the row is met there on the first run. The transistor codes are those of section 3 at every corner, and the model's differ from them in the same places, mostly by 1 LSB nearer mid-scale, so the row is still met with no margin.

The characterisation of the same runs is given in the following table.

| Corner | offset_high (mV) | offset_low (mV) | noise_high (uV) | noise_low (uV) | kick_lead_p, kick_lead_n | kick_lag_p, kick_lag_n |
|---|---|---|---|---|---|---|
| tt | 0.449 | 0.098 | 279 | 216 | 2.02e-3, 2.15e-3 | 2.78e-3, 2.73e-3 |
| ss_cold | 1.035 | 0.059 | 230 | 169 | 1.46e-3, 1.57e-3 | 2.36e-3, 2.35e-3 |
| ss_hot | 0.879 | 0.059 | 363 | 287 | 1.49e-3, 1.64e-3 | 2.69e-3, 2.65e-3 |
| ff_cold | 0.566 | 0.410 | 231 | 193 | 2.19e-3, 2.33e-3 | 2.89e-3, 2.84e-3 |

One agreement run took 331 to 349 CPU s over the four corners (334 s at tt, 349 s at ss_cold, 331 s at ss_hot and 338 s at ff_cold, one core each, two runs side by side).

