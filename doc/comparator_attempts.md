# Comparator against its conventional twin: recorded attempts

## 1 The comparison

The comparator_twin bench drives the comparator and its conventional twin side by side, each through its own 100 ohm sources, array stand-ins, clock buffer and boundary cells, as the comparator_delay bench does. The twin is the same cell without the control pair and the switching transistors, with the input pair's sources on the first tail. The bench gives the delay of the worse polarity at 1 mV and 0.5 V common mode, and the energy drawn from each comparator's own vdd over three whole cycles, clock buffers included. The first cycle is left out because the SR latch starts from its operating point. The row comparator_twin_margin asks that the twin's delay less the comparator's be at least zero at ss_hot and ss_cold.

The attempts below change only the control pair and the switching transistors. The twin does not contain them, so its delays are the same in every line: 0.95 ns at tt, 1.53 ns at ss_hot and 1.43 ns at ss_cold. The energies in the table were taken over four cycles from the first clock edge, before the first cycle was left out. The twin then read 243 to 248 fJ at tt depending on the run. Over the three later cycles the kept sizes read 465 fJ against the twin's 248 fJ at tt, 347 against 199 fJ at ss_hot and 281 against 182 fJ at ss_cold.

## 2 Attempts

Every figure in this section is from the schematic, on 2026-12-25. Delays and energies come from `signoff sim signoff/mikrosar.toml comparator_twin --corner tt,ss_hot,ss_cold --samples 0`. Offsets come from `signoff sim signoff/mikrosar.toml comparator_offset_shift --corner ss_hot --samples N`, which bisects 0.75 V and 0.5 V common mode on each sample, with the seeds 1 to N. Each attempt was run in a scratch copy of the project with only the sizes named changed. The sizes are given as width / length in um.

The delays and energies of each attempt are listed in the following table.

| Attempt | Switching pair | Control pair | Delay tt (ns) | Delay ss_hot (ns) | Delay ss_cold (ns) | Energy tt (fJ) |
|---|---|---|---|---|---|---|
| first cut | 10 / 0.3 | 6 / 0.4 | 1.25 | 1.76 | 1.58 | 449 |
| 1 | 10 / 0.13 | 2 / 0.2 | 0.95 | 1.43 | 1.40 | 296 |
| 2 | 4 / 0.3 | 2 / 0.13 | 1.02 | 1.47 | 1.40 | 304 |
| 3 | 6 / 0.3 | 3 / 0.13 | 1.04 | 1.46 | 1.40 | 329 |
| 4 | 8 / 0.3 | 4 / 0.13 | not run | 1.50 | 1.42 | not run |
| 5 | 10 / 0.3 | 6 / 0.13 | 1.16 | 1.57 | 1.45 | 398 |
| 6 | 10 / 0.3 | 6 / 0.2 | 1.21 | 1.64 | 1.49 | 416 |
| kept | 10 / 0.3 | 6 / 0.3 | 1.24 | 1.71 | 1.54 | 440 |

The offsets of the same attempts at ss_hot are listed in the following table. The sample count matters, because the first six seeds give sigmas about a fifth above those of twenty.

| Attempt | Samples | Sigma at 0.75 V (mV) | Sigma at 0.5 V (mV) | Sigma of the shift (mV) |
|---|---|---|---|---|
| first cut | 20 | 3.86 | 3.36 | 1.82 |
| 1 | 6 | 9.43 | 5.27 | 6.20 |
| 2 | 6 | 6.24 | 5.30 | 3.18 |
| 3 | 20 | 5.02 | 4.09 | 2.20 |
| 4 | 10 | 4.91 | 4.62 | 1.50 |
| 5 | 20 | 4.84 | 4.24 | 1.47 |
| 6 | 20 | 4.08 | 3.74 | 1.46 |
| kept | 20 | 3.85 | 3.48 | 1.65 |

