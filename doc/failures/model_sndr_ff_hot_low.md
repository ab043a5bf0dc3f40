# Model SNDR below 56 dB at ff_hot_low in sample 2

## Failure

With the droop of a stepped plate in the model, `signoff sim signoff/mikrosar.toml model --corner ff_hot_low --samples 5 -j 2` read 55.98 dB in mismatch sample 2 against the 56 dB of sndr_ff_hot_low (2026-12-26, commit 0f88c28). The same command at fb83d21 read 56.05 dB there. The other four samples read 56.16 to 56.62 dB and nominal devices 56.77 dB.

## Cause

The plates deck now reads the droop of a plate that has stepped below its input, +2.1 mV/us a side in sample 2, where the kickback fit used to take the still rate at 1.0 V, -2.2 mV/us, off the stepping plate. The difference, about 62 uV a decision, had been taken up by the stepping plate's kickback coefficient, which now reads 0.248 % of the fall instead of 0.166 %. With the still rate taken off, the excess falls of the kick frame at decisions 5 to 9 read -38 to -66 uV, a constant that a coefficient of the fall cannot follow. With the stepped rate they read -4 to +23 uV.

The two changes were separated with measure/model_sim.py on the run's own parameter file of sample 2. The stepped droop with the old kickback coefficient reads 56.06 dB, so the droop alone gains 0.01 dB, and the corrected coefficient costs 0.08 dB. With the stepped rate set anywhere from 1.75 to 2.45 mV/us the figure moves by 0.03 dB, and with no droop at all it reads 56.01 dB. The row is set by the comparator's noise estimate at that crossing (425 uV rms at 0.75 V on nominal devices), and the kickback's distortion decides which side of 56 dB sample 2 falls.

## Fix

Not fixed. The row stays missed until the comparator's noise or its kickback at ff, 1.08 V, 125 C is lowered.
