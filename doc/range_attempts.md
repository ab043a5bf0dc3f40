# Range: attempts on the gain error

The converter samples on the top plates and steps the bottom plates between vref (0.5 V) and ground, so its range is 1.0 V peak-to-peak only for an array with nothing else on its top plate. Every femtofarad on the plate and every part of the sampler's charge-injection pedestal that follows the input raises the gain, and codes 0 and 1023 are reached below +/-0.5 V. The error budget holds the gain error at 7 % or less at every corner, at most 4 % from the plate's parasitic and at most 3 % from the pedestal, so that the outer DC inputs of +/-0.448 V convert at least 20 LSB inside the ends. This note records the starting point, three attempts, one lever each and each built on the one before, and the design kept, which is attempt 3.

## 1 Starting point

The first cut used a 1.15 um unit capacitor (2.17 fF, 1.11 pF a side), a transmission gate with an nMOS of 3/0.7 um and a pMOS of 13/0.5 um, and an estimate of 15 fF of top-plate wiring. Its gain error was 8.68 to 8.73 % at tt, 7.44 to 7.51 % at ss_hot, 7.44 to 7.57 % at ss_cold and 10.07 to 10.11 % at ff_cold over 5 mismatch samples (whole sign-off run at 3922e35, 2026-12-26), and the outer inputs at ff_cold converted to codes 2 to 8 and 1012 to 1018.

The 15 fF was low. The top plate of a drawn array joins its units by TopMetal1 strips over the columns, and an estimate from the kit's extraction coefficients puts those strips alone at about 29 fF at a 3.5 um unit pitch, before the route to the comparator. The wiring estimate is now 32 fF a side in cells/mikrosar.sp and in every bench that stands in for the converter's front end, and the comparator's input, 15.5 fF at 0.75 V in an AC run of the extracted cell at tt, is added in the settling bench, which has no comparator. With that estimate the first cut read a gain error of 10.23 % at tt and 8.93 % at ss_hot, and at ff_cold the input of +0.448 V converted to code 1023, so the line could not be fitted.

## 2 Measurement

Each attempt was run from its own copy of the tree on 2026-12-26, with `signoff sim signoff/mikrosar.toml BENCH --corner CORNER --samples 0`, nominal devices, the comparator extracted and every other block on its schematic. The starting point is commit 5eb7d20 with the wiring estimate raised, attempt 1 is commit 1b5bf32, attempt 2 is 1b5bf32 with the gate of section 3.2, and attempt 3 is the sampler of commit ec878c3. The figures come from these benches:

| Figure | Bench | Reading |
|---|---|---|
| Gain error | converter | slope of the best-fit line through the eight DC codes, less one |
| Plate parasitic | model | the plates deck's MSB step against its ideal of 240/512 of vref, as (ideal / step - 1) |
| Pedestal gain, THD | sampler | held samples of a full-scale 2.42 MHz sine |
| THD at fs, 1.08 V, -40 C | sampler, through benches/crossings.toml | as above, corner fs_cold_low |
| Hold droop | model at ff_hot_low | differential droop by decision 10 with 1.0 V and 0.965 V a side, stepped as in a conversion |
| Analog power | converter at tt | mean power from vdd, vref and vddd over the eight conversions |

The gain error of one nominal run is read from integer codes, so two designs a tenth of a percent apart can read alike. The model's MSB step of attempt 1 first read 232.7 mV instead of 227.0 mV, because the wider drivers slowed the edges that the step's fit window ended on. That fit was mended before the figures of attempts 1 to 3 were taken (doc/failures/model_step_window.md). The starting point's figures come from the old fit, which reads the first cut's steps within 0.01 mV of the mended one.

## 3 Attempts

### 3.1 Attempt 1: a larger unit capacitor

The unit capacitor grows to a 1.6 um square, 4.10 fF, so each array is about 2.10 pF. The wiring's, the comparator's and the sampler's shares of the array fall by a factor of 1.9, and so does the pedestal's gain, whose charge is shared with the whole plate. The TopMetal1 strips set the pitch, not the unit, so the wiring estimate stays at 32 fF. Both widths of every driver finger grow by the same factor of 1.9 (nMOS 0.57 um, pMOS 7.6 um), which keeps every time constant of the array. The sampler was left as it was.

The gain error fell to 4.7 to 6.3 %, inside the budget at every corner. The sampler, now loaded by twice the capacitance, tracked with twice the time constant, and its THD missed the row at ss_hot (-64.9 dBc) and fell to -60.4 dBc at fs, 1.08 V, -40 C. The same gate widened by 1.4 (nMOS 4.2/0.7 um, pMOS 18.2/0.5 um) still read -66.9 dBc at ss_hot and -60.8 dBc at fs, with a pedestal gain of 3.19 % at ff_cold, which would take the gain error back to about 7 %. So a larger array alone does not hold the sampler's row, and its gate must carry less channel charge for its conductance.

