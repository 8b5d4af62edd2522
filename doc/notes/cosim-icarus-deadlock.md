# Co-simulated logic hung the whole-modulator run

The calibration sequencer first ran inside the modulator transient through d_cosim with Icarus (`simulation="ivlng"`). Two of four identical 20-cycle runs stopped making progress after a few seconds and never finished. A backtrace showed ngspice's main thread in `cr_yield_to_sim` and the Icarus thread in `run_vvp`, each waiting on its own condition variable, so the shim between them lost a wake-up. The other two runs finished with the same figures.

A run that can hang is a time-out in CI, so the logic now runs as a Verilator model built by ngspice's `vlnggen` script (`make rtl` builds `build/rtl/coutrim_cal_cosim.so`). It is called in the simulator's own thread. The wrapper `rtl/coutrim_cal_cosim.v` keeps one input and one output vector, and the script takes the library's name from the first `.v` file, which is why the wrapper is a plain Verilog file. The vector order is the same as with Icarus (the first node listed is the most significant bit), and the modulator bench checks every cycle's select and swap bits against the sequencer model, so a change of order would fail the swap_path row.

Icarus still runs the RTL test against the sequencer model (`tests/test_sequencer.py`).
