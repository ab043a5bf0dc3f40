# Comparator decision reversed by second-stage kickback

## Failure

Every figure in this note is from the schematic; no layout is drawn. Offset sigmas come from runs of benches/comparator_offset.sp at the corner and common mode named, over 20 mismatch samples; delays from runs of benches/comparator_delay.sp at ss_hot; the sequence of events from a hand run of the offset deck with the mismatch-free models.

Twice, at 0.75 V common mode, the comparator_offset bisection stopped with "no settled decision", and the offset sigma of the samples that finished was inflated.

1. ss_cold, control pair at 1.5 um / 0.5 um: the SR latch flipped about 7.6 ns after the clock edge.
2. ss_hot, with the sizes of the offset fix and tails of 4 um (first stage) and 2 um (second stage): sigma 8.39 mV over 20 samples, against 5 mV. With no comparator mismatch at all the same bench still gave 2.41 mV, so the spread did not come from the devices.

## Cause

A hand run at ss_hot, 0.75 V common mode and +0.5 mV input, with the mismatch-free models, showed the sequence. Both first-stage nodes fall together, because the input pair has a large overdrive at this common mode, until each switching transistor (gated by the opposite node) nearly turns off. The nodes stall near 0.40 V, 1 mV apart, while both control transistors conduct. The second stage decides on that small difference within about 1.5 ns, with the correct sign. As its winning latch node rises, the gate-drain capacitance of the reset device couples it into the first-stage node on the same side and lifts that node by several millivolts. The first stage, still sitting at its balance point, then regenerates in the direction of the kick, which is the opposite of the input, and pulls the second stage over. The SR latch output reversed about 3.7 ns after the clock edge in this run. The outcome was therefore set by the kick and by the standard-cell loads of the SR latch, not by the input.

## Fix

A stronger control pair (6 um / 0.4 um) fixed the first case. It did not fix the second, and changing the tails only traded delay against offset at ss_hot and 0.75 V (comparator_delay and comparator_offset benches, schematic):

| First tail | Second tail | Delay at ss_hot (ns) | Offset sigma at ss_hot, 0.75 V (mV) |
|---|---|---|---|
| 4 um | 2 um | 2.05 | 8.39 |
| 2 um | 0.6 um | 2.91 | 4.57 |
| 4 um | 0.6 um | 2.63 | 5.88 |
| 3 um | 1 um | 2.37 | 6.26 |
| 4 um (reset devices 3 um / 1 um) | 2 um | 2.42 | no settled decision in 1 of 20 |

The fix has two parts. The first is a pair of kickback neutralisers. Each is an nMOS of half the reset device's width, with drain and source tied to one latch node and its gate on the opposite first-stage node, so it couples the same overlap charge with the opposite sign. With them, the same hand run resolves the first stage in the direction of the input and the second stage never flips. The bench then gave 4.38 mV at ss_hot and 0.75 V, and the delay at ss_hot became 2.15 ns (`signoff sim`, schematic). The figures at every corner are in the README.

The stall itself remained. With mismatch on the switching transistors alone (the kit's mismatch switched off on every other device), the same bench gave 4.93 mV at ss_hot and 0.75 V, about three times their threshold sigma, and with mismatch on the control pair alone one of 20 samples had no settled decision. Longer switching transistors (1 um) made it worse, with 14 of 20 samples unsettled, because a lower threshold lets them conduct further down. The second part of the fix shortens them to 0.3 um. The higher threshold cuts them off earlier, the plateau near 0.4 V becomes a short pause, and the first stage regenerates in about 1 ns. At ss_hot and 0.75 V the offset sigma became 3.19 mV, the control-pair-only run settled in every sample (1.66 mV), and the delay at ss_hot became 1.87 ns. A 0.2 um channel gave 1.80 ns and 3.66 mV, so 0.3 um was kept. These figures are from the same two benches on the schematic; the figures of the finished comparator at every corner are those of the whole sign-off run named in the README.
