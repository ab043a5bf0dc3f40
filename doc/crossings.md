# mikrosar crossing runs

## 1 Corners

The specification's corners hold slow devices at 1.08 V at both ends of the temperature range and fast devices at 1.32 V and -40 C. Each block's shortest bench was run once more at the crossings that the operating range allows, outside CI, by `make crossings` (benches/crossings.toml, which adds these corners to the converter's own configuration). The corners are listed in the following table.

| Corner | MOS | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.08 | -40 | wcs (a locked corner, slow and cold) |
| ff_hot_low | ff | 1.08 | 125 | bcs (the project's own corner in signoff/mikrosar.toml) |
| sf_cold_low | sf | 1.08 | -40 | wcs |
| fs_cold_low | fs | 1.08 | -40 | wcs |
| ss_hot_bcs | ss | 1.08 | 125 | bcs, passives against transistors |
| ff_cold_wcs | ff | 1.32 | -40 | wcs, passives against transistors |

## 2 Results

Every figure below comes from one `signoff sim benches/crossings.toml BENCH --corner CORNER` run, on 2026-12-26, with the comparator extracted from its drawn layout (capacitance only) and every other block from its schematic. The delay and offset benches are those of the comparator rows, the settling bench drives one side's array through the real drivers, and the sampler bench reads held samples of a full-scale 2.42 MHz sine.

The comparator's delay (1 mV at 0.5 V common mode) and offset sigma are given in the following table, for the comparator as redrawn and resized for noise (commit 38538dd, `signoff sim benches/crossings.toml BENCH --corner CORNER` with 0 samples for the delay and 5 for the offset). The offsets come from five mismatch samples (seeds 1 to 5), so they show that the bench works at each corner, not the sigma that a row would read.

| Corner | Delay (ns) | Offset sigma at 0.5 V (mV) | Offset sigma at 0.75 V (mV) |
|---|---|---|---|
| ss_cold | 1.995 | 0.96 | 1.87 |
| ff_hot_low | 1.356 | 1.49 | 3.05 |
| sf_cold_low | 1.599 | 1.00 | 2.03 |
| fs_cold_low | 1.443 | 1.07 | 2.03 |
| ss_hot_bcs | 1.930 | 1.28 | 2.66 |
| ff_cold_wcs | 1.139 | 1.04 | 1.63 |

Every delay is within the 2.5 ns row and the drawn cell's own 2.1 ns, and every sigma within 5 mV. The first drawing read 2.34, 1.74, 1.87, 1.65, 2.42 and 1.37 ns at these corners in this order, and five-sample sigmas of 5.5 to 7.6 mV, because seeds 1 to 5 then held two samples near -8 mV.

The DAC settling and sampler figures come from a rerun of both benches at each crossing with the redrawn and resized comparator, on 2026-12-26 (`signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0` on a clean clone of commit ccf7532), with the 1.6 um array unit, the widened drivers, the short-channel sampler gate, three tracking cycles, all ten groups stepped through the converter's boundary cells and 58 fF on the settling bench's plate for the comparator's input and the wiring. They are given in the following table.

| Corner | Settling error 6 ns after a step (LSB) | Plate return error (LSB) | Sampler THD (dBc) | Pedestal gain (%) |
|---|---|---|---|---|
| ss_cold | 0.007 | 0.001 | -71.1 | 0.90 |
| ff_hot_low | 0.003 | 0.003 | -70.0 | 1.57 |
| sf_cold_low | 0.002 | 0.002 | -77.0 | 1.08 |
| fs_cold_low | 0.003 | 0.003 | -63.5 | 1.09 |
| ss_hot_bcs | 0.004 | 0.000 | -71.6 | 1.20 |
| ff_cold_wcs | 0.001 | 0.023 | -75.8 | 1.63 |

The settling rows hold with a margin of at least ten at every crossing. With the comparator of commit 9bc77a6 the sampler read -71.3, -71.1, -76.6, -63.4, -71.5 and -75.8 dBc at these corners in this order, and the settling figures differed by at most 0.001 LSB. Before the range work the same benches read a sampler THD of -74.7, -68.2, -75.9, -65.0, -67.0 and -72.0 dBc at these six corners in this order, with the earlier gate on the 1.11 pF array.

## 3 Misses

The sampler misses its -66 dBc line at fs, 1.08 V, -40 C by 2.5 dB (1.0 dB with the earlier gate). The fast nMOS outweighs the slow pMOS near mid-range there, and every gate of the range work's sweep that restored the balance there stood within a dB of the row at ss_hot or missed it (doc/range_attempts.md, section 5). It is listed in signoff/pending rather than kept as a row, because the one size that met both (-66.5 dBc there and -66.7 dBc at ss_hot) stood 0.7 dB from the row at ss_hot, where five mismatch samples spread the kept gate's THD over 0.9 dB.

The sampler's hold droop at ff, 1.08 V, 125 C read 1.7 LSB at 1.0 V and 4.4 LSB at 1.05 V over 140 ns in a hand run of the sampler deck with DC inputs, with the plate held still and the earlier gate on the 1.11 pF array (doc/sampler_attempts.md, section 4). In a conversion the higher plate steps below its input one period after sampling, and the plates deck, which steps the groups that way with the comparator deciding, gives -0.011 to -0.015 LSB with 1.0 V a side and +0.067 to +0.072 LSB with 0.965 V by decision 10 for the kept design (whole sign-off run at ccf7532, ff_hot_low, samples 1 to 5). That is within the 0.25 LSB that the budget allows each error when the comparator fires, and the model carries it. The model's SNDR at that crossing reads 58.43 to 58.66 dB in the same run, within its 56 dB row.