Attempts 1 to 4 are faster than the twin at both slow corners, and attempt 3 by 0.07 ns at ss_hot and 0.03 ns at ss_cold. Each of them misses the comparator_offset_sigma row at 0.75 V, or comes within a few tenths of a millivolt of it at ss_hot alone. Attempt 6 holds the row at the locked corners, but at fast, 1.08 V, 125 C (ff_hot_low) and 0.75 V it gave 4.83 mV over 20 samples, against 4.21 mV with the kept sizes and 4.15 mV with the first cut (`signoff sim signoff/mikrosar.toml comparator_offset_shift --corner ff_hot_low --samples 20`, schematic). The kept sizes hold the offset with margin and are slower than the twin by 0.18 ns at ss_hot and 0.11 ns at ss_cold.

## 3 Why the trade is there

Both the speed and the offset come from the same devices acting before the second stage has decided. The control pair and the switching pair speed the comparator up only if they pull the first-stage nodes apart before the reset devices of the second stage let go, near 0.45 V at ss_hot. Their mismatch then enters the decision. At 0.75 V common mode the input pair's sources sit near 0.26 V during the decision, so the switching transistors, gated by first-stage nodes near 0.43 V, run in saturation and set the current, with the input pair above them as a cascode. A hand run at ss_hot with the mismatch-free models showed this bias, and a run of the offset-shift bench with the kit's mismatch on the switching pair alone (10 samples, kept sizes) gave 3.04 mV at 0.75 V against 0.57 mV at 0.5 V. Small, short devices that act early therefore buy delay with offset at high common mode. Large devices act on nodes that carry their own capacitance, which slows the first stage below the twin's.

Changing the second stage moves both comparators. With reset devices of 2 um / 0.3 um and a second tail of 4 um, the comparator gave 1.49 ns at ss_hot against the twin's 1.36 ns (comparator_twin bench, schematic, same date), so the gap did not close.

## 4 Status

The comparator_twin_margin row is missed. With the kept sizes it reads -0.18 ns at ss_hot and -0.11 ns at ss_cold. The best figures at sizes that keep the offset row at every corner with some margin are those of attempt 6, -0.11 ns and -0.06 ns. The row stays pending with these attempts. After the first stage was resized for noise (section 5) and both cells were drawn by the same script and simulated from their extractions, the whole sign-off run at commit ccf7532 read -0.016 ns at ss_hot and -0.128 ns at ss_cold (1.930 against 1.914 ns and 1.995 against 1.867 ns).

## 5 First-stage sizing for noise

The comparator's noise estimate is the .noise run of the first stage held halfway through the integration of a 1 mV decision, integrated up to half the inverse integration time (section 6 of the datasheet). On the extracted layout of the sign-off run it read 285 to 290 uV at ss_hot and 0.5 V common mode, against about 200 uV for the 58 dB SNDR of the model. The input pair, first tail, switching pair and precharge devices were resized to bring it within 200 uV, with the offset sigma, the delay, the load on the top plates and the decisions of the characterisation held.

### 5.1 How the attempts were run

Every figure in this section is from the schematic, on 2026-12-26, with lumped capacitors to vss added inside a scratch copy of the comparator as an estimate of the compact layout's wiring. They are given in the following table. Each attempt changed only the sizes named, in scratch copies of run folders of the project's benches, with the kick neutralisers on floating drains as committed.

| Net | Wiring estimate (fF) |
|---|---|
| stage1_p, stage1_n | 6 each |
| latch_p, latch_n | 5 each |
| src_p, src_n | 3 each |
| tail1 | 3 |
| ck | 3 |
| ckb | 5 |
| outp, outn | 3 each |

The run folders came from `signoff sim signoff/mikrosar.toml comparator_delay --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low --samples 0 --schematic` and `signoff sim signoff/mikrosar.toml comparator_offset --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low --samples 20 --at vcm=0.5,0.75 --schematic`, with the comparator's subcircuit replaced in each folder's cells.spice and ngspice run by hand on one thread. The delay is that of the comparator_delay deck with nominal devices. The noise comes from the characterise_comparator.sp and characterise_noise.sp decks run through measure/characterise.py on mismatch sample 1 (seed 1), because with nominal devices the bisection of the comparator deck lands on exactly zero input and can stay undecided. The offset sigma is over the 20 mismatch samples of the comparator_offset deck (seeds 1 to 20), as signoff computes it. The input capacitance is that of an AC run at 10 MHz into inp with inn at the same common mode, clock held low (reset, the phase in which the bottom plates switch and which sets the gain error). In evaluation the first-stage nodes were held at the level of the noise run.

