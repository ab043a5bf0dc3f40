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

The comparator_twin_margin row is missed. With the kept sizes it reads -0.18 ns at ss_hot and -0.11 ns at ss_cold. The best figures at sizes that keep the offset row at every corner with some margin are those of attempt 6, -0.11 ns and -0.06 ns. The row stays pending with these attempts.
