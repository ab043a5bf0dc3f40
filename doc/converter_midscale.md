# Converter codes across the first decision's threshold

Decision 0 is taken on the sampled input alone, at 0.75 V common mode, so its threshold is set by the comparator's offset there and not by the offset of decisions 5 to 10, which are taken near 0.5 V and set the transition between codes 511 and 512. The two offsets differ from sample to sample. Without redundancy that difference opened or closed codes wherever decision 0 switched. With the 240 and 16 unit split, a wrong decision 0 within 31.5 LSB of its threshold is corrected by the later groups, so every code must be present, in order, across that threshold.

## 1 Run

The testbench (benches/converter_midscale.sp) is the whole converter on the converter fixture, with the sequencer in d_cosim. Its control block first finds the threshold of decision 0 for the run's own mismatch sample by bisection. Each of nine steps is a transient to 3 ns after the edge that captures decision 0 (88.71 ns), which reads whether the b9 driver input went high on the positive or the negative side. The window starts at +/-25.6 LSB and ends 0.1 LSB wide.

The same run, with its mismatch kept, then converts two full-scale inputs, -0.5 V and +0.5 V, and 21 DC inputs from 4 LSB below to 4 LSB above that threshold, 0.4 LSB apart, in one transient of 325 periods. The two full-scale conversions must read codes 0 and 1023 and are not judged. They make every code bit toggle both ways before a code is read, because the first codes after the search's resets were once stale (doc/failures/midscale_stale_codes.md). The LSB here is 1/1024 V. The converter's own LSB is smaller by its gain error (4.3 to 6.0 % over the corners), so the step is 0.42 of the converter's LSB at a gain of 1.044 and at most half of it up to a gain of 1.25. Every code therefore gets at least one input, and a missing code shows as a gap. The inputs are converted eight ladder steps apart in time (slot t takes input (10 + 8t) mod 21), so neighbouring inputs never follow one another. Each input is moved 6.3 periods after the sampling instant of the conversion before it, while the samplers hold. The plates, the comparator outputs and the driver inputs are written to midscale_decisions.txt beside the codes, so that a missing code can be traced to its decision without a second run.

measure/midscale.py prints every input's code in order of input and the figures of the following table.

| Figure | Meaning | Limit |
|---|---|---|
| threshold_lsb | threshold of decision 0 found by the search | none |
| max_step_codes | largest code step between neighbouring inputs | none |
| reversed_steps | steps in which the code falls as the input rises | none |
| missing_codes | codes absent between the lowest and the highest code | 0 |

The post exits non-zero after printing when missing_codes is above 0. It also fails when the two full-scale conversions do not read 0 and 1023, when the search file or the conversion table is missing or garbled, when the search did not close to 0.2 LSB, or when the inputs are not 0.4 +/- 0.02 LSB apart or are centred more than 0.1 LSB off the threshold. `make midscale` prints every sample's codes and figures from its post log and fails when a post fails or a sample has no post log.

The figures below come from `make midscale` on 2026-12-26 on a clean clone of commit ccf7532, with the 1.6 um array unit, the short-channel sampler gate and the redrawn comparator with its first stage resized for noise, which ran `signoff sim signoff/mikrosar.toml converter_midscale --corner CORNER --samples 5 -j 4 --out build/midscale/CORNER` at ss_hot and ss_cold. The comparator was simulated from its extracted layout (capacitance only) and every other block from its schematic.

## 2 Results

The codes of every sample are given in the following table. The threshold is in LSB of differential input, and the codes are listed in order of input, from 4 LSB below the threshold to 4 LSB above it.

