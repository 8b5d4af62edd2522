# Model against the transistors: starting a DC input

The agreement benches run the whole transistor modulator through the same testbench as the modulator bench (`benches/modulator_bench.inc`), with a differential DC input or the -3 dBFS sine, and the model with the same stimulus, reset and sequencer. They compare the mean code over 128 cycles after 24 warm-up cycles.

## False operating point with an input offset

The first DC run (tt, 0.28 V differential) stopped at the start check: the operating point search, with device bypass on, had found the dead state, with the latch pairs' input buffers at mid-rail and 0.39 A from VDDA. The same deck with the sine input, which is 0 V at t = 0, starts live at every corner.

Stopping the transient at 1 ns to check the start and then resuming it was tried, so that a dead start would fail at once rather than after the whole run. ngspice did not converge after the resume, and the record was garbage, so the check stays after the transient.

Fix: the offset is a PWL in series with each side of the input source, rising from 0 V at t = 0 to its value at the first rising edge. Every run now starts from the operating point of a zero input, which is the one the modulator bench has always used, and the model sees the same ramp over its first half period. The modulator and long-record benches set the offset to 0, so their input is unchanged.
