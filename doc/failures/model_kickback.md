# Model against transistors off by 2 LSB at ss_cold

## Failure

The model_agreement bench read 2 LSB at ss_cold against its 1 LSB row (`signoff sim signoff/mikrosar.toml model_agreement --corner ss_cold --samples 0`, 2026-12-25). The +0.448 V input gave code 1005 on transistors and 1003 in the model.

## Cause

In reset the comparator's two input-pair sources are joined through the switching pair and follow the higher top plate. They cannot follow it down while the comparator is in reset, so after every fall of the higher plate the next evaluation and reset take charge from both plates through the input pair. The plate that trails loses more than the one that leads (about 2.3e-3 against 1.5e-3 of the fall at ss_cold), so the difference grows with the input. The bit steps of the model were measured with the comparator held in reset and missed this charge.

## Fix

The model takes a kickback term from the fall of the higher plate, with one coefficient for the plate that led and one for the other, and the plates deck measures both with the comparator deciding while one side's bits step from the higher plate. The bench then read 1 LSB at tt, ss_cold, ss_hot and ff_cold (doc/model_attempts.md, section 3).
