# Drawn comparator slow and offset by its wiring

## Failure

The first drawn comparator passed DRC and LVS but missed its delay row on the extracted layout. Every figure in this note comes from `signoff sim signoff/mikrosar.toml comparator_delay --corner ss_hot --samples 0` on the extracted layout (capacitance only), from the netlist that run simulated.

1. In the first draft each row had a routing channel above it for sources and drains and one below it for gates, with Metal2 stubs down to Metal3 tracks. At ss_hot the comparator never decided the fourth step of the bench (-1 mV after +50 mV), so it carried a systematic offset above 1 mV. The clock ck coupled 2.6 fF into stage1_n and 0.6 fF into stage1_p, because ck's track lay beside only one of the two first-stage tracks.
2. With the tracks of each pair stacked as mirror images and supply tracks between them, the comparator decided every step, but the delay was 3.5 to 4.2 ns. Each first-stage node carried 34 to 39 fF of wiring and each latch node 33 to 48 fF, against the 1 fF that the schematic estimated. About 7.5 fF of that lay between stage1_p and stage1_n, which a differential signal sees twice.

## Cause

The channels made every net run the width of each row it touched, twice for a row in which it was both a drain and a gate, and the stubs crossed every track below their own. Pairs that were not mirror images picked up unequal coupling from the clock wires, and at 1 mV of input the comparator resolves about 0.1 fF of imbalance.

## Fix

The channels were replaced by Metal2 straps over each row and Metal1 gate lines under it, so a net has one wire a row and no stubs. The clocked devices sit at the centre of their rows, the right half of the cell mirrors the left, the wires of a pair are equally long and stacked as mirror images about a supply wire or a single unpaired net, and the straps are centred on the fingers. The control, reset and latch pairs went from four fingers a side in common centroid to two interdigitated, which shortens their rows. With the 0.4 um control pair of that time, the first-stage wiring fell to about 17 fF a node and the delay at ss_hot to 2.49 ns, with both input signs within 20 ps of each other. The stacks of wires now turn over from row to row, because the net of a pair that lies nearer the fingers picks up more capacitance, and the systematic offset at ss_hot and 0.75 V common mode fell from 2.7 mV to 1.0 mV (comparator_offset bench, mismatch-free models). The figures of the finished layout are in the layout description.
