# Converter bench without an operating point

## Failure

Every run in this note is of the schematic; no layout is drawn.

The operating point of benches/converter.sp does not converge without help. A hand run of the deck at tt with `.op` in place of the transient and no shunt printed that dynamic gmin stepping, true gmin stepping and source stepping all failed, after which ngspice fell back to a transient operating point.

## Cause

Several nodes of the converter have no DC path in the schematic: the top plates while the samplers are off and the internal nodes of the comparator's latches are connected only through capacitors, gates and off switches, and the MIM units have no leakage in the kit's model. A transient operating point leaves the latches near their metastable points, so the first conversion would start from an undefined state.

## Fix

The converter fixture sets `.option rshunt=1e12`, a 1 Tohm shunt from every node to ground. By hand calculation, at the 0.75 V common mode and 1.11 pF of array this moves a held top plate by under 1 uV during one conversion, far below the 0.98 mV LSB, and the operating point then converges by dynamic gmin stepping (run log of the converter bench at tt). The benches of the single blocks have a DC path through their sources and need no shunt.

## Second failure, with mismatch

In the first whole sign-off run, one mismatch sample of the converter at tt and the nominal converter_steps run at tt still found no operating point with the shunt. Gmin and source stepping failed, and the transient fallback stopped with "timestep too small". A hand run of that sample with `.op` showed the same stepping failures. The comparator's second-stage latch and its SR latch are symmetric, so their operating point has no preferred side.

Nodesets for the reset state (first-stage nodes at vdd, latch nodes at ground, SR latch with outp high) mended that sample, but in the next sign-off run three other samples at tt failed instead, one of them with every node voltage at NaN. A hand check of the operating point of all 25 converter and converter_steps runs of that sign-off run, with no nodeset, with the SR latch alone and with all of them, left two to three runs on the transient fallback in every case.

The converter decks now skip the operating point (`uic` on the transient) and start from initial conditions for the same reset state. Every other node starts at 0 V, and the sequencer holds reset for the first 2.5 periods, so the array and the comparator have settled long before the first sampling instant. Hand runs of the eight runs that had failed or used the fallback, over the first six periods, all finished without error.
