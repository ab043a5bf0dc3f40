# Model steps misread behind slow driver inputs

## Failure

With the 1.6 um array unit and the drivers widened with it, the model bench read an SNDR of 42.2 dB at ss_hot and 48.6 dB at ss_cold, with HD3 at -45.7 dBc and an INL of 6 LSB at code 512 (`signoff sim signoff/mikrosar.toml model --corner ss_hot --samples 0` on the cells of commit 1b5bf32 with measure/characterise.py as it was before that commit, 2026-12-26, nominal devices, model fed by the schematic with the extracted comparator, the first cut's sampler on the new array). The transistor converter at the same corners read an INL of 0.39 to 0.40 LSB on its eight inputs, so the codes of the circuit were sound and the model's parameters were not.

## Cause

The plates deck's MSB step read 232.7 mV, while the plate itself fell from 1.01012 V to 0.78312 V, a step of 227.0 mV. measure/characterise.py fits a straight line to the held plate in a window before each driver edge and extrapolates it to the edge. That window ended 0.6 ns before the driver input crossed half the supply. The 60 fingers of b9's driver now load their sg13g2_buf_4 with about twice the gate, so its output starts to rise about 0.5 ns earlier than half supply, and the plate lifts by some millivolts through the driver's overlap capacitance while it does. The last few points of the window caught that lift, the line's slope grew to 1.3 mV/ns, and its extrapolation added 5.7 mV to the step. The model then carried an MSB about 2.5 % too large, which is the 6 LSB jump at mid-scale.

## Fix

Each window now ends 0.6 ns before the driver input first leaves ground, taken as its crossing of a tenth of the supply, and the step is still taken at the half-supply instant. The MSB step of the same run then reads 227.0 mV, and the first cut's array, whose buffer edges are fast, reads within 0.01 mV of what it read before. tests/test_characterise.py has a case with driver inputs that rise over 2 ns while the plate lifts by 20 mV, which the old window misread and the new one reads within 0.1 %, and a case whose driver input has no start of rise in its frame, which must fail.
