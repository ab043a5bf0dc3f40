# Mid-scale codes that disagreed with their own decisions

## Failure

`make midscale` on a clean clone of commit 9bc77a6 (2026-12-26, schematic with the extracted comparator) failed in mismatch sample 5 at both slow corners. At ss_hot the first conversion of the ladder, at the sample's own threshold of decision 0, read code 502 and the second, 3.2 LSB above it, read code 1, where their neighbours read 506 to 514. At ss_cold the first conversion read 543. Every other conversion of the ten samples read a code in order, with no step above 1 code.

## Cause

The decisions were right. The run's second file holds the plates, the comparator's outputs and the driver inputs, and in the ss_hot sample the comparator decided 0, 1, 1, 1, 1, 0, 1, 1, 1, 1, 0 in the first conversion and 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1 in the second, the plates stepped as those decisions ask, and the codes they give are 510 and 513. The sequencer forms its code from the same register that drives the plates, so a code that disagrees with the plates is not a property of the logic or of the circuit.

Both conversions were the first after the deck's threshold search, which runs nine short transients, each after an ngspice `reset`, before the ladder's own `reset`. The same deck for the same sample, run once directly in ngspice 45 with the search's threshold set as a parameter and no search or `reset` (2026-12-26, same netlist and mismatch seed), read 510 and 513 for those two inputs and every code from 506 to 514 in order. The co-simulated sequencer's outputs therefore cannot be trusted in the first conversions after the search. Why some code bits kept a wrong level was not traced further.

## Fix

The ladder now starts with two conversions at -0.5 V and +0.5 V, which must read 0 and 1023, so that every code bit has toggled both ways before a code is judged. measure/midscale.py drops them after checking those two codes, and fails when they read anything else. The rerun is recorded in doc/converter_midscale.md.
