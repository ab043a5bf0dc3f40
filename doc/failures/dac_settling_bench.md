# DAC settling bench: two false readings

Both failures were in the measurement of the dac_settling bench, not in the circuit. The cells were the schematics of sampler, dac_array and dac_driver, with the MSB driver at fingers=64, so every figure below is from the schematic.

## Reset error read from the sampler's feedthrough

A hand run of benches/dac_settling.sp at ss_cold gave reset_error_lsb = 4.13 when the plates were read where smp falls through half supply. By then the sampler had begun to turn off, and its feedthrough had pushed the top plate down by about 5 mV and every bottom plate with it. The plates had been at vref within 0.01 mV for 20 ns before the edge. Reading at 90 % of the supply still gave 1.55 LSB, because smp falls in under 100 ps.

The end of tracking is now taken where the sampling edge reaches the input of the smp buffer (sample_in), before the sampler reacts. The same run then gave 0.005 LSB.

## Hold droop read as settling error at ss_hot

`signoff sim` at ss_hot gave settle_error_lsb = 0.84, growing by about 0.1 LSB with each step. At 125 C the off-state leakage of the sampler moves the held top plate by about 1 uV/ns. The spaced run holds each level 86 ns longer than the timed run, so its settled levels had gathered more droop. The settled level was also read 1 ns before the next driver-input edge, where the gate kick of that driver had already lifted the top plate by 4 mV.

The measurement now fits a straight line to each settled stretch of the spaced run, from 40 ns after its step to 5 ns before the next, carries it back to 6 ns after the step, and takes off the droop that the spaced run's longer holds added before it. The same corner then gave 0.003 LSB. The test with a planted droop (tests/test_settling.py) covers this.
