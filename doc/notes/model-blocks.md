# Block simulations for the model

The model of errors and noise takes its parameters from short simulations of the blocks at its own run's corner, temperature and mismatch seed. `coutrim.blocks.measure(workdir, header, netlist, parts)` writes the decks of benches/model_blocks into workdir, each including signoff's header, its netlist of leaf cells and the SPICE of spice/ by absolute path. It runs them one after another with `ngspice -b` on one thread and returns a dict of floats and arrays. A deck that exits non-zero, prints an error line, never prints its closing `done = 1`, or leaves a figure missing, unreadable or not finite raises `BlockError`, so the command bench around it exits non-zero. The decks write no cache and read nothing from other benches.

`python3 benches/model_blocks/run.py` measures every part from the SIGNOFF_* environment and prints each figure as `name = value` (array elements as `name_k`) and the CPU time of each deck.

## Parts and decks

| Part | Deck | Analyses |
|---|---|---|
| rc | rc.sp | one-point .ac at 1 MHz per candidate code |
| ota, ota1_grid, noise | chain.sp (one run for any of the three) | .op and .ac, one DC sweep, .noise at 105 C |
| comparator | quantizer.sp | one transient of 20 clock periods |
| dac | dac.sp | one DC sweep of 24 steps |
| dynamic | dynamic.sp | one transient of 22 clock periods |

The rc deck runs whenever rc, ota, ota1_grid, noise or dynamic is asked for, because those decks need its trim code. The benches that compare the model with the transistors ask for rc, ota, comparator and dac, which the deck times below put near 45 s.

**rc.** The trim reference of spice/rc_ref.sp chooses the code at the temperature of the update rule: 30 C nearer to 27 C than the run, or at 27 C both 57 C and -3 C, keeping the code with the larger residual. The parts are then read at the run's temperature. Rin and R2 are the resistors of the integrator networks, read at their driven ends. C1 is read at the summing nodes with the outputs driven, so the plates' parasitics to the substrate stay out of it. Rz and C2 are read as the series branch that the second summing node sees from OTA2's output, so Rz carries the share of the plate parasitic that the integrator sees (Rz reads about 2% above its resistor). Ru1 and Ru2 are seven steered units of dac_core and dac2_core with their switches, as in rc_trim. `rc_residual_pct` is the worst of the four time constants against the loop design, as in rc_trim. The deck also chooses the code for 105 C (chosen at 75 C) for the noise run.

**chain.** Both integrators with the loads of the ota1_loop and ota2_loop testbenches: Rin from a 50 Ohm source, dac_core and dac2_core at code 4 with the spare parked, the bias block, wire estimates, and the quantizer evaluating with its clock held high. Bench-only servos hold each output at its target through 1 kH, as in the loop testbenches. The trim code is the rc deck's.

- Each OTA's open-loop gain is its differential output over its differential input in an .ac with the loop closed, so each OTA drives its real load. The 1 Hz point is the DC gain, with R2 ending on a held summing node. The input is driven in antiphase on both sides for this run, because with mismatch the common mode of a one-sided drive reached the differential output and moved the low-frequency gain by 10% (813 against 896 in a sampled run). `ota1_gbw_hz` and `ota2_gbw_hz` come from the one-pole fit A0 / (1 + j f / fp) with A0 at DC over 20 to 60 MHz, and the unity-gain frequency and phase there are printed for information.
- OTA1's static error is the differential summing-node voltage (S1P - S1N) against the differential output swing (X1P - X1N) and the differential pin current (P less N, out of the OTA). Bench-only current sources at OTA1's outputs hold the pin current at its set value whatever the load takes, so swing and current are set apart at DC. The grid is 7 swings from -0.6 to 0.6 V by 5 currents from -24 to 24 uA. `ota1_offset_v` is the fitted constant and `ota1_fit` holds a1, a2, a3, b1, b2, b3 and c of a1 v + a2 v^2 + a3 v^3 + b1 i + b2 i^2 + b3 i^3 + c v i, in V, A and their powers. With R2 as the only DC load, 1 / (a1 + b1 / R2) gives back `ota1_gain` within 0.3% at tt and slow and 0.8% at fast.
- The noise run raises the servo inductors to 1 GH, so the servos are open from 1 kHz up, sets the bank to the code for 105 C, and overrides the header's temperature with `option temp = 105` inside the control block, for this analysis only. `.noise` from the differential input to OTA2's output (dec 10, 1 kHz to 400 kHz, default solver) gives the input-referred density, which is averaged over 1 kHz to 320 kHz. OTA2, R2 and the inner DAC are referred back through the first integrator by the same run. Each device's contribution is summed into the groups printed beside `noise_v2_hz`. The run is refused unless Rin's share lies within 0.7 to 1.4 of 2 x 4kTR for 31.4 kOhm at 105 C, which shows that the poly resistors make noise. This is an estimate from .noise of a clocked circuit, with the DACs at one held code.

