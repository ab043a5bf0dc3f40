# Sampler: attempts on the transmission gate

The sampler is a plain transmission gate from each input to its top plate, with an equal gate that is always off from the other side's input. The specification fixes a plain gate, so the gate is not boosted. Its distortion must stay at or below -66 dBc THD so that the converter's error budget closes (architecture, section 4). This note records the three attempts made on the first cut's gate and the gate that was kept. Every figure comes from the schematics with the kit's models, nominal devices and no mismatch. Nothing is drawn yet.

## 1 The gate as kept

Both bodies follow the input while tracking and return to the rails in hold. The nMOS sits in an isolated p-well (the kit's isolbox) whose body switches between the input and vss, and the pMOS n-well switches between the input and vdd. Neither threshold then moves with the input through body effect. The devices are listed in the following table.

| Device | Size (um) | Body | Gate | Role |
|---|---|---|---|---|
| xtg_n | 5.2 / 0.55, two fingers | pwell | smp | signal nMOS |
| xtg_p | 16 / 0.3, two fingers | well | smpb | signal pMOS |
| xoff_n, xoff_p | as xtg_n and xtg_p | vss, vdd | vss, vdd | off replica from xin |
| xinv_n, xinv_p | 3 / 0.13, 6 / 0.13 | rails | smp | smpb inverter |
| xdel_n, xdel_p | 0.5 / 0.13, 1 / 0.13 | rails | smpb | smpd, late copy of smp |
| xwell_n, xwell_p | 0.5 / 0.13, 1 / 0.13 | vss, well | smp, smpb | n-well to the input while tracking |
| xwell_h | 1 / 0.13 | vdd | smpd | n-well to vdd in hold |
| xpw_n, xpw_p | 0.5 / 0.13, 1 / 0.13 | pwell, well | smp, smpb | p-well to the input while tracking |
| xpw_h | 0.5 / 0.13 | vss | smpb | p-well to vss in hold |
| xiso | isolbox 10 x 6 | | | isolated p-well, deep n-well on vdd |

The n-well reaches vdd only after smpb has turned the pMOS off, so its hold switch never overlaps its track switches. The replica's bodies stay at the rails. A replica body at the other side's input would forward-bias the replica's junction on this plate while the two inputs differ. The n-well to substrate capacitance has no model in the kit's library, and 20 fF is assumed.

The signal and replica devices were resized by the range work, which moved the array to a 1.6 um unit (2.10 pF a side) and cut the pedestal's gain with short channels and the plate's junctions with two fingers (doc/range_attempts.md). Until then the gate had an nMOS of 3/0.7 um and a pMOS of 13/0.5 um, one finger each, on the 1.11 pF array, and every figure below, through section 4, belongs to that gate. The kept gate's figures are in doc/range_attempts.md and the datasheet.

That earlier gate met the row at the four locked corners. The figures are given in the following table, each from one run of `signoff sim signoff/mikrosar.toml sampler --corner CORNER --samples 0` (and `sampler_load` for the plate load) on 2026-12-25, on the schematics.

| Corner | THD (dBc) | SNDR (dB) | Pedestal gain (%) | Plate load (fF) | Share of 1.11 pF |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | -67.9 | 67.9 | +3.18 | 24.8 | 2.2 % |
| ss_hot, 1.08 V, 125 C | -67.0 | 67.0 | +2.38 | 26.3 | 2.4 % |
| ss_cold, 1.08 V, -40 C | -74.4 | 74.4 | +2.36 | 25.7 | 2.3 % |
| ff_cold, 1.32 V, -40 C | -71.1 | 71.1 | +4.10 | 23.7 | 2.1 % |

The pedestal gain is a gain error that the converter reads. It is harmless to THD, and only its nonlinear part counts in the row.

With three tracking cycles, the sampler rows of the whole sign-off run at c519e5f (clean clone, 2026-12-26, schematics with the extracted comparator as load) read a THD of -67.8, -67.2, -74.7 and -70.9 dBc and a pedestal gain of 3.22, 2.40, 2.39 and 4.17 % at tt, ss_hot, ss_cold and ff_cold, and the same plate loads of 24.8, 26.3, 25.7 and 23.7 fF.

## 2 Measurement

The testbench (benches/sampler.sp) holds both samplers on the real arrays, with every bottom plate at vref through the real drivers, whose inputs are held low by the converter's own interface cells. The comparator loads both plates, with its clock held high so that it stays in reset. smp comes from an sg13g2_buf_4 on vddd behind 50 ohm with 100 ps edges, high for three of every 14 periods of 70 MHz, the converter's three tracking cycles, which the deck takes from its one parameter track. The attempts below and the table of section 1 were run when the converter tracked for four cycles; section 1 ends with the figures at three. The input is a 2.4219 MHz differential sine of 1.0 V peak-to-peak at 0.75 V common mode through 100 ohm a side, which puts 31 cycles in 64 samples at 5 MS/s. Three conversions settle first.

Each held sample is read half a clock after the sample drive falls, where the first decision would fire, so the tracking error and the pedestal both count. measure/sampler.py takes THD (harmonics 2 to 9, folded about Nyquist) and SNDR of the 64 held differential samples with measure/spectrum.py, and fits the held samples against the source's differential at the sampling instant for the pedestal gain. It also prints the THD of the plate just before the sampling edge, which is the tracking error alone and is quoted below as "tracking". A run takes 46 to 56 CPU seconds. A 2 ns step limit read THD within 0.01 dB of a 0.2 ns limit (first cut, tt).

The plate load (benches/sampler_load.sp) is the capacitance that one sampler in hold adds to its plate at 0.75 V, from an AC run at 1 MHz. It contains the junctions and overlaps of the signal gate and the replica.

The attempts were run by ngspice 45 on the decks that `signoff sim` wrote for the locked corners on 2026-12-25, with the attempt's sampler subcircuit in place of the cell's. Their plate loads come from the same AC circuit at tt.

## 3 Attempts

The first cut (nMOS 4/0.5 um, pMOS 12/0.5 um, n-well on vdd, body of the nMOS on vss) is the baseline. Its figures and those of each attempt are given in the following table. Pedestal gains are listed in the order tt, ss_hot, ss_cold, ff_cold.

| Gate | tt | ss_hot | ss_cold | ff_cold | Pedestal gain (%) | Plate load at tt |
|---|---|---|---|---|---|---|
| First cut | -54.6 | -55.8 | -51.3 | -62.6 | 3.44, 2.71, 2.56, 4.39 | 25.1 fF, 2.3 % |
| A, switched n-well | -59.4 | -58.9 | -59.9 | -66.5 | 2.87, 2.11, 2.09, 3.83 | 25.1 fF, 2.3 % |
| B, A with nMOS 6/1 um, pMOS 16/0.5 um | -58.7 | -69.8 | -61.6 | -60.4 | 5.11, 3.63, 3.32, 7.05 | 34.6 fF, 3.1 % |
| C1, A with half-size dummies | -59.6 | -58.8 | -59.4 | -73.5 | -0.82, -1.02, -0.89, -0.68 | 80.1 fF, 7.2 % |
| C2, A with the nMOS in an isolated p-well | -65.4 | -60.7 | -55.5 | -70.7 | 2.84, 2.09, 2.07, 3.71 | 25.1 fF, 2.3 % |
| Kept, C2 with nMOS 3/0.7 um, pMOS 13/0.5 um | -67.9 | -67.0 | -74.4 | -71.1 | 3.18, 2.38, 2.36, 4.10 | 24.8 fF, 2.2 % |

THD is in dBc of held samples.

### 3.1 Attempt A: n-well switched with the input

The pMOS n-well follows the input while tracking and returns to vdd in hold, through three small switches, with the first cut's sizes. The pMOS threshold no longer rises near the bottom of the range, so ss_cold improved by 8.6 dB. Tracking alone read -59.5 dBc at ss_cold, -58.3 at ss_hot and -59.7 at tt, so the sizes, not the pedestal, limited every corner except ff_cold. There the held samples read -66.5 dBc against -82.3 for tracking.

### 3.2 Attempt B: sizes for a flat time constant

With the well of attempt A, the earlier continuous-tracking sweep's best sizes (nMOS 6/1 um, pMOS 16/0.5 um) tracked with -68.6 dBc at tt, -77.4 at ss_hot, -68.1 at ss_cold and -89.7 at ff_cold. The held samples were far worse at tt and ff_cold, because the pedestal's cubic term grew with the nMOS gate area. The other sizes tried are given in the following table (held THD in dBc).

| nMOS (um) | pMOS (um) | ss_cold | ff_cold |
|---|---|---|---|
| 4 / 1 | 12 / 0.5 | -60.7 | -63.3 |
| 6 / 1 | 12 / 0.5 | -57.1 | -61.2 |
| 6 / 1 | 20 / 0.5 | -61.8 | -59.2 |
| 8 / 1 | 16 / 0.5 | -56.7 | -59.0 |
| 8 / 2 | 12 / 0.5 | -53.4 | -55.4 |
| 6 / 1 | 16 / 1 | -50.6 | -59.6 |

No size met -66 dBc at both ss_cold and ff_cold. A flat tracking time constant asks for a larger nMOS near mid-range at ss_cold, and the pedestal asks for a smaller one.

### 3.3 Attempt C: the pedestal

Two ways of cutting the pedestal were tried on attempt A's gate.

Half-size dummies on the opposite phase (C1: nMOS 2/0.5 um on smpb and pMOS 6/0.5 um on smpd, drain and source on the plate) took the pedestal's gain from +2.9 % to -0.8 % at tt and its cubic term at ff_cold to -73.5 dBc. Tracking still held the other corners near -59 dBc. The dummies are on in hold and add 55 fF of channel to each plate, which takes the plate load to 7.2 % of the array against the 5 % that the budget allows for every parasitic together. A run also took 254 to 356 CPU seconds instead of about 50. C1 was not kept.

The nMOS in an isolated p-well (C2) removes its body effect, so its channel charge, and the part of it that lands on the plate, becomes linear in the input. With the nMOS body tied to the input and nothing else changed, ff_cold went from -66.5 to -70.6 dBc. The switched p-well of C2 gave -70.7 dBc there, and -65.4 at tt. Without body effect the nMOS conducts more at the top of the range, so the gate's balance moved and ss_cold fell to -55.5 dBc.

The gate kept is C2 resized. A sweep on C2 with the stronger smpb inverter is given in the following table (held THD in dBc, blank where not run). The last column is the crossing at fs, 1.08 V and -40 C (section 4).

| nMOS (um) | pMOS (um) | tt | ss_hot | ss_cold | ff_cold | fs, 1.08 V, -40 C |
|---|---|---|---|---|---|---|
| 4 / 1 | 12 / 0.5 | -64.8 | -64.8 | -67.6 | -69.1 | |
| 3 / 1 | 12 / 0.5 | -65.3 | | -64.4 | | |
| 4 / 1 | 10 / 0.5 | -65.1 | | -59.2 | | |
| 4 / 0.7 | 12 / 0.5 | -66.0 | | -58.9 | | |
| 5 / 0.7 | 12 / 0.5 | -64.9 | | -55.1 | | |
| 2.5 / 0.7 | 12 / 0.5 | | | -65.7 | | |
| 3 / 0.6 | 12 / 0.5 | | | -66.1 | | |
| 2.75 / 0.7 | 12 / 0.5 | | | -72.8 | | -65.2 |
| 2.75 / 0.7 | 13 / 0.5 | | -65.0 | | | -67.4 |
| 2.75 / 0.7 | 14 / 0.5 | | -63.8 | | | -68.7 |
| 3 / 0.7 | 12 / 0.5 | -68.1 | -68.7 | -72.2 | -71.6 | -63.2 |
| 3 / 0.7 | 14 / 0.5 | -67.5 | -65.5 | -69.6 | -70.6 | -66.9 |
| 3 / 0.7 | 13 / 0.5 | -67.9 | -67.0 | -74.4 | -71.1 | -65.2 |

A wider pMOS helps the crossing at fs and costs ss_hot, so no size met -66 dBc at both. The 13 um pMOS keeps 1 dB of margin at ss_hot and misses fs by 0.8 dB.

The smpb inverter at 3/6 um read 0.2 to 0.8 dB better than at 1/2 um with nMOS 4/1 um, over the four corners. A local two-inverter driver for the nMOS gate gained another 0.2 dB at tt and was left out. A resistor in the nMOS gate, which slows and delays its edge, lost 0.7 dB (1 kohm) and 1.2 dB (3 kohm). At 11 cycles in 64 samples (0.85 MHz) the 4/1 um gate read the same -64.8 dBc at tt as at 2.42 MHz, so the remaining distortion at tt is a static function of the input, the pedestal, not an aperture error.

## 4 Crossings and hold droop

The kept gate was run once at three crossings that the operating range allows, through a configuration that includes signoff/mikrosar.toml and adds the three corners (kept in build/ and not committed), with `signoff sim build/crossings.toml sampler --corner CORNER --samples 0` on 2026-12-25. The figures are given in the following table.

| Crossing | THD (dBc) | Pedestal gain (%) |
|---|---|---|
| fs, 1.08 V, -40 C | -65.2 | +2.87 |
| sf, 1.08 V, -40 C | -76.0 | +2.93 |
| ff, 1.08 V, 125 C | -68.1 | +3.47 |

At fs, 1.08 V and -40 C the row is missed by 0.8 dB. The fast nMOS outweighs the slow pMOS near mid-range there, as a wider nMOS does at ss_cold (4/0.7 um read -58.9 dBc). The gate's linearity rests on the balance of its two devices at low supply and low temperature, and no fixed ratio holds that balance across the process corners.

Hold droop was measured at ff, 1.08 V and 125 C with DC inputs, as the slope of each plate from the first decision to 140 ns after the sampling instant, times 140 ns. The runs were made by hand with ngspice 45 on the deck that `signoff sim` wrote for ff_cold, with the temperature, the supply and the two sources changed. Each input stays at the level it was sampled at, so the signal gates see only the pedestal across them. The figures are given in the following table, in LSB of 0.98 mV.

| Inputs (V) | Gate | top_p | top_n | Differential |
|---|---|---|---|---|
| 1.0 and 0.5 | kept | -1.34 | +0.40 | -1.74 |
| 1.05 and 0.45 | kept | -3.36 | +1.02 | -4.37 |
| 1.0 and 0.5 | first cut | -0.56 | +0.33 | -0.89 |
| 1.05 and 0.45 | first cut | -3.01 | +0.94 | -3.95 |

With both replicas removed, the gate with a 12 um pMOS still drooped by -1.03 LSB at 1.0 V (top_p -0.96 LSB), against -0.28 LSB for the first cut without replicas, and read the same with the nMOS body on vss. A probe of that run showed the plate 25 mV above its 1.0 V input after the pedestal, with the n-well at vdd. The signal pMOS is then only 55 mV short of conduction, with the plate as its source, and its subthreshold current drains the plate back towards the input. In the converter the first bit step moves the higher plate down by 0.25 V, which this static run does not show. Every figure here is above the 0.25 LSB that the budget allows each error when the comparator fires.

In a conversion the higher plate steps below its input one period after sampling, and its own pMOS then leaks charge in from the input. The plates deck steps the higher side's groups from 1.0 V over 0.5 V and from 0.965 V over 0.535 V with the comparator deciding on the plates, and fits each frame's droop rate beside the kickback (Real-number model, section 3). The model bench at ff_hot_low (`signoff sim signoff/mikrosar.toml model --corner ff_hot_low --samples 5 -j 6`, 2026-12-26, commit 3e24898, schematic with the extracted comparator) read the stepped plate rising at +2.76 to +2.82 mV/us from 1.0 V and +1.73 to +1.78 mV/us from 0.965 V, over nominal devices and five mismatch samples. The fitted still rate of the other plate at 0.5 V is +2.36 mV/us on nominal devices, so the two plates drift nearly together. The differential droop by decision 10 that the model takes from these fits is given in the following table, in LSB of 0.98 mV, with the p input at the level and the n input mirrored about 0.75 V.

| p input (V) | Stepped plate, as in a conversion | Still plate, fitted rate over the conversion |
|---|---|---|
| 1.0 | -0.09 to -0.11 | -0.72 to -0.73 |
| 0.965 | -0.03 to -0.05 | -0.62 to -0.63 |

The 1.7 LSB of the DC runs above is the droop of a plate held still. In a conversion the droop stays within the 0.25 LSB that the budget allows each error.

## 5 Open items

- THD at fs, 1.08 V, -40 C is -63.4 dBc against -66 dBc with the kept gate (-65.2 dBc with the earlier one).
- The isolbox size (10 x 6 um) and the n-well capacitance are estimates until the gate is drawn.
- The sampler row now also runs with 5 mismatch samples at ss_hot (row sampler_thd_mismatch).
