# Crossed corners

The locked corners pair slow process with low supply, cold and high R and C, and fast process with high supply, hot and low R and C. The specification's ranges also allow the crossings below, which corners/crossed.toml defines on top of the sign-off configuration. These runs are not part of CI. Each block's shortest testbench runs once per crossing at the crossing's own temperature, without mismatch samples:

```
make crossed                                        # all ten testbenches, psr and psr_codes last
make crossed CROSSED_BENCHES="rc_trim comparator"   # a subset
```

Logs are in build/crossed, one per testbench and crossing. The target exits non-zero when any run misses a row or fails.

| Crossing | Process | VDDA | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.62 V | -20 C | low |
| ff_hot_low_vdd | ff | 1.62 V | 105 C | typical |
| ff_cold_high_rc | ff | 1.98 V | -20 C | high |

## Results

Command as above, run once each (no samples):

| Testbench | Figure | ss_cold_low_rc | ff_hot_low_vdd | ff_cold_high_rc | Limit |
|---|---|---|---|---|---|
| ota1_loop | pm_deg | 59.7 | 65.2 | 72.2 | 55 min |
| ota1_loop | pm_cm_deg | 70.6 | 72.2 | 74.8 | 55 min |
| ota2_loop | pm_deg | 69.7 | 73.8 | 77.8 | 55 min |
| ota2_loop | pm_cm_deg | 86.1 | 84.7 | 91.0 | 55 min |
| bias_loops | pm_min_deg | 59.5 | 62.4 | 67.0 | 55 min |
| startup | settle_us | 9.48 | 12.85 | 14.69 | 20 max |
| startup | final_dev_pct | 0.99 | 1.06 | 0.80 | 2 max |
| rc_trim | residual_pct (code held from 27 C) | 3.70 (missed) | 8.23 (missed) | 3.65 (missed) | 3 max |
| rc_trim | residual_near_pct (code from 30 C nearer) | 3.70 | 3.90 | 3.65 | |
| rc_trim | code at 27 C | 15 | 6 | 0 | |
| comparator | decision_ns | 0.83 | 0.81 | 0.45 | 5 max |
| comparator | clock_edge_ps | 163 | 192 | 135 | 200 max |
| dac_units | unit_ua | 2.320 | 1.800 | 1.691 | |
| dac_select | errors of 1008 | 0 | 0 | 0 | 0 max |
| dac_select | power_uw | 48.4 | 59.9 | 77.6 | |
| psr | psr_db | 70.4 | 68.2 | 73.5 | 50 min |
| psr_codes | psr_6h_db | 56.4 | 54.6 | 60.2 | 50 min |
| psr_codes | psr_1h_db | 56.4 | 54.9 | 60.6 | 50 min |

dac_units ran without mismatch samples, so its spread_pct (below 1e-8%) says nothing and only the unit current is listed. The ota2_loop crossings were run with 30 fF on each second summing node and no wire on the OTA2 outputs and rails. The locked corners moved by up to 1.0 degree when these became the modulator's estimates, so the crossed margins of OTA2 are about one degree pessimistic. The psr and psr_codes figures come from a later run, `make crossed CROSSED_BENCHES="psr psr_codes"`, with the differential-only DC paths of the supply-rejection testbenches and the drawn core (wire capacitance); the first runs, with the earlier testbench, gave no value (below).

## Findings

- The RC trim runs out of range at ss_cold_low_rc. The kit's RC is 0.740 of nominal at 27 C there, so the code is 15, the top of the bank, and at -20 C the RC is about 0.714, which needs a level of 1.40 against the bank's 1.36. The residual is 3.70% whichever rule chooses the code. The bank's 16 levels (0.76 to 1.36 of nominal C) were set for the locked corners (0.748 to 1.320). Covering 0.714 to 1.320 with a 4-bit binary bank needs a fixed plate of about 17.6 units, which makes the lowest step 5.7% against the 4.5% that the loop allows, so the fix is a fifth trim bit and a new RC_TRIM port, which is outside this cut. The case stays pending.
- With the code held from 27 C the residual at ff_hot_low_vdd is 8.23%, 1.3 points worse than at the fast corner at 105 C, because the reference and steering switches of both DACs have less gate drive at 1.62 V and their resistance adds to Ru1 and Ru2 (Ru1 reads 166.6 kOhm against 164.0 kOhm at tt, 105 C). The code chosen at 75 C leaves 3.90%, inside the model's 4% budget.
- At ff_cold_high_rc the code chosen at 27 C and at 10 C is the same (0), and the 47 C of drift to -20 C leaves 3.65%.
- OTA1's differential margin is lowest at ss_cold_low_rc among the crossings (59.7 degrees), above the 57.7 degrees of the fast corner at -20 C, which stays the lowest anywhere.
- The slowest clock edge is 192 ps at ff_hot_low_vdd, 8 ps inside the 200 ps limit, because the fast devices of the clock buffer see the 40 fF spine and sixteen latch pairs with only 1.62 V of gate drive at 105 C.
- psr first gave no value at ss_cold_low_rc: its transient operating point (optran) had not finished after 9 minutes in one run and 6 minutes in a second, and both runs were stopped, so psr was not run at the other two crossings. The cause was the testbench's second operating point, shared with the supply-rejection runs that gave no value at the fast corner, -20 C (see the note on the supply-rejection operating point). With the differential-only DC paths all three crossings give a figure, the lowest 54.6 dB (psr_codes, six units high, ff_hot_low_vdd).