**comparator.** The bias block with its reference drivers, the ladder and the reference load of both DACs (two 19.69 kOhm resistors), the clock through clkbuf, and seven comparators each driven from its own input behind 1 kOhm per side, each loaded by its data latch pair. The ladder and the threshold inputs of each comparator are taken from the quantizer subcircuit of spice/quantizer.sp when the deck is written, so that a wiring fault there reaches the model. The eight park latch pairs are replaced by their clock pin capacitance (2.9 fF on CK, 2.6 fF on CKB each, small-signal at tt), because their switching added 60% to the run. A successive approximation (nine steps from 256 mV, which reaches a comparator wired to the threshold 0.4 V away) brings each input within 1 mV of its trip point. A common staircase then adds 1 mV steps from -4.5 to +4.5 mV and back to -4.5 mV. The rising trip point is the midpoint of the last low and first high input of the rising run and the falling trip point that of the falling run, so both have about 1 mV of resolution. `comparator_offset_v` is their mean less the ideal threshold (-0.6 to 0.6 V), so it includes the ladder's and references' gain error, and `comparator_hysteresis_v` is rising less falling. `comparator_offset_tap_v` is the same mean less the actual tap difference (`ladder_threshold_v`), the comparator's own offset, for a model that scales the thresholds by `ref_gain` itself. Note that with mismatch the reference gain error is large at the outer thresholds (a sample at tt read `ref_gain` 0.970, 18 mV at 0.6 V), so the model must use one of the two offsets and never add `ref_gain` to `comparator_offset_v`. The search ends on whole millivolts about the ideal threshold, so `comparator_offset_v` reads in steps of 1 mV. A comparator that does not trip on a run of the staircase (it starts or ends on the wrong side) stops the run; one whose decisions go back and forth near its trip point is taken where its lows and highs balance.

**dac.** The bias block with the ladder, both cores and the summing nodes held at the bias block's VCM by sources. One DC sweep sets the latch levels (behind 1 kOhm) step by step: outer unit k alone in use with its data low and high at steps 2k and 2k + 1, the others parked, then the inner units turned high one by one. The unit current is a quarter of the change of the differential output current, as in dac_units. `outer_unit_error` (units 0 to 7, the spare first) and `inner_unit_error` (units 1 to 7) are relative to their own means, and `ref_gain` is (VREFP - VREFN) / 0.6 V at the first step. Tolerances are tightened to reltol = 1e-6 for the sweep, because without mismatch the default tolerances left errors of 0.2%.

**dynamic.** The dac_dynamic testbench's schedule and measurement (its post script's functions are imported), with the quantizer left out: the seven comparator outputs are driven 1 ns after each rising edge with 200 ps ramps behind 1 kOhm, the ladder stays on the references, the comparators' bias outputs go into diodes like their own, and their clock pins are 90 fF on CK. `transition_ppm` is signed (the post script prints its size), `swap_ppm` is the larger of the park and return charges, and `ref_activity_ppm` is as in dac_dynamic.

