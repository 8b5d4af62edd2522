# Whole-modulator transient run time

The whole-modulator transient sets the length of CI. The first cut took 1338 s of CPU at tt for its 352 cycles (about 3.8 s a cycle) with about 120 time points a cycle at 30 ms each, and two operating points of about 16 s.

## Where the time went

- **trtol of 1.** ngspice lowers trtol from 7 to 1 in any deck that holds XSPICE devices (the bridges and d_cosim of the calibration logic), and prints "Reducing trtol to 1 for xspice 'A' devices". The truncation-error control of the whole analog circuit then takes about 185 time points a cycle, most of them in the two windows of about 2.5 ns after each clock edge, where the latch pairs, comparators and clock buffers switch. The `xtrtol` variable sets the value used instead; `set xtrtol=7` in [spice] init keeps the usual 7, which gave 107 points a cycle on the same 12 cycles.
- **The 1 ns step cap.** With trtol at 7 the 1 ns cap of the tran line set most of the points between edges. Without it the step grows to the 3.05 ns print step and a cycle takes about 81 points.
- **Device bypass.** `.options bypass=1` skips the evaluation of devices whose terminals did not move. It was dropped once, because with it the operating point converged falsely (see "Operating point"), and is used again with a check of the start, below.
- **Two operating points.** The RC-trim measurement ran an `ac` analysis, which solved the whole modulator's operating point with gmin stepping, and a reset then parsed the deck again before the transient solved it once more. The trim block now sets its bit sources with `alter`, so the second parse is gone, but the `ac` still solves the live circuit, so there are still two operating points. Starting every source at 0 V until the code was known was tried and dropped: the transient's operating point, started from the dead circuit, landed with the references dead (0.37 mW).

Every comparison above ran two or four variants side by side on the same loaded machine (12 to 14 cycles at tt, deck copied from a signoff run), so the ratios hold while the absolute times moved with the load.

## Floating stack nodes

The deck of the tree with the new reference drivers and the drawn core ran far slower than the figures above: at tt and slow the whole run had not finished after 60 CPU-minutes, in CI and again on its own. Four-cycle runs of the deck that signoff wrote (0.2 us at tt, `rusage everything`) found the cause:

| Variant (0.2 us at tt) | Newton iterations | Accepted time points | Analysis time |
|---|---|---|---|
| deck as it was (bypass, SEL from the logic) | 16,620 | 610 | 73 s |
| SEL held at 0, SWAP from the logic | 1,602 | 332 | 11 s |
| SEL held at 1 by a source, SWAP held at 0 | 5,078 | 382 | 27 s |
| deck as it was with `.options rshunt=1e12` | 1,632 | 340 | 12 s |
| the same without bypass | 1,627 | 340 | 15 s |
| `rshunt=1e10` | 1,929 | 367 | 13 s, VREFP fell to 0.77 V |

Once the logic selects a unit (SEL not 0), the decoders of dac_select hold series stacks that are off for whole cycles, and their inner nodes float: they sat anywhere from 0.02 to 1.24 V depending on history. Newton then needed about 27 iterations a time point, against about 5. A 1 TOhm shunt from every node to ground (`rshunt`) gives these nodes a defined voltage; it draws 1.8 pA at most from any node, against the 1.9 uA of a DAC unit, and VREFP and the supply current agreed within 0.1% in the four-cycle comparison. A 10 GOhm shunt loaded the bias block's high-impedance nodes and dropped VREFP, so 1 TOhm is the value kept. Changing the output interface of the logic (larger bridge delays, a digital buffer between the co-simulation and its bridge, an RC at the bridge output, the co-simulation's irreversible flag) changed nothing.

## Operating point

Two dead operating points were found, both with the references collapsed and 0.39 to 0.41 A through VDDA:

- At fast, with the schematic core, every DAC flip-flop's master latch sat at its metastable point (0.97 V): with the clock low the masters and the comparators' output latches hold any state, and the DAC switches then sat half on between the references. The deck now starts every master latch at code 0 and every comparator output latch at the code of a zero input (`.ic`), as the integrators already started reset.
- At tt, with the drawn core, the operating point search reported convergence with an inverter of the clock buffer at 0.98 V while its input was at 0 V and a pfet carrying 216 uA into a gate node: not a solution at all. The same deck without device bypass found the live state. Bypass is therefore not used.

## Bypass and charge tolerance