### 3.2 Attempt 2: a gate with less channel charge

For the same conductance a channel of length L needs a gate area that grows as L squared, and the pedestal's gain is that channel's charge. The gate was swept on the 2.10 pF array with the pMOS at 0.25 to 0.4 um and the nMOS at 0.5 to 1.0 um, 41 sizes in all, each at the four corners and at fs, 1.08 V, -40 C. The sweep reran the decks that `signoff sim` wrote for the sampler bench at each corner, with the sampler subcircuit replaced, in ngspice 45, and read them with measure/sampler.py. The sizes that bound the choice are given in the following table (held THD in dBc, pedestal gain at ff_cold, plate load of one sampler in hold at tt). The first group has one finger a device and the second two.

| nMOS (um) | pMOS (um) | tt | ss_hot | ss_cold | ff_cold | fs, 1.08 V, -40 C | Pedestal at ff_cold (%) | Plate load (fF) |
|---|---|---|---|---|---|---|---|---|
| 3 / 0.7 | 13 / 0.5 | -72.4 | -64.9 | -70.3 | -72.7 | -60.4 | 2.24 | 24.8 |
| 5.7 / 0.7 | 15 / 0.3 | -69.6 | -68.2 | -66.5 | -73.5 | -61.9 | 2.10 | 32.5 |
| 7.5 / 0.7 | 20 / 0.3 | -66.8 | -68.0 | -60.7 | -70.9 | -59.8 | 2.78 | 43.2 |
| 6 / 0.7 | 18 / 0.3 | -68.7 | -65.4 | -72.1 | -72.2 | -63.9 | 2.36 | 37.6 |
| 4 / 0.5 | 16 / 0.3 | -73.3 | -65.9 | -63.9 | -75.4 | -67.7 | 1.60 | 31.1 |
| 6 / 0.7 | 17 / 0.25 | -68.6 | -63.3 | -71.5 | -72.5 | -67.5 | 2.02 | 36.1 |
| 5 / 0.6 | 15 / 0.3 | -71.0 | -69.6 | -69.7 | -74.8 | -62.2 | 1.81 | 31.3 |
| 5 / 0.6, 2 fingers | 15 / 0.3, 2 fingers | -70.8 | -68.5 | -71.0 | -74.5 | -64.0 | 1.94 | 23.2 |
| 4.5 / 0.6, 2 fingers | 15 / 0.3, 2 fingers | -71.5 | -65.0 | -64.2 | -74.4 | -68.0 | 1.86 | 22.6 |
| 5 / 0.6, 2 fingers | 16 / 0.3, 2 fingers | -70.8 | -66.7 | -67.6 | -74.1 | -66.5 | 2.02 | 24.3 |
| 5 / 0.55, 2 fingers | 15 / 0.3, 2 fingers | -70.6 | -72.2 | -70.9 | -75.2 | -62.3 | 1.86 | 23.2 |
| 5.2 / 0.55, 2 fingers | 16 / 0.3, 2 fingers | -70.6 | -71.3 | -71.3 | -74.7 | -63.4 | 1.98 | 24.6 |

Attempt 2 is the nMOS at 5/0.6 um and the pMOS at 15/0.3 um, one finger each. Its pedestal gain is 0.75 to 1.81 % against 1.07 to 2.24 % for the first cut's gate on the same array, for about the same conductance at ss_hot. The gate now limits THD by tracking rather than by its pedestal, and the balance of the two devices across the corners matters again. ss_hot asks for a stronger nMOS against the pMOS, and fs at 1.08 V and -40 C for a weaker one. Larger devices did not help, because the channel charge that tracks the input is a nonlinear capacitance that the 100 ohm source must drive (5.7/15 um read -61.9 dBc at fs, 7.5/20 um -59.8). Turning the pMOS off before the nMOS changed nothing on the first cut's gate and array (pedestal gain within 0.07 % at every corner), because the two devices' turn-off instants are set by their thresholds against the input, not by an inverter delay. The shorter channels widen the devices, and the plate load grew from 24.8 to 31.3 fF at tt.

### 3.3 Attempt 3: the plate's junctions

The sampler adds the drain junctions of its signal gate and of its off-state replica to the plate, since both sit on it. With two fingers a device and the plate on the shared inner drain, the kit's junction area on the plate falls from 0.34 to 0.19 um per um of width, and the sidewall from about twice the width to once. The replica must stay equal to the signal gate to cancel the hold leakage at ff, 1.08 V, 125 C (doc/sampler_attempts.md, section 4), so it takes the same two fingers. The well switches are not on the plate, and their sizes were left.

