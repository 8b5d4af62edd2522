# Reference drivers: the pole of the sense tap

## Failure

The bias_loops bench broke each loop at an amplifier gate with a 1 GH inductor and drove the gate through 1 F. The VREFP and VREFN drivers sense their outputs through a 2 x 200 kOhm divider whose tap drives the gate of a 20/2 um lvt PMOS. The break drove that gate from an ideal source and left the tap loaded by nothing, so the pole of the tap's 100 kOhm source resistance with the gate (73 fF at 1 to 10 MHz, read from the current-injection run at fast, -20 C) never entered the measured loop. The bench read 61.0 degrees at worst for pm_bias.

Cut at the same gate by double injection, so that both sides keep their loading, the VREFP loop read 43.8 degrees (fast, -20 C) to 49.6 degrees (slow, 105 C) and the VREFN loop 49.7 to 57.5 degrees (`signoff sim signoff/coutrim.toml bias_loops` at tt, slow and fast, -20 C and 105 C, on the tree of commit 1c78e49 with the new bench). The pole sits near 22 MHz against a crossing of 4 to 10 MHz. 20 points a decade, which the bench used, read the margin 3.4 degrees high at fast, -20 C, because the least phase above unity was taken between points.

## Fix

- The bench builds each loop twice, cut at the same node by a series voltage source and by a shunt current source, and combines the two (Middlebrook's double injection). The margin is the phase at the interpolated crossing on 100 points a decade.
- A 117 fF MIM (7.5 x 7.5 um) across each upper divider resistor, so that RF1 CFP equals RF2 times the tap's load and the tap is a flat half at all frequencies. A sweep of the capacitor at the six corners gave, at worst, 56.7 degrees for 50 fF, 61.2 for 80 fF, 63.4 for 110 fF, 64.4 for 150 fF and 57.5 for 300 fF, where the tap's gain at high frequency rises towards 1 and moves the crossing up.

With the capacitors the least margin is 63.4 degrees (VREFP driver, fast, 105 C). In `signoff sim` runs of commit c3edcdf the start-up at tt, -20 C settles in 14.0 us against 12.5 us without the capacitors (the same run folder with CFP and CFN taken out of the netlist) and at slow, -20 C in 17.7 us against 17.5 us in the CI run of 0879a35; ref_ripple at fast, -20 C is -59.9 dB with and without them.