A second round of comparisons ran 1 us (20.5 cycles) of the tt deck that signoff wrote for the tree of 3417da8, with `rusage everything`, three variants at a time, against a reference run with reltol = 1e-4. The figure of accuracy is X1 (the first integrator's differential output) at the clock edges' breakpoints, where every run has a time point: the error of its change over each half cycle, and the spread of its difference from the reference about its mean, over the 37 half cycles before any code differs.

| Variant (tt, 1 us) | Time points | Newton iterations | Transient CPU | Step error rms | X1 spread |
|---|---|---|---|---|---|
| the deck (defaults) | 1674 | 8692 | 84.0 s | 0.12 mV | 0.08 mV |
| bypass | 1672 | 8695 | 67.6 s | 0.17 mV | 0.40 mV |
| bypass, chgtol = 1e-13 | 1181 | 6556 | 49.4 s | 0.14 mV | 0.41 mV |
| bypass, chgtol = 3e-13 | 1067 | 6016 | 46.5 s | 0.39 mV | |
| bypass, chgtol = 1e-12 | 953 | 6212 | 45.3 s | 31.6 mV (codes wrong) | |
| step cap 12.2 ns | 1541 | 8255 | 64.2 s | 0.85 mV | 0.56 mV |
| reltol = 2e-3, chgtol = 1e-13, bypass, step cap 12.2 ns | 938 | 5363 | 27.7 s | 3.5 mV | |

At slow the same comparison gave 0.04 mV step error and 0.04 mV spread for the defaults, 0.13 mV and 0.18 mV with bypass and chgtol = 1e-13, whose transient took 53.7 s against 95.7 s. The CPU figures of one table ran side by side at the same load.

The deck now uses bypass with chgtol = 1e-13 (0.1 fC; ngspice's default is 0.01 fC) and keeps the 3.05 ns step cap and the default reltol. Its error in X1 is a few tenths of a mV that do not accumulate (the trend is under 0.04 mV a half cycle). Referred to the input through the first integrator (X1 = (Vin - Vdac) / sRC with R = 30 kOhm, C1 = 2.657 pF), 0.4 mV at X1 is 64 uV at 320 kHz and 16 uV at the 80 kHz tone, 79 and 91 dB below the 0.566 V peak of the -3 dBFS tone, and only a part of it lies in the band. The short record's figure moves by several dB between two runs of the same circuit whose trajectories part (below), so a difference in sndr_short_db between two option sets shows nothing either way; the 2048-cycle record is the comparison that can.

Setting bypass only after the operating point (`stop when`, then `option bypass=1` and `resume`) was tried so that the operating point would be solved without it: the run took as long as one without bypass, so the option did not reach the running analysis. Bypass is therefore on from the start, and both whole-modulator decks (the modulator bench and the long record, through benches/modulator_start.inc) fail at once if the transient starts with more than 0.1 A from VDDA (a live start draws 4.9 mA at slow, 7.4 mA at tt and 9.6 mA at fast, from the same decks stopped after 20 ns with the limit lowered so that each printed its current; the false state drew 0.4 A). The first version of the check had a 10 mA limit, written for a live start of about 1 mA that had not been measured; the 9.6 mA at fast left 4% of margin, so the limit was raised to 0.1 A, still a quarter of the dead state's current. The operating points at tt, slow and fast were live in the runs below.

Runs of `signoff sim signoff/coutrim.toml modulator --corner C` with these options (layout as of 3417da8, three runs side by side and up to three other simulations on the machine):

| Corner | sndr_short_db | power_mw | swap_errors | CPU | CPU a cycle |
|---|---|---|---|---|---|
| tt | 78.42 | 2.02 | 0 | 770 s | 2.19 s |
| slow | 75.22 | 1.61 | 0 | 769 s | 2.18 s |
| fast | 76.78 | 2.65 | 0 | 774 s | 2.20 s |

Against the runs with the default tolerances (78.99, 81.24 and 80.57 dB in the CI run of 946e747) the short-record figures are lower at slow and fast by 6.0 and 3.8 dB. That is within the figure's own scatter: the ideal loop of model/coutrim, run 40 times with the tone's amplitude moved by 0 to 39 ppm, reads sndr_short between 81.84 and 86.79 dB (standard deviation 1.5 dB), and 40 times with DC offsets of 0 to 0.004 of a unit, between 77.64 and 86.14 dB (2.1 dB), because the trajectories part and the 256-cycle record holds only eight periods of the tone. Power and the swap path agree.

The 2048-cycle record (`make long-record` on the tree of 3417da8 with these options) read 73.11 dB at tt and 72.38 dB at slow, against 72.48 and 75.21 dB with the default tolerances. The ideal loop's 2048-cycle figure itself scatters with a standard deviation of 1.3 to 1.8 dB under perturbations of a few ppm (loop-margin note), so tt agrees and slow differs by about 1.6 standard deviations; one pair of runs shows no loss of accuracy, and it cannot exclude one of about 1 dB.

The target of 1.5 s a cycle is still not reached: about 2.2 s a cycle under load.

## Result (before bypass)

Runs of `signoff sim signoff/coutrim.toml modulator --corner C` on the tree with these changes and the drawn core (wire capacitance), 352 cycles each, with two to six other simulations on the machine:

| Corner | sndr_short_db | power_mw | swap_errors | CPU | CPU a cycle |
|---|---|---|---|---|---|
| tt | 78.99 | 2.02 | 0 | 1454 s | 4.1 s |
| slow | 81.24 | 1.61 | 0 | 1601 s | 4.5 s |
| fast | 80.57 | 2.65 | 0 | 1376 s | 3.9 s |

The target of 1.5 s a cycle is not reached; the CI figures are in doc/cpu_time.rst. CPU time on this machine grows with the load of the other cores (a dac_select run took 133 s earlier in the work and 437 s beside four other runs), so these figures are not comparable with the ones above taken at another load.

## Tried and not adopted

- Gear integration took more time points than the trapezoidal rule.
- Bridge delays of 1 fs and 1 ns output ramps changed nothing measurable once trtol was 7; the logic and its bridges cost about 12% of the run.
- `chgtol=1e-13` with `abstol=1e-10` and `vntol=1e-5` took 34% fewer time points (757 s for the whole run), but the record read 77.31 dB against 78.40 dB on the same circuit. That difference alone showed nothing either way; chgtol = 1e-13 was adopted later, with bypass, after the comparison against reltol = 1e-4 above; abstol and vntol changed the time points by under 1% and were left at their defaults.
- `reltol=2e-3` took 21% fewer points; with bypass, chgtol = 1e-13 and a 12.2 ns step cap it took 44% fewer, but X1 then erred by 3.5 mV rms a half cycle against the reference (table above), so it was not adopted.
- `set xtrtol=14` in place of 7 gave the same time points to the last one, and `.options newtrunc` changed nothing either.
