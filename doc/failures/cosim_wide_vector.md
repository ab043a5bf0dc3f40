# Sequencer outputs wider than 32 bits in d_cosim

## Failure

With 11 decisions the sequencer has 33 outputs, and the cosim wrapper first packed them into one 33-bit vector. The first converter run on transistors at ss_cold (`signoff sim signoff/mikrosar.toml converter --corner ss_cold --samples 0`, 2026-12-26) converted every positive input correctly and gave every negative input a code about 511 too high. A rerun that saved the bit lines showed the right decisions on the plates, a valid line that stayed high for the three tracking cycles, and a code9 line that followed no code.

## Cause

Verilator gives a port of 33 to 64 bits a 64-bit type, and the shim that ngspice's vlnggen compiles around the model reads each output bit as `port & (1 << i)` with a 32-bit int. For bit 32 the shift wraps to bit 0, so the valid node carried sample, and the bits of one vector cannot be read above 31.

## Fix

rtl/sar_cosim.sv packs the outputs into two vectors, result (valid and code, 11 bits) and drive (the plates, comp_clk and sample, 22 bits). Verilator lists the narrower one first in the generated outputs.h, which is the order in which d_cosim takes the nodes of cells/mikrosar.sp, and the Makefile stops the build when outputs.h gives another order. The rerun at ss_cold then gave valid in cycle 0 alone.
