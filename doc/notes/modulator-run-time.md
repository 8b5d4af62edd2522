# Whole-modulator transient run time

The whole-modulator transient sets the length of CI. The first cut took 1338 s of CPU at tt for its 352 cycles (about 3.8 s a cycle) with about 120 time points a cycle at 30 ms each, and two operating points of about 16 s.

## Where the time went

- **trtol of 1.** ngspice lowers trtol from 7 to 1 in any deck that holds XSPICE devices (the bridges and d_cosim of the calibration logic), and prints "Reducing trtol to 1 for xspice 'A' devices". The truncation-error control of the whole analog circuit then takes about 185 time points a cycle, most of them in the two windows of about 2.5 ns after each clock edge, where the latch pairs, comparators and clock buffers switch. The `xtrtol` variable sets the value used instead; `set xtrtol=7` in [spice] init keeps the usual 7, which gave 107 points a cycle on the same 12 cycles.
- **The 1 ns step cap.** With trtol at 7 the 1 ns cap of the tran line set most of the points between edges. Without it the step grows to the 3.05 ns print step and a cycle takes about 81 points.
- **Device bypass.** `.options bypass=1` skips the evaluation of devices whose terminals did not move, which cut the analysis by about 15% in the same 12-cycle comparison.
- **Two operating points.** The RC-trim measurement ran an `ac` analysis, which solved the whole modulator's operating point with gmin stepping, and a reset then parsed the deck again before the transient solved it once more. The trim block now sets its bit sources with `alter`, so the second parse is gone, but the `ac` still solves the live circuit, so there are still two operating points. Starting every source at 0 V until the code was known was tried and dropped: the transient's operating point, started from the dead circuit, landed with the references dead (0.37 mW).

Every comparison above ran two or four variants side by side on the same loaded machine (12 to 14 cycles at tt, deck copied from a signoff run), so the ratios hold while the absolute times moved with the load.

## Result

At tt, the whole 352-cycle run took 1028 s of CPU (2.9 s a cycle) with the load average between 6 and 15 on 8 cores, and it gave the same 78.40 dB and code stream as the deck that it was copied from. Under the same load the first cut's settings took about twice the time per cycle. The target of 1.5 s a cycle is not reached; the CI figure is in doc/cpu_time.rst.

## Tried and not adopted

- Gear integration took more time points than the trapezoidal rule.
- Bridge delays of 1 fs and 1 ns output ramps changed nothing measurable once trtol was 7; the logic and its bridges cost about 12% of the run.
- `chgtol=1e-13` with `abstol=1e-10` and `vntol=1e-5` took 34% fewer time points (757 s for the whole run), but the record read 77.31 dB against 78.40 dB on the same circuit. The short-record figure scatters by that much between start phases, so the difference is not shown to be a loss of accuracy, and it is not shown not to be one either, so the default tolerances stay.
- `reltol=2e-3` took 21% fewer points and was not pursued, for the same reason.
