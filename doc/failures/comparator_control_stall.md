# Comparator first stage stalled by its control pair

## Failure

The comparator_twin bench (`signoff sim signoff/mikrosar.toml comparator_twin --corner tt,ss_hot,ss_cold --samples 0`, schematic, 2026-12-25) set the first cut against its conventional twin, the same devices without the control pair and the switching transistors. The first cut was slower and drew more energy at every corner, as the following table shows. The energies in this note are over four cycles from the first clock edge, as the bench then took them.

| Corner | Delay (ns) | Twin delay (ns) | Energy a decision (fJ) | Twin energy (fJ) |
|---|---|---|---|---|
| tt | 1.25 | 0.95 | 449 | 243 |
| ss_hot | 1.76 | 1.53 | 338 | 198 |
| ss_cold | 1.58 | 1.43 | 280 | 181 |

## Cause

A hand run of the comparator_delay deck at ss_hot with the mismatch-free models, saving the first-stage nodes, showed the sequence of the +1 mV decision. Both first-stage nodes fell from 1.08 V to 0.45 V within 0.8 ns of the clock edge. They then sat between 0.41 V and 0.45 V for about 0.8 ns, 10 to 30 mV apart, while about 130 uA flowed from vdd. The control pair (6 um / 0.4 um) has the low threshold of a long pMOS, so both devices were on well before either node had won, and with both switching transistors still conducting the two sides balanced. At 0.45 V the reset devices of the second stage still held both latch nodes near ground, so the latch could not start until the first stage had regenerated on its own. The stall cost the delay, and the current through both sides cost the energy. The twin has no such path, so its nodes fall through the reset devices' threshold without a pause.

## Fix

The control pair was shortened to 0.3 um at the same 6 um width. Its higher threshold turns it on later, so the nodes fall further before both devices conduct. At 0.2 um the stall became a pause of about 0.4 ns near 0.45 V (hand run of the offset deck at ss_hot, 0.5 V common mode, +1 mV, mismatch-free models), but the offset sigma at fast, 1.08 V, 125 C and 0.75 V rose to 4.83 mV, so 0.3 um was kept. The comparator_twin bench at the kept size gave the figures of the following table (same command and date, schematic).

| Corner | Delay (ns) | Twin delay (ns) | Energy a decision (fJ) | Twin energy (fJ) |
|---|---|---|---|---|
| tt | 1.24 | 0.95 | 440 | 243 |
| ss_hot | 1.71 | 1.53 | 327 | 198 |
| ss_cold | 1.54 | 1.43 | 271 | 181 |

A shorter or narrower control pair removes more of the stall, but each step costs offset at 0.75 V common mode, as recorded in doc/comparator_attempts.md. The comparator is still slower than its twin, and the row that compares them stays open.
