# Supply-rejection testbench operating point

psr and psr_codes put a 1 kH inductor across each integrator capacitor. The testbench takes its operating point from ngspice's transient operating point (`optran`) with Newton, gmin and source stepping switched off, and reads both gains from one .ac run on that operating point.

- The supplies ramp in 10 ms, while the inductor currents need about 80 ms (L over the summing-node resistance), so the integrators start as they do in the modulator.
- The power-up lasts 0.5 s with Gear integration and a 5 ms step. At fast, -20 C with the mismatch of sample 1 this left 2.0 mV in all across the inductors.
- A power-up that stops on a too small time step, or ends away from VCM, is retried with a 1 ms and then a 100 ms ramp. KLU and a junction gmin of 1e-10 S are kept, because the first cut's power-up only finished with them at fast, -20 C with mismatch.
- The deck reads the .ac run's own operating point (`keepopinfo`) and requires every summing and output node within 50 mV of VCM and less than 5 mV in all across the inductors, a tenth of the live-state window. The first cut asked for 1 mV after a 1 s power-up, which at fast, -20 C now does not finish in 420 s. Otherwise it ends with an error, and so does a failed analysis, so no figure is printed from a starved or unfinished state.

## One power-up for both gains

Each .ac analysis computes its own operating point, so the first cut paid three power-ups for each code (one checked, one for each gain). Now the input reaches the input sources through a bench-only series LC notch at 300 kHz (1 Ohm, 1 H, 0.281 pF), with both tones on in a single `ac lin 3 300k 300.03k`:

- at 300 kHz the notch removes the input, so the output is the supply response alone;
- at 300.03 kHz the output holds both tones, and the input part is the output less the 300 kHz supply part, divided by the notch's own output at that frequency.

The input sources are controlled sources behind the same 50 Ohm, so the loop filter sees the same source impedance as before, and the operating point is unchanged. On the same netlist (tt, 27 C, no mismatch) the single run gave 71.511 dB and two separate .ac runs 71.512 dB. The supply gains agreed to 5 digits.

| Bench | Power-ups a run, before / after |
|---|---|
| psr | 3 / 1 |
| psr_codes | 6 / 2 |

The CPU time of a power-up depends strongly on the corner and on the integration settings, and we found no setting that is short everywhere. One psr run (sample 1 unless marked, one thread, on a machine shared with other runs) took:

| Power-up setting | tt, 27 C (no mismatch) | slow, -20 C | slow, 105 C | fast, -20 C |
|---|---|---|---|---|
| Gear, 5 ms step, 0.5 s (kept) | | | 18 s | 58 s |
| Gear, 5 ms step, 1 s (first cut) | 22 s | 44 s | | 123 s |
| Gear, 2 ms step, 0.4 s | 23 s | 120 s | | 58 s |
| trapezoidal, 2 ms step, 0.4 s | 27 s | over 285 s a power-up in psr_codes | | 39 s |

With the kept setting one psr_codes run took 67 s at slow, -20 C, 67 s and 56 s at slow, 105 C (samples 1 and 2), 82 s at tt, 105 C and 74 s at fast, 105 C. At tt, -20 C (samples 1 and 2) it did not finish in 300 s and 360 s, and at fast, -20 C (sample 1) it took 243 s. With the 1 s setting the fast, -20 C run did not finish in 420 s.

About 6 s of each run is netlist parsing, and a power-up at tt takes about 6,000 Newton iterations, most of them in the first 20 ms. At fast, -20 C it takes 14,000 to 18,000. The first cut's design took 84 s at slow, -20 C with the 2 ms setting, so the spread is not new with the new drivers. The run time is not yet well under a minute at every corner.

## Why the power-up

The starved state is a real second solution of the testbench, not of the modulator. The inductors tie each summing node to the opposite output at DC, so the input common mode follows the output common mode. Once the inputs fall below about 0.6 V the tail leaves saturation, and a lower input common mode lowers the outputs further. In the modulator the summing nodes are set by Rin and the DAC resistors and this loop does not exist. With `.nodeset` of the summing and output nodes at 0.9 V the operating point was the working one only at tt, 27 C and fast, 27 C.

The OTA's own common-mode regulation is sound. With the differential loop closed and the input common mode forced (ideal bias, slow, -20 C), the ota1 output common mode moves from 0.889 V to 0.905 V for inputs from 0.75 V to 1.3 V and ota2 alike.

Newton does not converge from a cold start in this deck at any corner, even with nodesets at the exact solution on 65 named nodes. ngspice then falls back to gmin or source stepping, and both start with every node at 0 V, inside the starved state's basin.

## Dead states at fast, -20 C

With the first cut, 7 of 8 psr_codes samples and one psr sample at fast, -20 C ended in the starved state for every ramp. With the new reference drivers the runs of fast, -20 C that were made (sample 1 of both decks; the samples listed in the supply-rejection note) find the working state with the first 10 ms ramp. The bias block's own operating point is in the bias note.

## Power-up tolerances

In the first CI run of the new reference drivers, four of the eight psr samples at tt, -20 C were still inside their first 0.5 s power-up after 20 minutes of CPU each, while the other four had finished in 2 to 4 minutes. The power-up now runs with reltol 1e-2, abstol 1 nA and vntol 0.1 mV. Sample 2 at tt, -20 C then finished in 81 s (68.20 dB), and samples 1 and 3 read 69.1529 and 74.369 dB against 69.1529 and 74.3689 dB with the usual tolerances, because the operating point for the .ac is still converged at the end of the ramp. psr_codes takes the same setting.
