# Whole-modulator transient run time

The whole-modulator transient sets the length of CI. The first cut took 1338 s of CPU at tt for its 352 cycles (about 3.8 s a cycle) with about 120 time points a cycle at 30 ms each, and two operating points of about 16 s.

## Where the time went

- **trtol of 1.** ngspice lowers trtol from 7 to 1 in any deck that holds XSPICE devices (the bridges and d_cosim of the calibration logic), and prints "Reducing trtol to 1 for xspice 'A' devices". The truncation-error control of the whole analog circuit then takes about 185 time points a cycle, most of them in the two windows of about 2.5 ns after each clock edge, where the latch pairs, comparators and clock buffers switch. The `xtrtol` variable sets the value used instead; `set xtrtol=7` in [spice] init keeps the usual 7, which gave 107 points a cycle on the same 12 cycles.
- **The 1 ns step cap.** With trtol at 7 the 1 ns cap of the tran line set most of the points between edges. Without it the step grows to the 3.05 ns print step and a cycle takes about 81 points.
- **Device bypass.** `.options bypass=1` skips the evaluation of devices whose terminals did not move, which cut the analysis by about 15% in the same 12-cycle comparison. It was dropped again: see "Operating point" below.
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

## Result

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
- `chgtol=1e-13` with `abstol=1e-10` and `vntol=1e-5` took 34% fewer time points (757 s for the whole run), but the record read 77.31 dB against 78.40 dB on the same circuit. The short-record figure scatters by that much between start phases, so the difference is not shown to be a loss of accuracy, and it is not shown not to be one either, so the default tolerances stay.
- `reltol=2e-3` took 21% fewer points and was not pursued, for the same reason.
