# Converter codes across the first decision's threshold

Decision 0 is taken on the sampled input alone, at 0.75 V common mode, so its threshold is set by the comparator's offset there and not by the offset of decisions 5 to 10, which are taken near 0.5 V and set the transition between codes 511 and 512. The two offsets differ from sample to sample. Without redundancy that difference opened or closed codes wherever decision 0 switched. With the 240 and 16 unit split, a wrong decision 0 within 31.5 LSB of its threshold is corrected by the later groups, so the codes must run in order through that threshold with no gap beyond what the converter's gain gives.

## 1 Run

The testbench (benches/converter_midscale.sp) is the whole converter on the converter fixture, with the sequencer in d_cosim. Its control block first finds the threshold of decision 0 for the run's own mismatch sample by bisection. Each of nine steps is a transient to 3 ns after the edge that captures decision 0 (88.71 ns), which reads whether the b9 driver input went high on the positive or the negative side. The window starts at +/-25.6 LSB and ends 0.1 LSB wide. The same run, with its mismatch kept, then converts nine DC inputs from 4 LSB below to 4 LSB above that threshold, 1 LSB apart, in one transient of 129 periods. The inputs are taken in an interleaved order, so that neighbouring inputs are never converted one after the other.

measure/midscale.py prints the threshold found (threshold_lsb), the nine codes in order of input, the largest code step between neighbouring inputs (max_step_codes) and the number of steps in which the code falls as the input rises (reversed_steps). It fails when the search file or the conversion table is missing or garbled, when the search did not close to 0.2 LSB, or when the inputs are not 1 LSB apart and centred on the threshold.

The figures below come from `make midscale` on 2026-12-26 at commit 5952462, which ran `signoff sim signoff/mikrosar.toml converter_midscale --corner CORNER --samples 5 -j 2 --out build/midscale/CORNER` at ss_hot and ss_cold. The comparator was simulated from its extracted layout (capacitance only) and every other block from its schematic.

## 2 Results

The codes of every sample are given in the following table. The threshold is in LSB of differential input, and the codes are listed from 4 LSB below the threshold to 4 LSB above it.

| Corner | Sample | Threshold (LSB) | Codes | Largest step | Reversed steps |
|---|---|---|---|---|---|
| ss_hot | 1 | -1.65 | 505 506 507 508 509 510 511 512 513 | 1 | 0 |
| ss_hot | 2 | +6.05 | 509 510 511 512 513 514 515 516 517 | 1 | 0 |
| ss_hot | 3 | +0.35 | 506 507 508 509 510 511 512 513 514 | 1 | 0 |
| ss_hot | 4 | -0.25 | 508 509 510 511 512 514 515 516 517 | 2 | 0 |
| ss_hot | 5 | -4.85 | 504 505 506 508 509 510 511 512 513 | 2 | 0 |
| ss_cold | 1 | -0.05 | 505 507 508 509 510 511 512 513 514 | 2 | 0 |
| ss_cold | 2 | +7.35 | 509 511 512 513 514 515 516 517 518 | 2 | 0 |
| ss_cold | 3 | +0.15 | 506 507 508 509 510 511 512 513 514 | 1 | 0 |
| ss_cold | 4 | -0.35 | 508 509 510 511 513 514 515 516 517 | 2 | 0 |
| ss_cold | 5 | -2.75 | 506 507 508 510 511 512 513 514 515 | 2 | 0 |

The codes run in order in every sample, and no step exceeds 2 codes. The thresholds spread from -4.85 to +7.35 LSB, and the code at the threshold does not follow them, because the converter's offset is set by the later decisions. A step of 2 codes is expected where the inputs are 1 LSB apart, because the converter's gain error of 7.5 % at both slow corners adds 0.6 code over the eight steps (`signoff sim signoff/mikrosar.toml converter converter_steps --corner CORNER --samples 0 -j 2`, 2026-12-26, no mismatch, same cells). It appears once in six of the ten samples and never twice.

## 3 Run time

Each sample ran single-threaded on its own core, two at a time, and took 271 to 336 s from its deck to its post, about 5 minutes. The nine search steps took 55 to 76 s of that and the conversions the rest. At ss_cold the runs took 292 to 313 s. The whole target took 2992 CPU seconds (49.9 CPU minutes, the sum of the run times above) and 29.5 minutes on two cores.

CI is already near its budget of 200 CPU minutes, and a row at two corners with 5 samples would add about 50 CPU minutes. The run is therefore kept as this make target rather than a row, and its bench in signoff/mikrosar.toml is read by no row.

The whole sign-off run at c519e5f (clean clone, 2026-12-26) took 178.4 CPU minutes, which leaves 21.6 under the budget. That machine ran one converter transient in 121 s on average (nine runs at ss_hot, ss_cold and ff_cold, `signoff sim signoff/mikrosar.toml converter --samples 2 -j 6`, the same day), against 3.65 CPU minutes at ss_cold when this target was timed, so the target would take about 27 CPU minutes there, still more than is left.
