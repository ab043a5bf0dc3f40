# Outer input past full scale at ff_cold

## Failure

The first whole sign-off run with the drawn comparator (`signoff run signoff/mikrosar.toml` on a clean clone, 2026-12-25, extracted comparator, every other block on its schematic) could not fit a line at ff_cold in mismatch sample 5. The input of +0.448 V gave code 1023, the end of the range, and the converter_inl_corners row had no value there. The codes of that sample were 13, 158, 302, 446, 590, 735, 879 and 1023 for the eight inputs from -0.448 V to +0.448 V. The other four samples at ff_cold read a gain error of 10.0 to 10.1 % and offsets from -5.6 to +2.0 LSB, with their outer codes between 1 and 13 codes from the ends.

## Cause

The converter's range is smaller than the plan's. The top plate's parasitic takes 4.4 to 5.2 % of the DAC's steps, and the sampler's charge-injection pedestal adds 2.2 to 4.1 % of gain (4.1 % at ff_cold, sampler row), so at ff_cold the input of +/-0.448 V reaches about +/-505 LSB of the ideal code line. The plan's margin of 27 mV for the comparator's offset assumed a gain error of 5 % at most. With 10 % only about 7 LSB remain, and sample 5's offset of about +6.5 LSB took its top input past code 1023. The first cut passed the same row because its draw for that sample had a smaller offset.

## Fix

Not mended yet. The pedestal gain is set by the channel charge of the gate, which follows the input one for one now that both bodies track it, and half-size dummies that cancel it add their own channel to the plate in hold (doc/sampler_attempts.md, attempt C1), so the gain error stays. The input pair's gate, the other large share of the plate's parasitic, is held by the offset row. The row is listed in signoff/pending with the top-plate parasitic, and the range must be recovered before the model's test tone is set.

## Since the redundant conversion

The whole sign-off runs at the redundant conversion (clean clones of commits c80200b and c519e5f, 2026-12-26, extracted comparator) met converter_inl_corners in all 20 runs, and the row left the pending list. Nothing in the range was mended. With the new netlist no sample's offset took an input past full scale: at ff_cold the outer inputs convert to codes 2 to 8 at -0.448 V and 1012 to 1018 at +0.448 V, at a gain error of 10.07 to 10.11 %. The margin for the comparator's offset is still about 7 LSB at ff_cold, and the gain error stays in signoff/pending as top_plate_parasitic.

## Since the range work

The range was recovered by a larger array unit (1.6 um, 2.10 pF a side), drivers widened with it, and a sampler gate with short channels in two fingers, which cut the plate's parasitic to 3.2 to 3.8 % and the pedestal's gain to 0.9 to 2.0 % with the wiring estimate raised to 32 fF (doc/range_attempts.md). The converter's own row now holds the gain error at 7 % at every corner with 5 samples. The figures of the whole sign-off run are in the datasheet, section 8.