## Results

`signoff sim build/model_blocks/probe.toml model_blocks --corner CORNER --samples 0`, schematic cells with the drawn dac_core, nominal runs at the corners' own temperatures:

| Figure | tt | slow | fast |
|---|---|---|---|
| trim_code (noise run) | 6 (5) | 1 (0) | 13 (13) |
| rc_residual_pct | 0.39 | 2.78 | 3.71 |
| r_in, r_u1 (kOhm) | 30.00, 156.8 | 32.91, 172.3 | 27.20, 142.1 |
| r_2, r_z, r_u2 (kOhm) | 34.79, 36.82, 290.3 | 37.52, 39.96, 313.0 | 32.11, 33.68, 268.0 |
| c_1, c_2 (pF) | 2.657, 1.000 | 2.397, 0.902 | 2.986, 1.124 |
| ota1_gain, ota1_gbw_hz | 879, 65.1 MHz | 978, 64.0 MHz | 388, 62.9 MHz |
| ota2_gain, ota2_gbw_hz | 1321, 134 MHz | 1325, 127 MHz | 528, 132 MHz |
| ota1 unity-gain frequency and phase | 145 MHz, -171 deg | 177 MHz, -171 deg | 135 MHz, -174 deg |
| ota2 unity-gain frequency and phase | 450 MHz, -130 deg | 525 MHz, -141 deg | 284 MHz, -102 deg |
| ota1_fit a1 (V/V), b1 (V/A) | 3.84e-4, 26.3 | 3.76e-4, 24.3 | 7.93e-4, 57.8 |
| ota1_fit a3 (V/V^3), b3 (V/A^3) | 1.31e-5, 4.58e8 | 2.85e-5, 4.45e8 | 2.47e-5, 1.95e9 |
| ota1_fit_rms_v | 1.2 uV | 1.2 uV | 5.7 uV |
| noise_v2_hz (at 105 C) | 6.95e-15 | 7.61e-15 | 6.24e-15 |
| of which Rin, outer DAC, OTA1, references | 1.31, 1.76, 1.70, 2.14e-15 | 1.47, 1.97, 1.91, 2.21e-15 | 1.14, 1.53, 1.49, 2.06e-15 |
| comparator_offset_v, comparators 1 to 7 (mV) | 2.0, 1.0, 1.0, 0.0, -1.0, -1.0, -2.0 | 1.0, 1.0, 1.0, 0.0, -1.0, -1.0, -1.0 | 4.0, 3.0, 1.0, 0.0, -1.0, -3.0, -4.0 |
| comparator_hysteresis_v, largest size | 5 uV | 0.6 uV | 2 uV |
| ref_gain | 0.9968 | 0.9973 | 0.9922 |
| outer and inner unit errors, largest size | 8e-8, 6e-7 | 2e-9 | 6e-9 |
| transition_ppm | -1253 | -2679 | -900 |
| ref_activity_ppm | 645 | 659 | 649 |
| swap_ppm (park, return) | 2447, 1170 | 3262, 2147 | 1853, 377 |

Without mismatch the comparator offsets are the reference gain error at each threshold, within the 1 mV resolution, and the hysteresis is below the resolution. The second-integrator group and the C1 bank switches add under 4e-17 V^2/Hz of noise.

The dynamic figures differ from the dac_dynamic testbench's (CI run of fd42d5d: transition 1578, 2498 and 815 ppm in size, reference activity 540, 539 and 558 ppm, park 2149, 3075 and 1667 ppm) by 6 to 20%, which is the cost of leaving the comparators out.

## Mismatch

`signoff sim build/model_blocks/probe.toml model_blocks --corner tt --samples 2 -j 2`, two samples:

