# Supply-rejection testbench operating point

psr and psr_codes hold the loop filter open at fixed codes and read two gains at 300 kHz from one .ac run. The integrators need a DC path, which the specification's row gives as 1 kH across each integrator capacitor.

## Failure

With a plain inductor from each summing node to the opposite output, the bench had a second operating point, with both OTAs starved and the summing nodes near 0.1 V: the inductors tie the summing nodes' common mode to the outputs' common mode at DC, and once the OTA inputs fall below about 0.6 V the tail leaves saturation and a lower input common mode lowers the outputs further. The modulator has no such loop, because its summing nodes are set by Rin and the DAC resistors and its capacitors carry no DC. Newton failed from a cold start, gmin and source stepping began at 0 V and ended in the starved state, so the operating point came from a 0.5 s transient power-up for each code. That power-up cost 20 s to over 30 minutes a run depending on corner and sample, and in the CI run of the commit before this change three or four samples at fast, -20 C gave no figure within signoff's 30 minutes. A run with no value fails the sign-off.

## Fix

1. **Differential-only DC paths.** Each integrator's DC path is now a 1 kH inductor on the differential mode alone: a behavioural source forms half the difference between the output's differential voltage (inverted) and the summing nodes' differential voltage, a 1 kH inductor to ground carries the current that this voltage drives, and two current-controlled sources inject that current into one summing node and draw it from the other. For the differential mode this is the same network as the two inductors; the common mode of the summing nodes is left to Rin and the DAC resistors, as in the modulator, so the starved state no longer exists.
2. **Starting point.** Newton still failed on 2 of 8 mismatch samples at fast, 105 C, and ngspice's own transient fallback then stopped with an integrator at a rail (the inductor currents settle in about 20 ms, which that fallback does not wait for). Nodesets of the integrator nodes alone, of the references alone, or of the bias block alone each mended one sample and broke the other. The benches now start Newton from the loop filter's operating point at tt, 27 C without mismatch (benches/psr_nodeset.inc, 346 nodes, written by benches/psr_nodeset.py through `make psr-nodeset`), and the comparators' output latches, which hold any state with the clock low and sat at their metastable point at tt, start in the state that a zero input gives.
3. **Checks kept.** The deck reads the .ac run's own operating point (`keepopinfo`) and requires every summing and output node within 50 mV of VCM; otherwise it ends with an error, so no figure comes from a wrong state. The analysis, this check and the two gains are one control script, benches/psr_measure.inc, which psr.sp includes once and psr_codes.sp once a code.

## Result

`signoff sim` of psr and psr_codes, every corner, temperature and sample (96 runs of psr and psr_codes, 3 cores, this machine): every run gave a figure, none through the transient fallback. On the drawn core with wire capacitance psr reads 62.58 to 81.30 dB, psr_six_high 52.73 to 61.91 dB and psr_one_high 52.55 to 61.53 dB; each worst case is at slow, 105 C. The 96 runs took 14 CPU-minutes in all, against hours for the power-ups.

The figures moved with the change of DC path. On the schematic core at tt, 27 C without mismatch psr read 71.19 dB with the two inductors and the power-up at loose tolerances, and 71.89 dB with the differential-only paths. The summing nodes' common mode is the only DC difference (0.8996 V against the outputs' 0.8964 V, as the modulator has it), so the new figure is the one that describes the modulator.

## Before this fix

One .ac run with both tones serves both gains (a bench-only series LC notch at 300 kHz removes the input tone from the 300 kHz point; the input gain is read 30 Hz higher with the supply part taken off). This is unchanged. The power-up settings tried before (Gear and trapezoidal, 2 ms and 5 ms steps, 0.4 to 1 s, tenfold looser Newton tolerances) and their run times are in the history of this note; none was short at every corner.