With two fingers the plate load fell from 31.3 to 23.2 fF at tt, and the gate's balance moved, so it was swept again (second group of the table). The gate kept has the nMOS at 5.2/0.55 um and the pMOS at 16/0.3 um, two fingers each. It meets the THD row with at least 4.6 dB to spare at the four corners. With the nMOS at 5/0.6 um and the pMOS at 15/0.3 um, ss_hot stood 2.8 dB closer to the row.

## 4 Figures

The figures of the starting point and of each attempt are given in the following tables. The first cut is the sign-off run at 3922e35 with the wiring estimate of 15 fF, and its gain error is the range over 5 samples there.

The gain error (%) is given in the following table.

| Design | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| First cut | 8.68 to 8.73 | 7.44 to 7.51 | 7.44 to 7.57 | 10.07 to 10.11 |
| First cut, 32 fF wiring | 10.23 | 8.93 | 8.90 | +0.448 V at code 1023 |
| Attempt 1, 1.6 um unit | 5.43 | 4.77 | 4.72 | 6.29 |
| Attempt 2, short channels | 5.29 | 4.52 | 4.52 | 6.05 |
| Attempt 3, two fingers | 5.09 | 4.35 | 4.32 | 6.05 |

The plate parasitic and the pedestal gain (% of the array) are given in the following table, in the order tt, ss_hot, ss_cold, ff_cold.

| Design | Plate parasitic | Pedestal gain |
|---|---|---|
| First cut, 32 fF wiring | 6.60, 6.14, 6.09, 7.18 | 3.18, 2.36, 2.36, 4.11 |
| Attempt 1 | 3.49, 3.24, 3.21, 3.81 | 1.67, 1.07, 1.11, 2.24 |
| Attempt 2 | 3.80, 3.54, 3.51, 4.14 | 1.28, 0.82, 0.75, 1.81 |
| Attempt 3 | 3.48, 3.20, 3.19, 3.81 | 1.44, 0.98, 0.91, 1.98 |

The sampler's held THD (dBc) is given in the following table.

| Design | tt | ss_hot | ss_cold | ff_cold | fs, 1.08 V, -40 C |
|---|---|---|---|---|---|
| First cut, 32 fF wiring | -67.9 | -67.2 | -74.7 | -71.0 | -64.9 |
| Attempt 1 | -72.4 | -64.9 | -70.3 | -72.7 | -60.4 |
| Attempt 2 | -71.0 | -69.6 | -69.7 | -74.8 | -62.2 |
| Attempt 3 | -70.6 | -71.3 | -71.3 | -74.7 | -63.4 |

The hold droop at ff, 1.08 V, 125 C (differential, by decision 10, in LSB of 0.98 mV), the analog power at tt and the sampler's plate load at tt are given in the following table. The still-plate column is the droop that the plate would show at its still rate over the whole conversion, for comparison.

| Design | Droop at 1.0 / 0.965 V, stepped | Still plate at 0.965 V | Analog power (uW) | Plate load (fF) |
|---|---|---|---|---|
| First cut, 32 fF wiring | -0.090 / -0.030 | -0.61 | 42.96 | 24.8 |
| Attempt 1 | -0.044 / -0.005 | -0.27 | 51.23 | 24.8 |
| Attempt 2 | -0.041 / +0.005 | -0.37 | 51.42 | 31.3 |
| Attempt 3 | -0.041 / +0.007 | -0.43 | 51.22 | 24.6 |

The analog power rose by 8 uW, almost all of it on vddd, where the interface cells now charge driver gates twice as wide (19.5 against 13.2 uW). The power row allows 120 uW.

## 5 Design kept

Attempt 3 is kept: the 1.6 um unit, the drivers widened with it, and the short-channel gate in two fingers. The model's SNDR on nominal devices reads 58.8, 58.1, 59.6 and 59.5 dB at tt, ss_hot, ss_cold and ff_cold and 57.0 dB at ff_hot_low (model runs of attempt 3), against 58.3, 57.5, 59.5, 58.9 and 56.6 dB for the first cut with the same wiring, because the comparator's kickback and the sampled kT/C are now shared with twice the capacitance. The whole sign-off run quotes the figures with mismatch (datasheet, section 5).

The larger array and the wider gate cost simulation time. A converter transient at ss_cold on nominal devices took 99 CPU seconds at commit 5eb7d20 and 109 at commit 9bc77a6, the two run side by side, and the whole sign-off run took 28 min 28 s and 186.9 CPU minutes on 8 cores at 9bc77a6 against 25 min 10 s and 171.7 CPU minutes at 3922e35, with the sampler's mismatch row of 5 runs added.

The gate misses -66 dBc at fs, 1.08 V, -40 C by 2.6 dB, where the first cut missed by 1.0 dB. Five gates of the sweep on the 2.10 pF array met it there, and each stood within a dB of the row at ss_hot or missed it (-66.7 to -61.0 dBc), while ss_hot is a locked corner with a mismatch row. The crossing stays in signoff/pending.
