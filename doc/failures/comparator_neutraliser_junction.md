# Neutraliser junctions taken from the latch node's metal

## Failure

The extraction of the first drawn comparator (`signoff extract signoff/comparator.toml comparator` on commit 6b489ef, 2026-12-26) gave both kickback neutralisers a source junction of 7.93 um2 with 75.8 um of perimeter (`as=7.9258p ps=75.8u`), against the drawn 0.51 um2 and 3.68 um of one diffusion of their 1.5 um finger. The dummy transistor at the end of the input pair, with gate, drain and source on vss, extracted with 48.8 um2 and 279 um (`as=48.7879p ps=0.27944m`) on a 2 um finger. Every other device had the junctions of its drawing.

The figures of the neutralisers equal the Metal1 area and perimeter of the latch node in the extraction's own file (flat.ext, resistance class 2 of the node), and those of the dummy equal the Metal1 of vss. The simulated junction capacitance on each latch node was therefore about fifteen times that of the drawn diffusion.

## Cause

In the schematic of that time each neutraliser had its drain and its source on the latch node, and the dummy had both on vss. Magic merges the two diffusions of a device whose drain and source are one net into a single terminal. The kit's extraction technology gives the diffusion layers no resistance class, so Magic has no diffusion area of its own to report for that terminal and writes the node's whole Metal1 area and perimeter as the source junction. Devices with two different nets on their diffusions are not affected.

## Fix

No device of the comparator has its drain and source on one net any more.

1. Each neutraliser is a single 3 um finger of 0.13 um whose source is the latch node and whose drain is a node of its own (kd_p, kd_n) that nothing else connects to. Only its source overlaps the latch node, so its width is that of the reset device it matches. Its drain strip carries no strap.
2. The dummy transistors at the ends of the input pair are replaced by poly stripes over field at the finger pitch, tied to vss through a contact and a short Metal1 wire to the substrate tie.

After the change, every device line of build/extracted/comparator.spice and build/extracted/comparator_twin.spice (92 devices) has as, ad, ps and pd no larger than one diffusion of its drawn finger. The neutralisers now extract as `as=1.02p ps=6.68u`, which is their drawn diffusion. The check was run on the redrawn layout described in the layout description, on 2026-12-26.