| Figure | sample 1 | sample 2 |
|---|---|---|
| comparator_offset_v, comparators 1 to 7 (mV) | 9, 10, 12, -12, -7, 4, -24 | -1, -2, 0, 2, -9, -18, 8 |
| the same against the actual taps (mV) | -8.8, -1.4, 5.8, -12.0, -0.8, 15.4, -6.2 | -6.7, -5.6, -2.3, 2.0, -6.7, -14.3, 13.7 |
| ref_gain | 0.9700 | 0.9901 |
| ota1_offset_v (mV), ota1_gain | 0.14, 895.5 | -3.19, 896.4 |
| outer and inner unit error sigma (%) | 0.085, 0.131 | 0.099, 0.144 |
| noise_v2_hz | 6.89e-15 | 6.97e-15 |
| transition_ppm, ref_activity_ppm, swap_ppm | -1628, 608, 2710 | -399, 653, 6859 |
| CPU of all decks | 105 s | 99 s |

The offsets against the taps were computed from the printed taps, since `comparator_offset_tap_v` was added after these runs. The swap charge of sample 2 is nearly three times the nominal one and the transition charge a third of it. A single park window carries the swap figure, and two samples are not enough to say why it moves this much.

## Run time

Most of a model run's CPU goes to the decks, and much of that to expanding the netlist. Every device of the kit is a subcircuit that carries all of its model bins, so ngspice spends 10 to 15 ms on each device before any analysis starts. The dynamic deck's 1600 devices cost about 24 s of setup and the chain deck's about 11 s, whatever the analyses. The dynamic transient itself places about 70 time points a period, 85% of them within a twentieth of a period after a clock edge, so its cost follows the number of periods.

We cut the run without changing a circuit or a figure:

- The OTA1 grid walks back and forth in current at each swing, where it walked in swing at each current. A step of swing costs Newton several times the iterations of a step of current, so the sweep took 4.9 s in place of 13.0 s at tt. The summing-node errors of the two walks differ by at most 9.5 nV at tt and 15 nV at slow (sample 1 of each) on any grid point, against a fit residual of 1.1 uV rms, and the fitted offset by 1 nV.
- The dynamic transient stops after 22 periods in place of 23. The last code is never measured and the last window ends 21.75 periods in, so the figures are identical at tt and at slow (sample 1 of each).
- The cycle loop takes both DAC values from tables of every code word and every swapped-out unit, summed unit by unit in the loop's own order. It keeps its states in local variables and has no branch that depends on the data, so a cycle takes about 55 ns in place of 95 ns. The codes are bit-identical to the earlier loop's over 900000 cycles with 2% mismatch and swaps, and a whole model run (tt, sample 1) gives the same figures to the last digit.
- Calibration runs in blocks of 2^16 cycles in place of whole sets. The stimulus then stays in the cache and no 32 MB array is allocated afresh for each set. The codes and stored errors are bit-identical.
- The model bench runs OpenBLAS on one thread. An idle pool of BLAS threads spins, and its CPU counted in the run (37 to 44 s against 30 to 31 s for the same model part).

CPU seconds of each deck and of the model part, four samples a corner run two at a time, with the other cores busy (load 5 to 7):

| Deck | tt | slow | fast |
|---|---|---|---|
| rc | 4.1 to 4.7 | 3.2 to 4.9 | 3.2 to 4.1 |
| chain | 21.2 to 29.1 | 25.0 to 31.7 | 20.4 to 24.4 |
| quantizer | 28.0 to 34.1 | 22.9 to 28.2 | 19.9 to 29.2 |
| dac | 4.0 to 4.7 | 3.0 to 5.4 | 3.5 to 4.8 |
| dynamic | 62.6 to 73.5 | 68.5 to 74.6 | 68.1 to 76.5 |
| all decks (block_cpu_s) | 129 to 137 | 125 to 142 | 118 to 136 |
| model part (model_cpu_s) | 24.1 to 27.9 | 23.8 to 28.1 | 19.3 to 29.7 |
| sum | 153 to 165 | 153 to 166 | 137 to 164 |

