# Model DNL peak at decision 0's threshold from the comparator's kickback

## Failure

In the whole sign-off run at commit ccf7532 (2026-12-26) the model's DNL reached 0.80 LSB at code 510 in mismatch sample 5 at ss_hot, against its 1 LSB row. In 7 of the 25 model runs, sample 5 at every corner among them, the worst DNL lies at codes 510 to 513 (0.45 to 0.80 LSB). The run at commit 9bc77a6, with the comparator before it was redrawn and resized, had its worst DNL of 0.45 to 0.60 LSB at ss_hot and no peak near mid-scale. The row is met, with 0.20 LSB to spare.

## Cause

Decision 0 is taken at 0.75 V common mode, so its threshold lies at the comparator's offset there, -3.18 mV in sample 5 at ss_hot, a few codes from mid-scale. An input on one side of that threshold has its p plate stepped by the 240-unit group and an input on the other side its n plate. At the next evaluation the comparator's kickback takes a share of that fall from the plate that stepped (lead) and a larger share from the other plate (lag), 0.45 and 0.62 % at ss_hot in that run. The residues of the two paths therefore differ by about twice 0.17 % of the 234 mV step, 0.8 mV. The later decisions cannot tell this error from the input, and the redundancy corrects wrong decisions, not a wrong step, so the code width at decision 0's threshold is off by about 0.8 LSB.

The kickback coefficients grew from 0.09 and 0.14 % to 0.45 and 0.62 % at ss_hot with the redrawn and resized comparator (input pair 8/0.5 um to 21/0.25 um, switching pair 10/0.3 um to 16/0.2 um, precharge 0.5 um to 7 um, and the new wiring). The run did not isolate which of these changes carries the growth.

The cause was checked with the model alone. The ramp of that run's sample, with noise off, was rerun by hand with its parameter file (measure/model_sim.py, 2026-12-26). It read 0.70 LSB at code 510 with the measured coefficients, 0.15 LSB at worst and no peak near mid-scale with the lag coefficient set equal to the lead, and 0.15 LSB with no kickback at all.

## Status

Not mended. The DNL row holds at every corner and sample, and no code is missing. Mending it means lowering the comparator's kickback or making it alike on both plates, which the first stage's sizing for noise did not weigh (doc/comparator_attempts.md, section 5), and would be weighed against the noise and the gain error that the input pair also sets.