### 5.2 Attempts

All figures in the following table are at ss_hot. The sizes are width / length in um, and the control (6 / 0.3), reset (3 / 0.3) and neutraliser (3 / 0.13) devices are unchanged unless named.

| Attempt | Input pair | Switching pair | First tail | Precharge | Also changed | Noise at 0.5 / 0.75 V (uV) | Delay (ns) | Offset sigma at 0.75 V (mV) | Input capacitance in reset (fF) |
|---|---|---|---|---|---|---|---|---|---|
| start | 8 / 0.5 | 10 / 0.3 | 4 | 0.5 | | 295 / 370 | 1.94 | 3.70 | 13.1 |
| 1 | 16 / 0.5 | 10 / 0.3 | 4 | 0.5 | | 267 / 371 | 1.73 | not run | 25.4 |
| 2 | 16 / 0.5 | 10 / 0.3 | 8 | 0.5 | | 278 / 396 | 1.68 | not run | 25.5 |
| 3 | 8 / 0.5 | 10 / 0.3 | 2 | 0.5 | | 288 / 336 | 2.11 | not run | 13.1 |
| 4 | 8 / 0.5 | 10 / 0.3 | 4 | 0.5 | control 3 / 0.3 | 302 / 364 | 1.85 | not run | 13.1 |
| 5 | 8 / 0.5 | 10 / 0.3 | 4 | 0.5 | reset 6 / 0.3 | 348 / 531 | 2.34 | not run | 13.1 |
| 6 | 8 / 0.5 | 20 / 0.3 | 4 | 0.5 | | 273 / 306 | 2.09 | not run | 13.2 |
| 7 | 24 / 0.3 | 10 / 0.3 | 4 | 0.5 | | 263 / 518 | 1.63 | not run | 31.9 |
| 8 | 14 / 0.5 | 20 / 0.15 | 4 | 0.5 | | 229 / 257 | 1.65 | not run | 22.4 |
| 9 | 14 / 0.5 | 30 / 0.13 | 4 | 0.5 | | 221 / 237 | 1.71 | not run | 22.6 |
| 10 | 16 / 0.3 | 40 / 0.13 | 4 | 0.5 | | 206 / 221 | 1.66 | 10.19 | 22.0 |
| 11 | 16 / 0.3 | 20 / 0.15 | 4 | 0.5 | | 221 / 312 | 1.54 | 6.92 | 21.8 |
| 12 | 16 / 0.3 | 20 / 0.2 | 4 | 0.5 | | 225 / 287 | 1.59 | 4.18 | 21.9 |
| 13 | 16 / 0.3 | 20 / 0.2 | 4 | 0.5 | neutralisers 6 / 0.3 | 204 / 676 | 1.70 | not run | 21.9 |
| 14 | 16 / 0.3 | 20 / 0.2 | 4 | 3 | | 209 / 250 | 1.64 | not run | 21.9 |
| 15 | 16 / 0.3 | 20 / 0.2 | 3 | 5 | | 201 / 234 | 1.73 | 3.57 | 21.9 |
| 16 | 17 / 0.25 | 20 / 0.2 | 2.5 | 5 | | 190 / 226 | 1.76 | 3.65 | 22.2 |
| 17 | 17 / 0.25 | 16 / 0.2 | 2.5 | 5 | | 207 / 248 | 1.74 | not run | 22.1 |
| 18 | 17 / 0.25 | 16 / 0.2 | 2.5 | 7 | | 195 / 240 | 1.78 | not run | 22.1 |
| kept | 17 / 0.25 | 16 / 0.2 | 2.2 | 7 | | 198 / 231 | 1.82 | 3.60 | 22.1 |