The load moves these figures by 20% or more, so the earlier and the shortened bench were also run side by side, one core each, on the same header, netlist and seed (tt, sample 1). The earlier bench took 163.9 s of process CPU (127.9 s of decks and 35.1 s of model part), the shortened one 146.3 s (119.3 s and 23.8 s).

The model part includes about 8 s of numba compilation, of which 2.2 s is the correction and 1.9 s the estimator of the calibration twin. A run still takes 137 to 166 s at this load, against the 90 s aimed at. The dynamic deck is more than half of it, and only a shorter schedule could shorten it further, which changes the measurement of the dynamic testbench.

Tried and dropped:

- KLU in the quantizer deck gave the same trip points at tt, but at fast the operating point's dynamic gmin stepping failed (true gmin stepping then converged) and the deck was no faster.
- KLU in the rc and dac decks made them 8 and 2 times slower.
- A larger trtol in the dynamic deck (14 and 28 in place of 7) saved 15% and 25% of the time points, but moved transition_ppm from -1628 to -592 and -1544 at tt sample 1. The dynamic figures are therefore not converged in the time step, and the default tolerances stay.
- `set ngbehavior=hsa`, as in the kit's own ngspice init and in the agreement benches' transistor deck, expands the netlist ten times faster (2.3 s against 24 s for the dynamic deck). It changes the figures, though (OTA1's GBW 65.8 MHz against 67.4 MHz at tt sample 1), and the chain deck then took 186 s in place of about 30 s, so the decks keep the defaults of the other testbenches.

## What is left out

- The OTA1 grid is static. Its dynamic error is left to the one-pole gain and GBW.
- The gains are read at one output level and the common-mode operating point.
- The noise run holds the DACs at one code and does not see the clocked switching of any block.
- The dynamic deck has no comparators, so their kickback onto the references and their real output edges are missing.
- The comparator run has no park latch pairs, only their clock load, and each comparator has its own input with a share of the input bus wire, not the shared OTA2 output.

## Findings while building the decks

- C1 and C2 first read 1% to 2% high and the fast residual read 4.98% against 3.71% in rc_trim, because the capacitance was read at the driven side, where the plate's parasitic to the substrate adds to it. Reading it at the summing-node side fixed it.
- A nested DC sweep of swing and current took 45 s at tt for 169 points and 42 s at slow for 49, because ngspice starts every outer step from a fresh operating point (about 1000 Newton iterations at slow). One sweep of an index that walks the grid avoids it. Newton still needs about 300 iterations per volt of swing at slow, so the grid was cut to 35 points, and the walk goes back and forth in current at each swing, so that the swing moves only 1.2 V in all.
- In the CI run of defb621 the comparator deck of fast, mismatch sample 1 stopped the model run: comparator 1 did not trip on the rising staircase, which then reached 2.5 mV either side of the search's end. Its last search decision was high at -586.2 mV, but over the staircase it tripped between -584.7 and -583.7 mV, while VREFP and VREFN held within 0.1 mV: once the large steps of the search had settled inside the comparator, its trip point had moved by about 2 mV. The staircase now reaches 4.5 mV either way (eight more edges), and the same deck then reads a rising trip point of -584.2 mV and 1 mV of hysteresis. A comparator whose trip points both fall inside the former 2.5 mV gives the same figures as before.
- In the same CI run the planted comparator fault's copy of that deck stopped on comparator 1's falling run, which read high, high, high, high, low, high, low: the same comparator's decisions go back and forth within about 1 mV of its trip point. Each run now only has to start on one side and end on the other, and the trip point lies after as many levels as the run has decisions on its first side, which is where a single step would be; for a run with one step the figure is as before. The faulted deck then reads comparator 5 at -393 mV, and the unfaulted one as before.
