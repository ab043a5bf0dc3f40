# Model's own range not found at ss_hot

## Failure

With the 1.6 um array unit, the mended step fit and the first cut's sampler, the model bench at ss_hot stopped with "the fine ramps did not find the end transitions again" (`signoff sim signoff/mikrosar.toml model --corner ss_hot --samples 0` on the cells of commit 1b5bf32, 2026-12-26, nominal devices, model fed by the schematic with the extracted comparator). No SNDR, DNL or range was printed. The other four corners of the same design ran.

## Cause

measure/model_sim.py finds the model's own range on a noiseless ramp in 1 mV steps, then refines each end on a fine ramp in 5 uV steps. The fine ramp for the lowest transition ran from one coarse step below the coarse transition up to it, and so assumed that a slow ramp crosses no later than the fast one. A decision near an end can depend on the conversion before it (the comparator's delay near its threshold, the plates' history), so the slow ramp may cross a little past the coarse point. Then no code above 0 lies in the fine ramp, and the search fails. At the high end the same shift would have gone unseen and returned the ramp's last input.

## Fix

Each fine ramp now runs from two coarse steps below the coarse transition to one above it, at the same 5 uV step. The fine ramp for the low end must start at code 0, and the one for the high end must end at code 1023, or the search fails. tests/test_model.py feeds own_range ramps whose fine transitions lie 0.4 and 0.9 mV either side of the coarse ones, which the old search missed or misplaced, and one moved by 2.5 mV, which must fail. The model at ss_hot then read 57.87 dB on the same design (doc/range_attempts.md, attempt 1).
