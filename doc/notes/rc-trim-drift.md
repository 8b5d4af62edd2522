# RC trim residual with a held code

In operation the trim code comes from an RC measurement and is updated whenever the channel's own temperature reading moves by 30 C. Between updates the code is held while res_high_po drifts and the MIM plates do not. The rc_trim testbench reads this case.

## Testbench

rc_trim sets `rc_choose_temp = 27` ahead of `spice/rc_ref.sp`, so the reference chooses the code at 27 C at the run's process and supply, and every later analysis runs at the row's temperature (-20 C or 105 C). Other testbenches leave the variable unset and still get the code of their own corner and temperature.

Each integrator time constant is read against its value at tt, 27 C:

| Time constant | Resistor | Nominal |
|---|---|---|
| Rin C1 | Rin geometry, from rc_ref | 30 kOhm x 2.657 pF |
| Ru1 C1 (k1) | seven steered dac_core units, latch levels held, spare parked | 157.45 kOhm x 2.657 pF |
| R2 C2 (k2) | R2 geometry | 34.79 kOhm x 1 pF |
| Ru2 C2 (kd) | seven dac2_core units, latch levels held | 290.4 kOhm x 1 pF |

Ru1 and Ru2 are the real units with their reference and steering switches, so the switch resistance is part of the reference. Their nominal values are the ones that give k1 and kd of the loop design. residual_pct is the worst of the four errors with the code held from 27 C. residual_near_pct is the same with the code chosen again 30 C nearer to 27 C (at 75 C for a 105 C run, at 10 C for a -20 C run), the largest drift the update rule allows.

## Results

`signoff sim signoff/coutrim.toml rc_trim --corner CORNER -j 2`, rows at -20 C and 105 C:

| Corner | Temperature | Code (27 C) | residual_pct | Code (near) | residual_near_pct |
|---|---|---|---|---|---|
| tt | -20 C | 6 | 2.52 | 6 | 2.52 |
| tt | 105 C | 6 | 4.64 | 5 | 0.45 |
| slow | -20 C | 1 | 2.79 | 1 | 2.79 |
| slow | 105 C | 1 | 5.77 | 0 | 1.46 |
| fast | -20 C | 14 | 2.17 | 14 | 2.17 |
| fast | 105 C | 14 | 6.94 | 13 | 3.71 |

At tt, 27 C the steered outer unit reads 156.72 kOhm with the widened switches of the present dac_core, 0.46% under its design value, which the table carries.

## Analysis

The trim_residual row (3%) is missed at 105 C at every corner with the code held from 27 C. The cause is the temperature coefficient of res_high_po. From 27 C to 105 C the poly resistors rise by 4.5% to 4.7% while the MIM plates stay put, and half a trim step (up to 2.6% near code 0, 1.6% near code 14) comes on top. No code chosen at 27 C can hold 3% at 105 C, whatever the bank, so the row cannot be met by the integrators as they are. It is met by the update rule: with the code chosen 30 C away the worst residual is 3.71% (fast, 105 C), which is within the 4% that the model budgets (half a step plus 30 C of drift) but still above 3%.

Reaching 3% with a 30 C update step would need either finer steps near the top codes (steps of about 2.6% give a half step of 1.3% plus 1.7% of drift) or an update every 20 C. Both are system choices outside these cells, so the row stays pending with both figures.
