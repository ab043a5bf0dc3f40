# Comparator offset set by the devices around the input pair

## Failure

The first comparator had its input pair at 4 um / 0.6 um (2.4 um2), as the plan's offset estimate assumed, and every other device near minimum size: switching transistors 3 um / 0.13 um, control pair 1 um / 0.13 um, reset devices 1.5 um / 0.13 um, latch 0.3 um (pMOS) and 0.5 um (nMOS) / 0.13 um. The comparator_offset bench (`signoff sim signoff/mikrosar.toml comparator_offset --corner ss_cold --at vcm=0.5`, 20 samples, schematic) gave a sigma of 6.81 mV against the 5 mV limit of the specification.

## Cause

The same bench, on the schematic at ss_cold and 0.5 V with 20 samples, was run with the kit's mismatch switched off (mm_ok=0) on every device but one group at a time. The sigmas were 1.89 mV from the input pair, 2.35 mV from the switching transistors, 1.65 mV from the control pair, 0.8 mV from the reset devices and 1.3 mV from the latch. The switching transistors sit in series with the input pair, and the control pair and the second stage act on the first-stage nodes before the input pair has built up much gain, so their threshold mismatch reaches the input almost undivided. The plan's estimate counted the input pair alone.

## Fix

Every device that carries the decision was enlarged: switching transistors 10 um / 0.6 um (later 10 um / 0.3 um, see comparator_kickback_flip.md), control pair 6 um / 0.4 um, reset devices 3 um / 0.3 um, latch 2 um / 0.3 um, and the input pair 12 um / 1 um. The input pair was later brought back to 4 um2 (8 um / 0.5 um), because its channel charge disturbed the floating top plates (converter_threshold_kickback.md). The final figures at each corner, from the whole sign-off run named in the README (schematic), are in its results table.
