# Supply-rejection testbench operating point

## What was seen

psr and psr_codes put a 1 kH inductor across each integrator capacitor. With `.nodeset` of the summing and output nodes at 0.9 V, the operating point was the working one only at tt, 27 C and fast, 27 C. At tt, slow and fast at -20 C and 105 C it had both OTAs starved: summing and output nodes between 0.02 V and 0.16 V, tails off, first-stage nodes at VDDA and VREFP pulled down to about 0.95 V by the DAC current. Stepping a resistor in series with the inductors down from 1 MOhm kept the working state to about 30 kOhm and then dropped into the starved one.

## Cause

The starved state is a real second solution of the testbench, not of the modulator. The inductors tie each summing node to the opposite output at DC, so the input common mode follows the output common mode. Once the inputs fall below about 0.6 V the tail leaves saturation, and a lower input common mode lowers the outputs further. In the modulator the summing nodes are set by Rin and the DAC resistors and this loop does not exist.

The OTA's own common-mode regulation is sound. With the differential loop closed and the input common mode forced (ideal bias, slow, -20 C), the ota1 output common mode moves from 0.889 V to 0.905 V for inputs from 0.75 V to 1.3 V (slope below 0.05) and ota2 alike. The series-resistor sweep showed no drift of the tails or common modes before the jump, so the working branch does not fold.

The jump comes from the solver. Newton does not converge from a cold start in this deck at any corner (the bias block alone fails at -20 C, and the comparator preamplifier tails fail at fast, 105 C), even when every named node is given a nodeset at the exact solution. ngspice then falls back to gmin or source stepping, and both start with every node at 0 V, which is inside the starved state's basin.

## Fix

The testbench takes its operating point from ngspice's transient operating point (`optran`) with gmin and source stepping switched off:

- The supplies ramp in 1 ms, while the inductor currents need about 80 ms (L over the summing-node resistance), so the integrators start as they do in the modulator.
- The run lasts 1 s with Gear integration, which settles the inductor currents to well under 1 uV across each inductor.
- A power-up that stops on a too small time step is retried with a 10 ms and then a 100 us ramp.
- The deck then requires every summing and output node within 50 mV of VCM and less than 1 mV in all across the inductors, and ends with an error otherwise.

This is a start-up of the testbench as it is drawn, so the solution found is an exact operating point of the locked testbench. Each code point costs three power-ups (one checked, one for each ac analysis), about 20 s each.