The noise falls with the integration capacitance on the first-stage nodes and with the input pair's gm/I, while the switching pair adds its own channel noise in series with the pair. At the start the input pair gave 63 % of the noise density at 100 MHz, the switching pair 23 %, the control pair 10 % and the bench's 100 ohm sources 4 %. A wider input pair is faster, because it draws more current, but its gate loads the top plates in reset by about 1.5 fF per um of width at 0.5 um length and 1.3 fF per um at 0.25 um. The short channel of the kept pair gives most of the width that the 10 fF budget allows with a gate area (4.25 um2) near the former 4 um2, so its channel charge on the floating plates stays about as before. A smaller first tail alone (attempt 3) lowers gm with the current and gains little. Short switching transistors cost offset at 0.75 V common mode, where their mismatch in saturation reaches the input almost undivided (section 3). At 0.13 um they gave 10.19 mV at ss_hot and 7.58 mV at ff_hot_low (attempt 10), and at 0.2 um 4.18 mV, which the wide precharge devices of attempts 15 and later brought down to about 3.6 mV. These devices couple more of the clock edge into the first-stage nodes, so the integration starts above vdd and lasts longer, and the level at which the noise run holds the nodes rose from 0.72 V to about 0.80 V. Wider neutralisers (attempt 13) lowered the noise at 0.5 V but raised it to 676 uV at 0.75 V, and larger reset devices (attempt 5) hold the second stage until the first-stage nodes are low, where the input pair loses its gm.

### 5.3 Decision after a preset

Attempt 16 met every figure at ss_hot, but at ff_cold the characterisation's delay run went the wrong way in mismatch samples 4 and 5. The 1 mV decision past the bisected offset, which follows a decision on a 50 mV preset, did not flip the latch. The starting sizes (with the same wiring estimate) fail in the same two samples. The bisection starts each decision from the operating point, where the floating sources of the input pair sit near 0.89 V, while in a sequence of decisions they recharge only to about 0.47 V after the tail has pulled them down. The offset therefore differs between the two cases, and by more than 1 mV at ff_cold in those samples. With the input pair, tail and precharge of attempt 16, the switching pairs of 10 / 0.3, 14 / 0.25 and 16 / 0.2 decided correctly in all of samples 1 to 10 at ff_cold, and 12 / 0.3, 16 / 0.3 and 20 / 0.25 failed in one or both of samples 4 and 5. The kept sizes decided correctly in samples 1 to 10 as well.

### 5.4 Kept sizes

The kept sizes were run at every corner. The noise is the range over mismatch samples 1 to 5 of the characterisation decks, the delay is from the comparator_delay deck with nominal devices, and the offset sigma is over 20 samples of the comparator_offset deck, all on the schematic with the wiring estimate, as given in the following table.

| Corner | Noise at 0.5 V (uV) | Noise at 0.75 V (uV) | Delay, start (ns) | Delay, kept (ns) | Offset sigma at 0.5 / 0.75 V (mV) |
|---|---|---|---|---|---|
| tt | 148 to 158 | 176 to 185 | 1.40 | 1.28 | 3.19 / 3.28 |
| ss_hot | 195 to 198 | 228 to 234 | 1.94 | 1.82 | 3.20 / 3.60 |
| ss_cold | 118 to 128 | 143 to 151 | 1.77 | 1.82 | 3.23 / 3.69 |
| ff_cold | 126 to 131 | 155 to 159 | 1.18 | 1.07 | 3.23 / 3.23 |
| ff_hot_low | 214 to 217 | 272 to 288 | 1.51 | 1.31 | 3.16 / 3.47 |

With the starting sizes the same decks gave 288 to 308 / 364 to 372 uV at ss_hot, 218 to 231 / 282 to 287 uV at tt, 172 to 176 / 224 to 227 uV at ss_cold and 331 to 341 / 417 to 433 uV at ff_hot_low (0.5 / 0.75 V). At ff_cold they gave 185 to 195 / 235 to 240 uV in the three samples that decided correctly. The decision past the offset in the same runs took 1.84 to 1.92 ns at ss_hot and 1.82 to 1.97 ns at ss_cold. In every offset run each bisection step reached a settled decision.

The input capacitance of one input is given in the following table (ss_hot unless named, AC at 10 MHz as in section 5.1).

| Condition | Start (fF) | Kept (fF) |
|---|---|---|
| reset, 0.5 V | 13.1 | 22.1 |
| reset, 0.75 V | 12.8 | 21.7 |
| reset, 0.5 V, tt | 13.3 | 22.5 |
| reset, 0.5 V, ff_cold | 13.2 | 22.4 |
| evaluation, first stage held at the noise run's level, 0.5 V | 25.5 | 26.2 |
| evaluation, first stage held at the noise run's level, 0.75 V | 22.5 | 22.7 |

