# Comparator offset moves with the common mode

## Failure

The first decision of a conversion is taken near 0.75 V common mode and the later ones near 0.5 V, so each sample's offset must stay put between the two. The comparator_offset_shift bench bisects both levels on one sample's draws and prints the difference. With the kept sizes (switching pair 10 um / 0.3 um, control pair 6 um / 0.3 um) it gave the sigmas of the following table over 20 samples (`signoff sim signoff/mikrosar.toml comparator_offset_shift --corner tt,ss_hot,ss_cold,ff_cold --samples 20`, schematic, 2026-12-25), against the 1 mV of the project's row.

| Corner | Offset sigma at 0.75 V (mV) | Offset sigma at 0.5 V (mV) | Shift sigma (mV) |
|---|---|---|---|
| tt | 3.61 | 3.44 | 1.26 |
| ss_hot | 3.85 | 3.48 | 1.65 |
| ss_cold | 3.86 | 3.30 | 1.80 |
| ff_cold | 3.56 | 3.55 | 1.23 |

## Cause

The same bench was run at ss_cold over 20 samples with the kit's mismatch switched off (mm_ok=0) on every device but one group at a time, in a scratch copy of the cell. The result is given in the following table.

| Group with mismatch | Sigma at 0.75 V (mV) | Sigma at 0.5 V (mV) | Shift sigma (mV) |
|---|---|---|---|
| input pair | 2.61 | 2.68 | 0.44 |
| switching pair | 2.81 | 0.41 | 2.41 |
| control pair | 0.68 | 0.46 | 0.35 |
| reset devices and kickback neutralisers | 1.05 | 0.37 | 0.68 |

The switching pair carries the shift. At 0.5 V common mode the input pair's sources sit below 0.1 V during the decision and the switching transistors, gated by first-stage nodes near 0.45 V, stay in triode, so their threshold mismatch barely changes the current. At 0.75 V the sources rise to about 0.26 V, the switching transistors run in saturation and set the current, and the input pair above them works as a cascode. Their threshold mismatch then reaches the input almost undivided. A hand run of the offset deck at ss_hot with the mismatch-free models and the control pair at 0.2 um showed these bias points. The reset devices of the second stage move in the same way but by less, because the first stage has built up less gain over them at 0.75 V. The input pair's own share moves by 0.44 mV, because its mobility and length mismatch is divided by a transconductance efficiency that is lower at 0.75 V.

The groups do not add up to the whole, which shows that the switching pair's share depends on where the rest of the sample puts the decision.

## Fix

Not mended. Every size that takes the switching pair out of saturation at 0.75 V loads the first-stage nodes further, and the comparator is already slower than its twin (doc/comparator_attempts.md). The trials are listed in the following table.

| Switching pair | Shift sigma at ss_cold (mV) | Delay ss_hot (ns) | Delay ss_cold (ns) |
|---|---|---|---|
| 10 um / 0.3 um (kept) | 1.80 | 1.71 | 1.54 |
| 20 um / 0.3 um | 1.60 | 1.83 | 1.64 |
| 10 um / 0.5 um | 1.63 | 1.95 | 1.67 |

The shifts are from the offset-shift bench over 20 samples at ss_cold and the delays from the comparator_twin bench, both with `signoff sim` on the schematic on 2026-12-25, in a scratch copy with only the switching pair changed. Doubling the pair's area took 0.2 mV off the shift and cost 0.12 ns at ss_hot.

The comparator_offset_shift row stays open with 1.80 mV at ss_cold as its worst figure.
