# OTA loop testbenches with the modulator's loads

ota1_loop and ota2_loop open each OTA's output nets inside its integrator and take the differential loop gain by Middlebrook's double injection and the CMFB loop gain at the reference gate, as described in the integrator notes. They now load each OTA as the modulator does:

- OTA1 drives C1 and the summing nodes carry Rin, dac_core with its latch levels held (units 1 to 4 high, 5 to 7 low, the spare parked on its dump) and 30 fF of wire per side. The real steering and dump switches therefore hang on the summing nodes, not bare resistors.
- OTA2 drives Rz and C2 back to its summing nodes and the quantizer, whose clock is held high, so the preamplifier inputs load X2P and X2N as they do while the latches decide. Its summing nodes carry R2 and dac2_core with the same code.
- The wire estimates are those of the modulator's netlist: 30 fF on each first summing node, 15 fF on each second summing node, 20 fF on each OTA2 output and 50 fF on each reference rail.
- The other integrator of each pair is present as a whole with the same DAC, so the code and the R2 and Rz values of spice/integrator2.sp are those of the modulator.

## Operating points

The phase margin is read at three operating points of the OTA under test: 0 V, +0.6 V and -0.6 V of differential output. A bench-only servo per integrator holds the differential output at its target by driving the summing nodes through 1 kH, which is open at the loop crossings, and it absorbs the net unit current of the held code. The summing nodes sit at VCM, so the latched operating point of the loop-bench latch note cannot form. Each point is checked (output within 10 mV of its target, summing node within 0.1 V of 0.9 V) before its loop gains are taken, and the rows pm_ota1, pm_cmfb1, pm_ota2 and pm_cmfb2 take the worst of the three. Node sets near the operating point avoid gmin stepping at the first point.

## Results

`signoff sim signoff/coutrim.toml ota1_loop --corner CORNER -j 1` and the same for ota2_loop, worst of the three output levels, in degrees:

| Corner | Temperature | pm_ota1 | pm_cmfb1 | pm_ota2 | pm_cmfb2 |
|---|---|---|---|---|---|
| tt | -20 C | 66.3 | 72.8 | 75.0 | 88.5 |
| tt | 105 C | 65.7 | 71.5 | 75.4 | 84.5 |
| slow | -20 C | 74.8 | 76.4 | 80.8 | 92.5 |
| slow | 105 C | 73.0 | 74.1 | 80.9 | 87.7 |
| fast | -20 C | 57.7 | 68.4 | 68.3 | 83.4 |
| fast | 105 C | 58.3 | 69.2 | 69.2 | 81.6 |

The output level moves the margins by less than 0.3 degrees. Moving the wire estimates to those of the modulator's netlist (from 30 fF on the second summing nodes and none on the OTA2 outputs and rails) raised pm_ota2 by 0.8 to 1.0 degrees and moved the others by less than 0.2 degrees. At fast, -20 C ota1 gave 57.7, 57.7 and 57.6 degrees at 0, +0.6 and -0.6 V in the run before the wire change. Holding the quantizer's clock low instead of high changed no margin by more than 0.01 degrees at tt, 27 C.

The real DAC costs OTA1 about 8 degrees at fast against the resistor-loaded testbench (65.7 degrees before). The present dac_core hangs eight 24 um steering pfets and their units on each summing node, and their capacitance most likely lowers the feedback factor near the crossing. This was not separated from the other loads by a run of its own.