| Corner | Sample | Threshold (LSB) | Codes | Missing codes | Largest step | Reversed steps |
|---|---|---|---|---|---|---|
| ss_hot | 1 | +3.25 | 508 508 509 509 510 510 511 511 511 512 512 513 513 513 514 514 515 515 516 516 516 | 0 | 1 | 0 |
| ss_hot | 2 | +0.45 | 506 506 507 507 508 508 508 509 509 510 510 511 511 511 512 512 513 513 513 514 514 | 0 | 1 | 0 |
| ss_hot | 3 | +0.05 | 506 507 507 508 508 508 509 509 510 510 510 511 511 512 512 512 513 513 514 514 515 | 0 | 1 | 0 |
| ss_hot | 4 | +5.95 | 508 509 509 509 510 510 511 511 512 512 512 513 513 514 514 514 515 515 516 516 517 | 0 | 1 | 0 |
| ss_hot | 5 | +0.85 | 510 511 511 512 512 513 513 513 514 514 515 515 515 516 516 517 517 518 518 518 519 | 0 | 1 | 0 |
| ss_cold | 1 | +3.05 | 508 508 509 509 509 510 510 511 511 512 512 512 513 513 514 514 514 515 515 516 516 | 0 | 1 | 0 |
| ss_cold | 2 | +1.35 | 507 507 507 508 508 509 509 509 510 510 511 511 512 512 512 513 513 514 514 515 515 | 0 | 1 | 0 |
| ss_cold | 3 | +0.65 | 507 507 507 508 508 509 509 510 510 510 511 511 512 512 512 513 513 514 514 514 515 | 0 | 1 | 0 |
| ss_cold | 4 | +5.65 | 508 509 509 509 510 510 511 511 512 512 512 513 513 514 514 514 515 515 516 516 517 | 0 | 1 | 0 |
| ss_cold | 5 | -0.65 | 509 510 510 511 511 511 512 512 513 513 514 514 514 515 515 516 516 516 517 517 518 | 0 | 1 | 0 |

No code is missing in any of the ten samples, every step is 0 or 1 code, and no code falls as the input rises. Every code between the lowest and the highest is hit by two or three inputs, as a gain of about 1.04 gives at this spacing. The code at decision 0's threshold does not follow the threshold, which spreads from -0.65 to +5.95 LSB, because the converter's offset is set by the later decisions. With the comparator before it was redrawn and resized (clean clone of commit e1a8f8a, same date) the ten samples were complete as well, with thresholds from -3.65 to +7.35 LSB. In sample 5, where the model's DNL peaks at 0.80 LSB at its own threshold of decision 0 at ss_hot (doc/failures/model_dnl_kickback.md), no code near the transistors' threshold takes more than three inputs, so none is wider than 1.6 LSB, and a code 1.8 LSB wide would have taken four or five. The two thresholds differ (-3.26 LSB in the model and +0.85 LSB here), and the difference was not traced. The first run of this deck at 9bc77a6, without the two full-scale conversions, read a wrong code in the first one or two conversions of sample 5 at both corners, while the decisions and the plates of those conversions gave the right codes (doc/failures/midscale_stale_codes.md).

In the earlier run at commit 112e953, on the 1.15 um array and the earlier sampler gate, every code was present too, with thresholds from -3.35 to +7.35 LSB. Its driver inputs, read by a short script that is not kept in the project, showed decision 0 changing exactly once along each ladder, between the input at the threshold and its neighbour, so the search and the conversions see the same threshold.

The codes 508 509 510 511 512 514 515 516 517 that the earlier ladder of nine inputs 1 LSB apart gave for ss_hot sample 4 did not mark a missing code, because at 0.4 LSB the same sample gives code 513 at two inputs. The threshold of ss_hot sample 5 was -3.35 LSB in the run at 112e953, against -4.85 LSB in that earlier run at commit 5952462, while the other nine samples agreed within 0.05 LSB. The routed sequencer delays were regenerated between the two runs, and the difference was not traced further.

## 3 Run time

Each sample ran single-threaded on its own core, four at a time. The whole target took 96.8 CPU minutes (96.5 user and 0.3 system, from `time`, posts and netlisting included) and 36 min 59 s of wall time on four cores. The run at e1a8f8a took 56.5 CPU minutes and 22 min 27 s on the machine of the earlier sign-off runs, which ran the same converter deck about 1.8 times as fast as the machine of this run (datasheet, section 12).

CI's budget is 200 CPU minutes. The whole sign-off run at 9bc77a6 took 186.9 of them on the earlier machine, which left 13.1, and that at ccf7532 took 280.4 on this one, over the budget. The run is therefore kept as this make target rather than a row, and its bench in signoff/mikrosar.toml is read by no row.