The plates deck of the model bench (`signoff sim signoff/mikrosar.toml model --corner ss_hot,ff_cold --samples 0 --schematic`, no wiring estimate) read 2.3739 pF a plate at ss_hot against 2.3649 pF with the sizes before this section, and the model's gain error rose from 4.16 % to 4.56 % there. The converter bench was not run. At the 6.05 % of the sign-off run at ff_cold, 9 fF more a side is expected to give about 6.5 %, within the 7 % row.

The committed schematic without the wiring estimate gave the following figures. `signoff sim signoff/mikrosar.toml comparator_offset --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low --samples 20 --at vcm=0.5,0.75 -j 4 --schematic` read 3.17 to 3.76 mV (ss_cold at 0.75 V the widest, 3.54 mV at ff_hot_low and 0.75 V). The comparator_delay bench read 1.12 ns at tt, 1.57 ns at ss_hot and 1.56 ns at ss_cold. The comparator_twin bench read margins of 0.30, 0.72 and 0.61 ns at tt, ss_hot and ss_cold, with 496, 379 and 342 fJ a decision against 452, 336 and 270 fJ with the sizes before this section. The model bench gave 207 / 244 uV and 59.3 dB SNDR at ss_hot, nominal devices. The twin of that bench still had the former input pair, tail and precharge sizes, before it was drawn.

### 5.5 Sizing on the extracted layout

The compact layout carries more wiring than the estimate of section 5.1 (about 18 fF on each first-stage node against 6 fF), and with the kept sizes its extraction read 208.9 uV at ss_hot and 0.5 V, nominal devices, above the 200 uV aim. The first tail and the input pair were then changed on the drawn cell. Each attempt is a copy of the project at commit 9fdcb8f with the sizes edited in the schematic, the twin and the layout script's device table, drawn and extracted by `signoff sim`, and run with `signoff sim signoff/mikrosar.toml model --corner ss_hot --samples 0` and `signoff sim signoff/mikrosar.toml comparator_delay --corner ss_cold,ss_hot --samples 0` on 2026-12-26. The figures are given in the following table (extracted comparator, nominal devices, noise estimate and gain error from the model's characterisation at ss_hot).

| Input pair (um) | First tail (um) | Noise at 0.5 / 0.75 V (uV) | Delay at ss_hot / ss_cold (ns) | Model SNDR at ss_hot (dB) | Model gain error at ss_hot (%) |
|---|---|---|---|---|---|
| 17 / 0.25 | 2.2 | 208.9 / 251.0 | 1.951 / 2.053 | 59.11 | 4.65 |
| 17 / 0.25 | 2.0 | 200.0 / 241.6 | 1.989 / 2.087 | 59.23 | 4.65 |
| 19 / 0.25 | 2.2 | 203.2 / 238.4 | 1.929 / 2.014 | 59.09 | 4.74 |
| 19 / 0.25 | 2.0 | 194.5 / 242.8 | 1.968 / 2.049 | 59.23 | 4.74 |
| 20 / 0.25 | 2.2 | 200.6 / 239.2 | 1.922 / 1.999 | 59.05 | 4.79 |
| 20 / 0.25 | 2.0 | 192.1 / 243.6 | 1.960 / 2.033 | 59.20 | 4.79 |
| 21 / 0.25 | 2.0 | 189.9 / 244.5 | 1.953 / 2.019 | 59.15 | 4.84 |
| 22 / 0.25 | 2.0 | 187.8 / 245.6 | 1.948 / 2.007 | 59.14 | 4.88 |

A narrower first tail lengthens the integration and lowers the noise at the cost of delay, and a wider input pair wins the delay back through its current while its gate loads the top plates (about 0.05 % of gain error a micrometre of width). The input pair of 21 um with the 2.0 um tail was kept. It leaves 5 % of the noise aim and 0.08 ns of the 2.1 ns own delay row at ss_cold. On the converter bench at ff_cold with 5 mismatch samples (`signoff sim signoff/mikrosar.toml converter --corner ff_cold --samples 5`, same copy) it gave 6.67 to 6.81 % of gain error against the 7 % row, and 6.68 % on nominal devices.

