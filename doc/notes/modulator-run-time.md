# Whole-modulator transient slower than planned

The plan budgets about 1.5 s of CPU a clock cycle for the whole modulator. The first 20-cycle runs at typical took 196 s with the default solver and a 0.2 ns step cap, about 9 s a cycle after the 16 s operating point. The circuit has about 1,300 devices, many of them kit resistors and MIM capacitors that are subcircuits of their own, and each time point took about 30 ms.

KLU (`.options klu` in the deck) and a 1 ns step cap brought a 20-cycle run to 90 s without the co-simulated logic and 113 s with it, about 3.7 s and 4.9 s a cycle. Removing the step cap changed nothing. Gear integration was slower. The 352-cycle record therefore takes about 30 minutes a corner, and the three corners run side by side in CI.
