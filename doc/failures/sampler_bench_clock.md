# Sampler bench with the comparator evaluating

## Failure

The sampler bench (benches/sampler.sp) drove its comparator's clock buffer from vddd, and its comment said that this held the comparator in reset. The comparator evaluates while its clk port is high, so the samplers were loaded by a comparator that had decided and held its input pair on, not by the one in reset that they see while they track and open in the converter. The sampler_thd row of the whole sign-off run of 2026-12-25 was judged with that load.

## Cause

The clock sense of the comparator was taken from the sequencer's clk, which is high in reset, and not from the comparator's own port, which is the inverted and gated comp_clk.

## Fix

The buffer's input is tied to ground, so the comparator stays in reset during the whole run. The figures moved by 0.1 to 0.3 dB (`signoff sim signoff/mikrosar.toml sampler --corner CORNER --samples 0`, 2026-12-26, extracted comparator): THD -67.8, -67.2, -74.8 and -70.9 dBc and pedestal gain 3.22, 2.40, 2.39 and 4.17 % at tt, ss_hot, ss_cold and ff_cold, against -67.9, -67.1, -74.5 and -71.1 dBc before.
