# Loop testbench operating point

## What was seen

The first ota1_loop put a 1 kH inductor across each integrator capacitor to set DC, as the supply-rejection testbench does. The operating point had both OTA1 outputs and summing nodes near 0.2 V, the input pair off and the first-stage nodes at VDDA, and no loop crossing was found. A .nodeset at 0.9 V fixed tt, 27 C but not tt, -20 C.

A later version with 1 MOhm across each capacitor drove OTA2 into its rails, because the inner DAC held at four units high and three low leaves one unit current (about 1 uA) for the DC path.

## Cause

The inductor ties each summing node to the opposite output at DC, so the input common mode follows the output common mode. Once the tail leaves saturation, a lower input common mode lowers the first-stage current and the outputs fall further. This second operating point is stable. In the modulator the summing-node common mode is set by Rin and the DAC resistors, so the state does not exist there.

## Fix

- The loop testbenches use 1 MOhm across each integrator capacitor. Its impedance is about 800 times that of C1 at the crossing, and it couples only about 1% of the output common mode into the summing node.
- The seventh inner DAC unit returns both ends to VCM in the loop testbenches, so the DC path carries no current. Its AC load is unchanged.

Any testbench that keeps the 1 kH inductors must start the operating point away from the latched state and check v(s1p) and v(x1p) near 0.9 V before it reports a figure.

The loop testbenches now set DC with a differential servo per integrator instead (see the note on OTA loop testbenches with the modulator's loads). The servo holds the summing nodes at VCM through 1 kH, so the latched state cannot form there either. The startup testbench keeps 1 MOhm across each integrator capacitor.
