# Model SNDR below 56 dB at ff_hot_low in sample 2

## Failure

With the droop of a stepped plate in the model, `signoff sim signoff/mikrosar.toml model --corner ff_hot_low --samples 5 -j 6` read 55.94 dB in mismatch sample 2 against the 56 dB of sndr_ff_hot_low (2026-12-26, commit 3e24898, schematic with the extracted comparator). The same bench at fb83d21 read 56.05 dB there. The other four samples read 56.10 to 56.65 dB and nominal devices 56.77 dB. Sample 2's THD is -63.2 dBc, the worst of the six runs, and the comparator's noise estimate at that corner is 417 to 434 uV rms at 0.75 V common mode, the highest of every corner.

## Cause

The plates deck now fits the droop of a stepping plate in the same kick frames as the kickback, with the comparator deciding on the plates as in a conversion, from 1.0 V and from 0.965 V. The plate rises there after its first step, at +2.76 to +2.82 mV/us from 1.0 V. The earlier fit took the still rate of a plate held at 1.0 V, about -2.2 mV/us, off the stepping plate instead, and the kickback coefficient absorbed the difference, at 0.166 % of the higher plate's fall in sample 2. Fitted beside a rate of its own, the coefficient reads 0.256 % in sample 2 and 0.254 to 0.260 % over the six runs. The larger kick of the leading plate is a distortion that follows the input, and with the comparator's noise it takes sample 2 below the row.

A fit with frames in which ideal switches cut the comparator off the plates gave the same result (55.98 dB, kickback 0.248 %), so the miss does not come from the way the rate is separated from the kick. That deck was not kept, because it broke the comparator's load on the plates.

## Fix

Not fixed, and listed in signoff/pending. The row needs the comparator's noise estimate or its kickback at ff, 1.08 V, 125 C lowered, or a larger plate capacitance, which reduces both the kick and kT/C relative to the signal.

## Since the range work

The range work doubled the array's capacitance (1.6 um unit, 2.10 pF a side), which halves the share of the comparator's kickback and of the sampled kT/C on the plates. The whole sign-off run at 9bc77a6 (2026-12-26, model) read 56.63 to 57.05 dB at ff_hot_low over the 5 samples, with a leading-plate kickback coefficient of 0.135 to 0.139 %, and the row left signoff/pending. The comparator's noise estimate there is unchanged (417 to 434 uV at 0.75 V) and is now the largest term.
